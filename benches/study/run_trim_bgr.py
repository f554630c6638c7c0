"""Trim study of bgr with its own amplifier."""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
for folder in (ROOT, STUDY):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from cliprim import drift, sizing, window  # noqa: E402
from cliprim.primitives import core_cells  # noqa: E402

import bgr_deck as deck  # noqa: E402
import run_trim_ideal as ideal  # noqa: E402

WORK = ROOT / "build" / "study" / "trim_bgr"
RESULT = STUDY / "trim_bgr.json"
OLDER_RESULT = STUDY / "trim_bgr_older.json"
IDEAL_RESULT = ideal.RESULT
COMMAND = "python3 benches/study/run_trim_bgr.py"

SUPPLIES = ideal.SUPPLIES
CODES = ideal.CODES
STUDY_CORNERS = ideal.STUDY_CORNERS
TEMPERATURES = ideal.TEMPERATURES
PARTS = ideal.PARTS
VECTORS = ideal.VECTORS
# VC is the core's own VREF ahead of the filter. ngspice's gmin on every junction at the VREF port draws
# about 0.57 pA through R_F, which puts the port about 18 uV below VC, so the ideal core is compared at VC.
PROBES = "v(vref) i(viout) v(xbgr.a) v(xbgr.b) v(xbgr.g) i(vdd) v(xbgr.vc)"
BGR_VECTORS = VECTORS + ["ivdd", "vc"]
MODEL_SETS = ("combined", "older")
WORKERS = 3

COMPARE_CORNER = "tt"
COMPARE_CELSIUS = 27
COMPARE_VDD = 1.8
OFFSET_V = 5e-5
BOLTZMANN_EV = 8.617333e-5

StudyError = ideal.StudyError


def supply_circuit(vdd: float) -> str:
    return f"bgr_v{vdd:.2f}.cir"


def run_name(corner: str, models: str = "combined") -> str:
    return f"trim_{corner}" if models == "combined" else f"trim_{models}_{corner}"


def supply_deck(corner: str, vdd: float, codes=CODES, models: str = "combined") -> list[str]:
    """bgr at one supply, started at that supply's intended point, every code swept over temperature."""
    control = []
    for code in codes:
        stem = f"v{vdd:.2f}_c{code}"
        control += deck.code_alters(code, vdd)
        control += ["dc temp 25 125 5", f"wrdata {stem}_up.txt {PROBES}", "destroy all",
                    "dc temp 25 -40 -5", f"wrdata {stem}_down.txt {PROBES}", "destroy all",
                    "dc temp 25 27 1", f"wrdata {stem}_27.txt {PROBES}", "destroy all"]
    lines = deck.bgr_deck(f"bgr at {corner}, {vdd:.2f} V, every trim code, {models} models", corner, 25, control,
                          vdd=vdd, models=models)
    return lines[:1] + [f"* Written by {COMMAND}"] + lines[1:]


def sweep_deck(corner: str, supplies=SUPPLIES, models: str = "combined") -> list[str]:
    """One ngspice run that loads the circuit of each supply in turn.

    A .nodeset holds for the whole circuit, and the mirror gate sits 0.36 V apart at the two
    supplies, so each supply gets its own circuit with its own .nodeset.
    """
    lines = [f"* bgr at {corner}, every trim code at both supplies, {models} models", f"* Written by {COMMAND}",
             ".control"]
    lines += [f"source {supply_circuit(vdd)}" for vdd in supplies]
    return lines + [".endc", ".end"]


def run_sweep(corner: str, codes=CODES, supplies=SUPPLIES, models: str = "combined") -> tuple[dict[str, str], str]:
    name = run_name(corner, models)
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    for vdd in supplies:
        (folder / supply_circuit(vdd)).write_text("\n".join(supply_deck(corner, vdd, codes, models)) + "\n")
    outputs = [f"v{vdd:.2f}_c{code}_{part}.txt" for vdd in supplies for code in codes for part in PARTS]
    return run(name, sweep_deck(corner, supplies, models), outputs)


def run(name: str, lines: list[str], outputs: list[str]) -> tuple[dict[str, str], str]:
    command = f"cd {(WORK / name).relative_to(ROOT)} && OMP_NUM_THREADS=1 ngspice -b {name}.sp"
    try:
        return deck.run(name, lines, outputs, WORK), command
    except deck.DeckError as error:
        raise StudyError(str(error)) from None


def study_corner(corner: str, models: str = "combined") -> dict:
    """One corner with one model set; only the combined set is compared with the ideal core."""
    started = time.monotonic()
    texts, command = run_sweep(corner, models=models)
    points = ideal.corner_points(corner, texts, vectors=BGR_VECTORS)
    try:
        result = ideal.corner_result(corner, points, command, WORK, models, run_name(corner, models))
    except ideal.StudyError as error:
        raise StudyError(str(error)) from None
    code = result["code"]
    for vdd in SUPPLIES:
        rows = points[vdd][code]
        result["supplies"][f"{vdd:g}"] |= {
            "a_minus_b_cold_uv": round(1e6 * (rows[-40]["va"] - rows[-40]["vb"]), 2),
            "a_minus_b_27_uv": round(1e6 * (rows[27]["va"] - rows[27]["vb"]), 2),
            "a_minus_b_hot_uv": round(1e6 * (rows[125]["va"] - rows[125]["vb"]), 2),
        }
    summary = f"{corner}, {models} models: code {code}, " + ", ".join(
        f"{vdd} V {figures['drift_ppm']:.2f} ppm/K" for vdd, figures in result["supplies"].items())
    if models == "combined":
        result["error_model"] = error_model(corner, points)
        summary += "; VREF less the ideal core within " + ", ".join(
            f"{model['worst_residual_uv']:.1f} uV" for model in result["error_model"]["supplies"].values())
        summary += " of the error gain times the change of B - A"
    result["wall_s"] = round(time.monotonic() - started, 1)
    print(f"{summary}, {result['wall_s']} s", flush=True)
    return result


# Compare every temperature with the ideal core

def ideal_sweep(corner: str, code: int) -> tuple[dict, str]:
    """The ideal-amplifier core of the ideal study at one code, both supplies, every temperature."""
    lines = ideal.sweep_deck(corner, codes=[code])
    lines[1] = f"* Written by {COMMAND}"
    outputs = [f"v{vdd:.2f}_c{code}_{part}.txt" for vdd in SUPPLIES for part in PARTS]
    texts, command = run(f"ideal_{corner}", lines, outputs)
    points = ideal.corner_points(corner, texts, codes=[code])
    ideal.hold_window(corner, points)
    return points, command


def error_model(corner: str, points: dict) -> dict:
    """VREF of bgr less VREF of the ideal core, against the error gain times the change of B - A.

    The gain is core_error_gain at each point's own temperature and VREF.
    """
    code = deck.nominal_code()
    reference, command = ideal_sweep(corner, code)
    parameters = window.load()
    result = {"run": f"ideal_{corner}", "command": command, "code": code, "supplies": {}}
    for vdd in SUPPLIES:
        figures, worst = {}, 0.0
        for celsius in TEMPERATURES + [27]:
            closed, base = points[vdd][code][celsius], reference[vdd][code][celsius]
            shift = closed["vc"] - base["vref"]
            moved = (closed["vb"] - closed["va"]) - (base["vb"] - base["va"])
            gain = core_error_gain(closed["vc"], celsius, parameters, code)
            worst = max(worst, abs(shift - gain * moved))
            if celsius in (-40, 27, 125):
                figures[f"{celsius}"] = {"vref_shift_uv": round(1e6 * shift, 2), "input_shift_uv": round(1e6 * moved, 3),
                                         "hand_gain": round(gain, 3)}
        result["supplies"][f"{vdd:g}"] = {"points": figures, "worst_residual_uv": round(1e6 * worst, 2)}
    return result


# Compare one closed-loop point with the ideal amplifier

def error_gain_deck(code: int) -> list[str]:
    """bgr_core with the ideal amplifier of the ideal study, its input moved by a source in series.

    The offset is stepped upwards only. A negative offset made the zero-current state a solution,
    and the first try at -100 uV settled there with VREF at 40 uV.
    """
    bench = ideal.BENCH.read_text().splitlines()
    moved = [line.replace("{V(b,a)}", "{V(b,a) - V(offset)}") if line.lower().startswith("eamp ") else line
             for line in bench]
    if moved == bench:
        raise StudyError(f"{ideal.BENCH.name} has no Eamp line driven by V(b,a)")
    lines = [f"* bgr_core with an ideal amplifier and an input offset, {COMPARE_CORNER}, {COMPARE_CELSIUS} C",
             f"* Written by {COMMAND}"]
    lines += ideal.header(COMPARE_CORNER) + [f".include {ideal.BUILD / f'{cell}.spice'}" for cell in ideal.cells()]
    lines += [f".include {ideal.NETLIST}", *moved, "Voffset offset 0 0", f".temp {COMPARE_CELSIUS}",
              ".options reltol=1e-6", ideal.nodeset(), ".control", "set wr_singlescale", "set wr_vecnames",
              f"alter vdd dc = {COMPARE_VDD}", *ideal.code_alters(code, COMPARE_VDD),
              f"dc voffset 0 {2 * OFFSET_V} {OFFSET_V}", f"wrdata offset.txt {ideal.PROBES}"]
    return lines + [".endc", ".end"]


def closed_deck(code: int) -> list[str]:
    control = [f"dc temp {COMPARE_CELSIUS} {COMPARE_CELSIUS} 1", f"wrdata closed.txt {PROBES}"]
    lines = deck.bgr_deck(f"bgr at {COMPARE_CORNER}, {COMPARE_CELSIUS} C, code {code}, {COMPARE_VDD} V",
                          COMPARE_CORNER, COMPARE_CELSIUS, control, vdd=COMPARE_VDD, code=code)
    return lines[:1] + [f"* Written by {COMMAND}"] + lines[1:]


def read_point(text: str, vectors=BGR_VECTORS) -> dict[str, float]:
    """The one row of an op or single-point sweep, by the names of the probes."""
    rows = ideal.read_sweep(text, vectors)
    if len(rows) != 1:
        raise StudyError(f"expected one operating point, found {len(rows)}")
    return rows[0][1]


def slope(points: list[tuple[float, float]]) -> float:
    """Least-squares slope of y over x."""
    if len(points) < 2:
        raise StudyError("a slope needs at least two points")
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise StudyError("a point of the slope is not finite")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise StudyError("the points of a slope share one x")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def hand_error_gain(parameters: dict | None = None, code: int | None = None) -> float:
    """R3 (1/R1 + 1/R2 + 1/R4) in units of the sizing parameter file, R2 at the given code."""
    parameters = window.load() if parameters is None else parameters
    code = ideal.nominal_code(parameters) if code is None else code
    try:
        units = parameters["units"]
        open_units = sum(size for bit, size in enumerate(units["trim_segments"]) if not (code >> bit) & 1)
        r2 = units["r2_fixed"] + open_units
        return units["r3"] * (1 / units["r1"] + 1 / r2 + 1 / units["r4"])
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise StudyError(f"sizing parameter file gives no usable units: {error!r}") from None


def diode_error_gain(r1: float, r2: float, r3: float, r4: float, i1: float, i3: float, vt: float) -> float:
    """dVREF / d(VB - VA) with the small-signal conductance of each PNP, all in ohms, amps and volts.

    The mirror forces one current i into A and B, so moving B by e also moves A by x e. Q1 has
    the conductance i1 / vt, Q2 carries i1 behind R1, and Q3 carries i3. R3 (1/R1 + 1/R2 + 1/R4)
    is the limit of this figure for stiff diodes.
    """
    values = (r1, r2, r3, r4, i1, i3, vt)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise StudyError(f"error gain inputs must be positive and finite: {values}")
    g1, g3 = i1 / vt, i3 / vt
    g2 = 1 / (r1 + vt / i1)
    x = (g2 + 1 / r2 + 1 / r4) / (g1 - g2)
    through_a = x * (g1 + 1 / r2 + 1 / r4)
    into_e3 = (2 * x + 1) / r4
    load = (g3 + 2 / r4) * r4
    return r3 * (through_a - into_e3 / load) / (1 + 1 / load)


def core_error_gain(vref: float, celsius: float, parameters: dict | None = None, code: int | None = None) -> float:
    """diode_error_gain in resistor units, Q1 at the fitted PTAT current, Q3 at VREF / R3 less both R4 currents.

    Only resistor ratios and each diode's current times its resistor enter the figure, so it is
    taken from VREF rather than from the branch current. The branch current carries the res
    corner and would move the figure by 4% at ss_cold and ff_hot. The R4 currents take VBE1 - VBE3
    of the fit at 300 K at every temperature. Scaling it with absolute temperature moved the
    figure away from the simulated one at -40 C and at 125 C.
    """
    parameters = window.load() if parameters is None else parameters
    code = ideal.nominal_code(parameters) if code is None else code
    try:
        units, fit = parameters["units"], parameters["fit"]
        open_units = sum(size for bit, size in enumerate(units["trim_segments"]) if not (code >> bit) & 1)
        r1, r3, r4 = (units[name] for name in ("r1", "r3", "r4"))
        r2 = units["r2_fixed"] + open_units
        vt = BOLTZMANN_EV * (celsius + 273.15)
        i1 = fit["dvbe_share"] * vt * math.log(8) / r1
        i3 = vref / r3 + 2 * (fit["vbe_300k_v"] - fit["q3_vbe_300k_v"]) / r4
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise StudyError(f"sizing parameter file gives no usable units or fit: {error!r}") from None
    return diode_error_gain(r1, r2, r3, r4, i1, i3, vt)


def unit_ohms(parameters: dict | None = None) -> float:
    parameters = window.load() if parameters is None else parameters
    value = parameters.get("unit", {}).get("ohm_tt_27")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise StudyError(f"sizing parameter file gives no usable unit resistance: {value!r}")
    return float(value)


def compare() -> dict:
    """VREF of bgr and of the ideal-amplifier core at one point, and the error gain between them."""
    code = deck.nominal_code()
    texts, closed_command = run("compare_bgr", closed_deck(code), ["closed.txt"])
    closed = read_point(texts["closed.txt"])
    deck.hold_window(COMPARE_CORNER, COMPARE_CELSIUS, code, closed["ibranch"], closed["va"] - closed["vb"])

    texts, gain_command = run("error_gain", error_gain_deck(code), ["offset.txt"])
    moved = ideal.read_sweep(texts["offset.txt"], VECTORS)
    if [round(offset / OFFSET_V, 6) for offset, _ in moved] != [0, 1, 2]:
        raise StudyError(f"error_gain: offsets {[offset for offset, _ in moved]} are not 0, {OFFSET_V} and "
                         f"{2 * OFFSET_V} V")
    for _, point in moved:
        deck.hold_window(COMPARE_CORNER, COMPARE_CELSIUS, code, point["ibranch"], point["va"] - point["vb"])
    gain = slope([(point["vb"] - point["va"], point["vref"]) for _, point in moved])
    centre = moved[0][1]

    error = closed["vb"] - closed["va"]
    ideal_error = centre["vb"] - centre["va"]
    difference = closed["vc"] - centre["vref"]
    parameters = window.load()
    hand_gain = hand_error_gain(parameters, code)
    diode_gain = core_error_gain(closed["vc"], COMPARE_CELSIUS, parameters, code)
    r3 = parameters["units"]["r3"] * unit_ohms(parameters)
    result = {
        "runs": {"compare_bgr": closed_command, "error_gain": gain_command},
        "corner": COMPARE_CORNER, "celsius": COMPARE_CELSIUS, "vdd": COMPARE_VDD, "code": code,
        "vref_bgr_mv": round(1e3 * closed["vc"], 4),
        "vref_port_bgr_mv": round(1e3 * closed["vref"], 4),
        "vref_ideal_mv": round(1e3 * centre["vref"], 4),
        "difference_uv": round(1e6 * difference, 2),
        "a_minus_b_bgr_uv": round(-1e6 * error, 3),
        "a_minus_b_ideal_uv": round(-1e6 * ideal_error, 3),
        "error_gain_simulated": round(gain, 3),
        "error_gain_hand": round(hand_gain, 3),
        "error_gain_diodes": round(diode_gain, 3),
        "predicted_simulated_gain_uv": round(1e6 * gain * (error - ideal_error), 2),
        "predicted_hand_gain_uv": round(1e6 * hand_gain * (error - ideal_error), 2),
        "ibranch_bgr_ua": round(1e6 * closed["ibranch"], 4),
        "vref_hand_mv": round(1e3 * closed["ibranch"] * r3, 3),
        "gate_bgr_v": round(closed["vg"], 5),
    }
    print(f"compare: VREF {result['vref_bgr_mv']:.4f} mV with the amplifier, {result['vref_ideal_mv']:.4f} mV "
          f"ideal, difference {result['difference_uv']:.1f} uV; A - B {result['a_minus_b_bgr_uv']:.2f} uV "
          f"against {result['a_minus_b_ideal_uv']:.2f} uV; error gain {gain:.3f} simulated, {hand_gain:.3f} "
          f"by R3 (1/R1 + 1/R2 + 1/R4), {diode_gain:.3f} with the diodes, predicted {result['predicted_simulated_gain_uv']:.1f} and "
          f"{result['predicted_hand_gain_uv']:.1f} uV", flush=True)
    return result


# Record which design was simulated

def design_record() -> dict:
    """The amplifier's instance lines and one SHA-1 over the netlist and every cell view that bgr includes.

    The shared netlist and cells can change between runs, so the record names what it was run on.
    """
    paths = [Path(line.split(maxsplit=1)[1]) for line in deck.includes("bgr")]
    digest = hashlib.sha1()
    for path in paths:
        digest.update(path.read_bytes())
    amp, inside = [], False
    for line in deck.NETLISTS["bgr"].read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "amp"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and not line.startswith("*"):
            amp.append(line.strip())
    if not amp:
        raise StudyError(f"{deck.NETLISTS['bgr'].name} holds no subcircuit amp")
    return {"files": [str(path.relative_to(ROOT)) for path in paths], "sha1": digest.hexdigest(), "amp": amp}


# Read the figures of the ideal study

def ideal_figures(path: Path = IDEAL_RESULT, corners=STUDY_CORNERS) -> dict:
    """Chosen code, drift and VREF at 27 C per corner and supply from the recorded ideal study."""
    if not Path(path).is_file():
        raise StudyError(f"ideal study result {Path(path).name} does not exist; run run_trim_ideal.py first")
    try:
        recorded = json.loads(Path(path).read_text())["corners"]
        figures = {}
        for corner in corners:
            entry = recorded[corner]
            supplies = {}
            for vdd in SUPPLIES:
                row = entry["supplies"][f"{vdd:g}"]
                supplies[f"{vdd:g}"] = {key: row[key] for key in ("drift_ppm", "vref_27_mv")}
                if not all(type(value) in (int, float) for value in supplies[f"{vdd:g}"].values()):
                    raise TypeError(f"a figure of {corner} at {vdd:g} V is not a number")
            code = entry["code"]
            if isinstance(code, bool) or not isinstance(code, int):
                raise TypeError(f"code {code!r}")
            figures[corner] = {"code": code, "supplies": supplies}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"ideal study result {Path(path).name} is garbled: {error!r}") from None
    if not all(math.isfinite(row[key]) for entry in figures.values() for row in entry["supplies"].values()
               for key in row):
        raise StudyError(f"ideal study result {Path(path).name} holds a figure that is not finite")
    return figures


def comparison_rows(corners: dict, reference: dict) -> list[dict]:
    rows = []
    for corner, figures in corners.items():
        for vdd, row in figures["supplies"].items():
            base = reference[corner]["supplies"][vdd]
            rows.append({"corner": corner, "vdd": vdd, "code": figures["code"], "ideal_code": reference[corner]["code"],
                         "drift_ppm": row["drift_ppm"], "ideal_drift_ppm": base["drift_ppm"],
                         "drift_difference_ppm": round(row["drift_ppm"] - base["drift_ppm"], 3),
                         "vref_27_mv": row["vref_27_mv"], "ideal_vref_27_mv": base["vref_27_mv"],
                         "vref_difference_mv": round(row["vref_27_mv"] - base["vref_27_mv"], 3)})
    return rows


def print_table(rows: list[dict]) -> None:
    print(f"{'corner':8} {'vdd':>5} {'code':>9} {'drift ppm/K':>21} {'VREF at 27 C, mV':>28}")
    print(f"{'':8} {'':>5} {'amp ideal':>9} {'amp':>6} {'ideal':>6} {'diff':>7} {'amp':>8} {'ideal':>8} {'diff':>8}")
    for row in rows:
        print(f"{row['corner']:8} {row['vdd']:>5} {row['code']:>4} {row['ideal_code']:>4} {row['drift_ppm']:>6.2f} "
              f"{row['ideal_drift_ppm']:>6.2f} {row['drift_difference_ppm']:>+7.2f} {row['vref_27_mv']:>8.3f} "
              f"{row['ideal_vref_27_mv']:>8.3f} {row['vref_difference_mv']:>+8.3f}", flush=True)


def model_set_rows(sets: dict[str, dict]) -> list[dict]:
    """Figures of each model set at its chosen code, per corner, over both supplies."""
    rows = []
    for models, corners in sets.items():
        for corner, figures in corners.items():
            supplies = figures["supplies"]
            rows.append({
                "corner": corner, "models": models, "run": figures["run"], "code": figures["code"],
                "worse_drift_ppm": max(row["drift_ppm"] for row in supplies.values()),
                "vref_27_mv": {vdd: row["vref_27_mv"] for vdd, row in supplies.items()},
                "vref_min_mv": min(row["vref_min_mv"] for row in supplies.values()),
                "vref_max_mv": max(row["vref_max_mv"] for row in supplies.values()),
                "ibranch_27_ua": {vdd: row["ibranch_27_ua"] for vdd, row in supplies.items()},
                "idd_27_ua": {vdd: row["idd_27_ua"] for vdd, row in supplies.items()},
            })
    return rows


def print_model_sets(rows: list[dict]) -> None:
    print(f"{'corner':8} {'models':8} {'code':>4} {'drift':>6} {'VREF 27 C, mV':>17} {'VREF min, max':>17} "
          f"{'Ibranch 27 C, uA':>17} {'Idd 27 C, uA':>15}")
    for row in rows:
        low, high = (f"{vdd:g}" for vdd in SUPPLIES)
        print(f"{row['corner']:8} {row['models']:8} {row['code']:>4} {row['worse_drift_ppm']:>6.2f} "
              f"{row['vref_27_mv'][low]:>8.3f} {row['vref_27_mv'][high]:>8.3f} "
              f"{row['vref_min_mv']:>8.3f} {row['vref_max_mv']:>8.3f} "
              f"{row['ibranch_27_ua'][low]:>8.4f} {row['ibranch_27_ua'][high]:>8.4f} "
              f"{row['idd_27_ua'][low]:>7.3f} {row['idd_27_ua'][high]:>7.3f}", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweeps every trim code of bgr with its own amplifier.")
    parser.add_argument("corners", nargs="*", help=f"corners to run (default: {' '.join(STUDY_CORNERS)})")
    parser.add_argument("--models", choices=["both", *MODEL_SETS], default="both",
                        help="model sets to run; only the combined set is compared with the ideal core")
    parser.add_argument("--no-record", action="store_true", help="leave the recorded results alone")
    options = parser.parse_args(argv)
    corners = options.corners or list(STUDY_CORNERS)
    unknown = [corner for corner in corners if corner not in STUDY_CORNERS]
    if unknown:
        parser.error(f"unknown corners: {' '.join(unknown)}")
    sets = list(MODEL_SETS) if options.models == "both" else [options.models]

    started = time.monotonic()
    try:
        reference = ideal_figures(IDEAL_RESULT, corners) if "combined" in sets else None
        for path in [ideal.NETLIST, ideal.BENCH]:
            if not path.is_file():
                raise StudyError(f"{path.relative_to(ROOT)} is missing; run make first")
        design = design_record()
        results = {}
        for models in sets:
            results[models] = {"generator": COMMAND, "models": models, "design": design}
            if models == "combined":
                results[models]["comparison"] = compare()
            results[models]["corners"] = {}

        # Every corner of every set, three runs at a time
        jobs = [(corner, models) for models in sets for corner in corners]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for (corner, models), figures in zip(jobs, pool.map(lambda job: study_corner(*job), jobs)):
                results[models]["corners"][corner] = figures
    except (StudyError, deck.DeckError, sizing.SizingError, window.WindowError, drift.DriftError,
            core_cells.SizingFileError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2
    wall = round(time.monotonic() - started, 1)
    for result in results.values():
        result["wall_s"] = wall

    # Compare with the ideal amplifier
    if "combined" in results:
        rows = comparison_rows(results["combined"]["corners"], reference)
        results["combined"]["against_ideal"] = rows
        print_table(rows)

    # Both model sets side by side
    table = model_set_rows({models: result["corners"] for models, result in results.items()})
    print_model_sets(table)
    if len(results) == len(MODEL_SETS):
        results["older"]["model_sets"] = table
    worst = max(row["worse_drift_ppm"] for row in table)
    print(f"drift budget {ideal.DRIFT_BUDGET_PPM[0]:g} to {ideal.DRIFT_BUDGET_PPM[1]:g} ppm/K, limit "
          f"{drift.LIMIT_PPM:g} ppm/K, worst {worst:.2f} ppm/K, {wall} s", flush=True)
    print("Note that ngspice 45 drops the body TC of res_xhigh_po_1p41 with the combined models and applies it "
          "with the older ones (DR22)", flush=True)
    try:
        if design_record() != design:
            raise StudyError("the netlist or a cell view of bgr changed during the study")
    except (StudyError, deck.DeckError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2
    if not options.no_record:
        for models, result in results.items():
            (RESULT if models == "combined" else OLDER_RESULT).write_text(json.dumps(result, indent=1) + "\n")
    return 0 if drift.within_limit(worst) else 1


if __name__ == "__main__":
    sys.exit(main())
