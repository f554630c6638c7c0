"""Mismatch and resistor figures."""

from __future__ import annotations

import math
import re

MARK = "study"
NGSPICE_FAILURES = ("error", "singular matrix", "timestep too small", "no convergence", "aborted")


class MeasurementError(RuntimeError):
    """A figure could not be measured: the ngspice output is missing, garbled or failed."""


# Read ngspice output

def read_output(text: str | None, names) -> dict[str, float]:
    """The values that a deck echoed as 'study NAME VALUE' lines, one for each name."""
    if not text or not text.strip():
        raise MeasurementError("ngspice output is empty")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(MARK + " "):
            continue
        for failure in NGSPICE_FAILURES:
            if failure in lowered and "warning" not in lowered:
                raise MeasurementError(f"ngspice reported: {line.strip()}")

    values: dict[str, float] = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != MARK:
            continue
        if len(fields) != 3:
            raise MeasurementError(f"garbled result line: {line.strip()}")
        name, raw = fields[1], fields[2]
        try:
            value = float(raw)
        except ValueError:
            raise MeasurementError(f"result {name} is not a number: {raw}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"result {name} is not finite: {raw}")
        if name in values:
            raise MeasurementError(f"result {name} appears twice")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError("ngspice output has no " + ", ".join(missing))
    return {name: values[name] for name in names}


# Compute sample statistics

def sample_sigma(values) -> float:
    """Standard deviation of samples, with n - 1 in the denominator."""
    samples = [float(value) for value in values]
    if len(samples) < 2:
        raise MeasurementError("a sigma needs at least two samples")
    if not all(math.isfinite(value) for value in samples):
        raise MeasurementError("a sample is not finite")
    mean = sum(samples) / len(samples)
    return math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))


def pooled_sigma(groups) -> float:
    """Root mean square of the sigmas of equally sized groups."""
    sigmas = [sample_sigma(group) for group in groups]
    if not sigmas:
        raise MeasurementError("no groups to pool")
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas) / len(sigmas))


def distinct_count(values, digits: int = 12) -> int:
    """How many of the samples differ, compared to the given significant digits."""
    return len({f"{float(value):.{digits}e}" for value in values})


def mirror_errors(currents) -> list[float]:
    """(I_k - I_1) / I_1 for every device k after the first."""
    if len(currents) < 2:
        raise MeasurementError("a mirror needs a reference and at least one output")
    reference = float(currents[0])
    if not math.isfinite(reference) or reference <= 0:
        raise MeasurementError(f"reference current is not positive: {reference}")
    return [(float(current) - reference) / reference for current in currents[1:]]


# Judge figures

def within(value: float, limit: float) -> bool:
    """True when a figure is at or under its limit."""
    if not (math.isfinite(value) and math.isfinite(limit)):
        raise MeasurementError("a figure or its limit is not finite")
    return value <= limit


def worst(figures: dict[str, float]) -> tuple[str, float]:
    """The name and value of the greatest figure."""
    if not figures:
        raise MeasurementError("no figures to compare")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# Work out Pelgrom figures from the kit's matching constants

def kit_matching_constant(global_text: str, model: str) -> float:
    """The kit's VT matching constant sw_mm_vth0_MODEL in V um."""
    pattern = re.compile(r"^\+?\s*sw_mm_vth0_" + re.escape(model) + r"\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
    found = pattern.findall(global_text)
    if len(found) != 1:
        raise MeasurementError(f"matching constant of {model} found {len(found)} times")
    return float(found[0])


def kit_mismatch_terms(fet_text: str, model: str) -> list[str]:
    """Instance parameters of the model's subcircuit that carry a mismatch draw."""
    start = re.search(r"^\.subckt\s+" + re.escape(model) + r"\s", fet_text, re.MULTILINE)
    if not start:
        raise MeasurementError(f"subcircuit {model} not found")
    end = fet_text.find(".ends", start.end())
    if end < 0:
        raise MeasurementError(f"subcircuit {model} has no end")
    terms = []
    for line in fet_text[start.end():end].splitlines():
        if line.lstrip().startswith("*") or "MC_MM_SWITCH" not in line:
            continue
        match = re.match(r"^\+?\s*(\w+)\s*=", line)
        if match:
            terms.append(match.group(1))
    return terms


def pair_offset_sigma(a_vt: float, w: float, l: float, units: int, beta_sigma: float = 0.0,
                      gm_over_id: float | None = None) -> float:
    """Offset sigma in V of a pair of devices of units parallel units each.

    The VT term is A sqrt(2 / (units W L)). A beta term of the same two-device
    sigma adds as beta_sigma / (gm / Id) in quadrature.
    """
    if min(w, l) <= 0 or units < 1:
        raise MeasurementError("device size and unit count must be positive")
    vt_term = a_vt * math.sqrt(2.0 / (units * w * l))
    if beta_sigma == 0.0:
        return vt_term
    if not gm_over_id or gm_over_id <= 0:
        raise MeasurementError("a beta term needs a positive gm/Id")
    return math.hypot(vt_term, beta_sigma / gm_over_id)


def mirror_current_sigma(a_vt: float, w: float, l: float, units: int, gm_over_id: float,
                         beta_sigma: float = 0.0) -> float:
    """Sigma of (I_k - I_1) / I_1 between two mirror devices of units parallel units each."""
    if gm_over_id <= 0:
        raise MeasurementError("gm/Id must be positive")
    vt_term = pair_offset_sigma(a_vt, w, l, units)
    return math.hypot(gm_over_id * vt_term, beta_sigma)


# Work out resistor figures

def xhigh_po_resistance(l: float, w: float, temperature: float, rs: float = 2000.0,
                        head_factor: float = 1.0, body_tc: bool = True) -> float:
    """Resistance in ohm of the kit's res_xhigh_po from its model equations.

    The body is rs (l - 0.0592) / (w - 0.056) and each of the two heads is
    188.2 / (w - 0.056 + 1.41), both at tnom 25 C. The body carries
    tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6, the heads tc1 = -4.3e-4 and
    tc2 = -1.3e-5. With body_tc False the body keeps its 25 C value, which is
    what ngspice does with the kit's behavioural body.
    """
    if l <= 0.0592 or w <= 0.69:
        raise MeasurementError("resistor length or width is outside the model's range")
    delta = temperature - 25.0
    weff = w - 0.056
    body = rs * (l - 0.0592) / weff
    head = 188.2 / (weff + 1.41) * head_factor
    if body_tc:
        body *= 1 + (-1.47e-3 - 5e-7 * rs) * delta + 2.7e-6 * delta ** 2
    head *= 1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2
    return body + 2 * head


def box_tc_ppm(r_cold: float, r_hot: float, r_reference: float, t_cold: float = -40.0,
               t_hot: float = 125.0) -> float:
    """Box-average TC (R_hot - R_cold) / (R_reference (t_hot - t_cold)) in ppm/K."""
    if r_reference <= 0 or t_hot <= t_cold:
        raise MeasurementError("reference resistance and temperature span must be positive")
    return (r_hot - r_cold) / (r_reference * (t_hot - t_cold)) * 1e6


def corner_spread(r_high: float, r_low: float, r_typical: float) -> float:
    """(R_high - R_low) / R_typical."""
    if r_typical <= 0:
        raise MeasurementError("typical resistance must be positive")
    if r_high < r_low:
        raise MeasurementError(f"high corner {r_high} is below low corner {r_low}")
    return (r_high - r_low) / r_typical


# Share the amplifier's offset budget

def remaining_share(budget: float, used: float) -> float:
    """The part of an offset sigma budget left beside a term that takes used, in quadrature."""
    if not (math.isfinite(budget) and math.isfinite(used)) or budget <= 0 or used < 0:
        raise MeasurementError(f"budget {budget} and term {used} must be finite, the budget positive")
    if used > budget:
        raise MeasurementError(f"the term {used} alone exceeds the budget {budget}")
    return math.sqrt(budget ** 2 - used ** 2)


def input_referred_offset(current_sigma: float, pair_gm_over_id: float) -> float:
    """Input offset sigma in V of a pair whose loads mismatch by current_sigma, a fraction of the current."""
    if not (math.isfinite(current_sigma) and math.isfinite(pair_gm_over_id)) or pair_gm_over_id <= 0:
        raise MeasurementError("the pair's gm/Id must be positive and the current sigma finite")
    if current_sigma < 0:
        raise MeasurementError(f"a sigma cannot be negative: {current_sigma}")
    return current_sigma / pair_gm_over_id
