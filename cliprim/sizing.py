"""Reference core sizing."""

from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cliprim import drift

ROOT = Path(__file__).resolve().parents[1]
PARAMETER_FILE = ROOT / "sizing" / "bgr.toml"
SPICE_PARAMETER_FILE = ROOT / "sizing" / "bgr.param"
CORE_DECK = ROOT / "benches" / "study" / "core_ideal.cir"
WORK = ROOT / "build" / "sizing"
GENERATOR = "python3 -m cliprim.sizing"

K_OVER_Q = 8.617333262e-5
T_REFERENCE = 300.0
RATIO = 8

IBRANCH = 1.5e-6
VREF = 0.55
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
UNIT = "sky130_fd_pr__res_xhigh_po_1p41"
UNIT_LENGTH = 5.3
SEGMENTS = (1, 2, 4, 8, 16)
CODES = range(32)
TARGET_CODE = 15
TEMPERATURES = sorted(set(range(-40, 126, 5)) | {27})
FIT_ITERATIONS = 6
CHECK_TOLERANCE = 0.02
CHECK_CODES = (0, TARGET_CODE, 31)
CHECK_TEMPERATURES = (-40, 27, 125)
CHECK_SPAN = (0.8e-6, 2.4e-6)
CHECK_STEP = 0.01e-6

# Folder under libs.tech of each model set; sign-off uses the combined one
MODEL_SETS = {"combined": "combined", "older": "ngspice"}

# Same settings as the sign-off runs
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
FAILURES = ("error", "singular matrix", "timestep too small", "no convergence", "aborted", "fatal")


class SizingError(RuntimeError):
    """The sizing could not be made: a model, a run or its output is missing or garbled."""


@dataclass(frozen=True)
class Corner:
    process: str
    res: str
    temperature: float
    vdd: float


# Three corners of the specification and the two crossings of the project
CORNERS = {
    "tt": Corner("tt", "typical", 27, 1.80),
    "ss_cold": Corner("ss", "high", -40, 1.62),
    "ff_hot": Corner("ff", "low", 125, 1.98),
    "sf_cold": Corner("sf", "high", -40, 1.98),
    "fs_hot": Corner("fs", "low", 125, 1.62),
}


@dataclass
class VbeFit:
    """VBE(T) = vg0 - (vg0 - vbe0) T/T0 - c VT ln(T/T0), fitted at one current."""
    vg0: float
    vbe0: float
    c: float
    x: float
    rms: float

    @property
    def eta(self) -> float:
        return self.c + self.x

    def vbe(self, kelvin: float) -> float:
        return (self.vg0 - (self.vg0 - self.vbe0) * kelvin / T_REFERENCE
                - self.c * K_OVER_Q * kelvin * math.log(kelvin / T_REFERENCE))

    def slope(self, kelvin: float = T_REFERENCE) -> float:
        return (-(self.vg0 - self.vbe0) / T_REFERENCE
                - self.c * K_OVER_Q * (math.log(kelvin / T_REFERENCE) + 1.0))


@dataclass
class Units:
    r1: int
    r2_fixed: int
    r3: int
    r4: int

    def r2(self, code: int) -> int:
        return self.r2_fixed + open_units(code)


def open_units(code: int) -> int:
    """Trim units left in series with R2 at a code, a set bit shorting its segment."""
    if code not in CODES:
        raise SizingError(f"trim code {code} is outside 0 to {len(CODES) - 1}")
    return sum(size for bit, size in enumerate(SEGMENTS) if not (code >> bit) & 1)


# Write the model header of a corner

def model_folder(models: str) -> str:
    if models not in MODEL_SETS:
        raise SizingError(f"model set {models!r} is not one of {', '.join(MODEL_SETS)}")
    return MODEL_SETS[models]


def library_path(library: str | os.PathLike | None = None, models: str = "combined") -> Path:
    folder = model_folder(models)
    if library is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SizingError("PDK_ROOT is not set and no model library was given")
        library = Path(root) / "sky130A" / "libs.tech" / folder / "sky130.lib.spice"
    path = Path(library)
    if not path.is_file():
        raise SizingError(f"model library {path} does not exist")
    return path


def corner_header(library: Path, corner: Corner, models: str = "combined") -> list[str]:
    """Model lines of a MOS corner with a res and cap corner, composed as the sign-off runs do."""
    if model_folder(models) == MODEL_SETS["older"]:
        return older_header(library, corner)
    if corner.res == "typical":
        return [f".lib {library} {corner.process}"]
    folder = library.parent
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.res}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{corner.res}__cap_{corner.res}.spice",
              f"rescap/res_{corner.res}__cap_{corner.res}__lin.spice"]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise SizingError(f"model library {folder} has no " + ", ".join(missing))
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
              ("process_mc_factor", 1), ("mismatch_factor", 1))]
    return lines + [f".include {folder / name}" for name in files]


def older_header(library: Path, corner: Corner) -> list[str]:
    """Model lines of the older library, composed from the files that its sections include."""
    folder = library.parent
    files = [f"corners/{corner.process}.spice",
             f"r+c/res_{corner.res}__cap_{corner.res}.spice",
             f"r+c/res_{corner.res}__cap_{corner.res}__lin.spice",
             f"corners/{corner.process}/specialized_cells.spice"]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise SizingError(f"model library {folder} has no " + ", ".join(missing))
    lines = [".param mc_mm_switch=0", ".param mc_pr_switch=0"]
    return lines + [f".include {folder / name}" for name in files]


def unit_string(name: str, start: str, end: str, count: int) -> list[str]:
    """count kit units in series, one instance a unit."""
    nodes = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
    return [f"X{name}_{index} {nodes[index]} {nodes[index + 1]} 0 {UNIT} l={UNIT_LENGTH}"
            for index in range(count)]


# Run ngspice

def run_deck(name: str, lines: list[str], outputs: list[str], work: Path = WORK,
             spiceinit: list[str] = SPICEINIT) -> dict[str, str]:
    """Run one deck in batch with one thread and return the text of its data files."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    print(f"  {name}: ngspice {time.monotonic() - started:.1f} s", flush=True)

    for line in log.splitlines():
        lowered = line.lower()
        if any(failure in lowered for failure in FAILURES) and "warning" not in lowered:
            raise SizingError(f"{name}: ngspice reported: {line.strip()}")
    if result.returncode != 0:
        raise SizingError(f"{name}: ngspice exit {result.returncode}")
    texts = {}
    for output in outputs:
        path = folder / output
        if not path.is_file() or not path.read_text().strip():
            raise SizingError(f"{name}: ngspice wrote no {output}")
        texts[output] = path.read_text()
    return texts


def read_columns(text: str, names: list[str]) -> dict[str, list[float]]:
    """Columns of a wrdata file written with a single scale and vector names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise SizingError("data file holds no rows")
    header = rows[0]
    if len(header) != len(names) + 1:
        raise SizingError(f"data file has {len(header)} columns, expected {len(names) + 1}")
    columns = {name: [] for name in ["scale"] + names}
    for row in rows[1:]:
        if len(row) != len(header):
            raise SizingError(f"garbled data row: {' '.join(row)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise SizingError(f"garbled data row: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"data row is not finite: {' '.join(row)}")
        for name, value in zip(columns, values):
            columns[name].append(value)
    return columns


# Fit equation (6)

def solve3(matrix, vector):
    """Solve a 3 by 3 linear system by Cramer's rule."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    base = det(matrix)
    if base == 0 or not math.isfinite(base):
        raise SizingError("fit is singular")
    result = []
    for column in range(3):
        replaced = [[vector[row] if col == column else matrix[row][col] for col in range(3)] for row in range(3)]
        result.append(det(replaced) / base)
    return result


def fit_vbe(celsius: list[float], vbe: list[float], current: list[float]) -> VbeFit:
    """Least-squares fit of equation (6), and the exponent x of the current."""
    if len(celsius) < 4 or len(celsius) != len(vbe) or len(celsius) != len(current):
        raise SizingError("a VBE fit needs at least four points of temperature, VBE and current")
    if any(value <= 0 for value in current) or any(value <= 0 for value in vbe):
        raise SizingError("a VBE fit needs positive VBE and current")
    kelvin = [value + 273.15 for value in celsius]
    basis = [[1.0, t, K_OVER_Q * t * math.log(t / T_REFERENCE)] for t in kelvin]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, value in zip(basis, vbe)) for i in range(3)]
    a, b, c_negative = solve3(normal, right)
    residuals = [value - sum(p * q for p, q in zip(row, (a, b, c_negative))) for row, value in zip(basis, vbe)]
    rms = math.sqrt(sum(r * r for r in residuals) / len(residuals))

    # Exponent of the current as the slope of ln I over ln T
    logs_t = [math.log(t) for t in kelvin]
    logs_i = [math.log(value) for value in current]
    mean_t = sum(logs_t) / len(logs_t)
    mean_i = sum(logs_i) / len(logs_i)
    x = (sum((p - mean_t) * (q - mean_i) for p, q in zip(logs_t, logs_i))
         / sum((p - mean_t) ** 2 for p in logs_t))
    return VbeFit(vg0=a, vbe0=a + b * T_REFERENCE, c=-c_negative, x=x, rms=rms)


@dataclass
class Solution:
    r1: float
    r2: float
    r3: float
    r4: float


def solve_resistors(q1: VbeFit, q3: VbeFit, share: float, current: float = IBRANCH,
                    vref: float = VREF) -> Solution:
    """Solve equations (4) and (11) together for R1 to R4 in ohms.

    The branch current is I R2 = p dVBE + VBE1 + r (VBE1 - VBE3) with p = R2/R1 and r = R2/R4.
    Its T ln T term sets r, its T term p and its constant R2.
    """
    if share <= 0 or current <= 0 or vref <= 0:
        raise SizingError("share, current and VREF must be positive")
    c1, c3 = q1.c, q3.c
    if c3 - c1 <= 0:
        raise SizingError(f"the Q3 fit (c = {c3:.3f}) must carry more curvature than Q1's ({c1:.3f})")
    r = c1 / (c3 - c1)
    b1 = -(q1.vg0 - q1.vbe0) / T_REFERENCE
    b3 = -(q3.vg0 - q3.vbe0) / T_REFERENCE
    p = -(b1 + r * (b1 - b3)) / (share * K_OVER_Q * math.log(RATIO))
    if p <= 0:
        raise SizingError("the linear term cannot be cancelled with a positive R1")
    r2 = (q1.vg0 + r * (q1.vg0 - q3.vg0)) / current
    return Solution(r1=r2 / p, r2=r2, r3=vref / current, r4=r2 / r)


# Fit deck: Q1 at its PTAT current, Q2 beside it, Q3 at its own current

def fit_deck(library: Path, units: Units, corner: str = "tt", models: str = "combined") -> list[str]:
    lines = ["* Q1, Q2 and Q3 at the currents of the reference core",
             f"* Written by {GENERATOR}"]
    lines += corner_header(library, CORNERS[corner], models)
    lines += [".temp 27", "",
              "* PTAT current VT ln 8 through R1 into Q1 and into the eight units of Q2",
              f"Bptat ptat 0 V = {K_OVER_Q}*(temper+273.15)*ln({RATIO})",
              "Vr1 ptat r1 0"]
    lines += unit_string("r1", "r1", "0", units.r1)
    lines += ["F1 0 e1 Vr1 1", "F2 0 e2 Vr1 1", f"Xq1 0 0 e1 {PNP}"]
    lines += [f"Xq2_{index} 0 0 e2 {PNP}" for index in range(1, RATIO + 1)]
    lines += ["", "* Branch current VREF / R3 into Q3, with R4a and R4b from node A",
              f"Vbranch branch 0 {VREF}", "Vr3 branch r3 0"]
    lines += unit_string("r3", "r3", "0", units.r3)
    lines += ["F3 0 e3 Vr3 1"]
    lines += ["* A copy of node A drives R4a and R4b, so that their currents leave Q1 alone", "Ea a 0 e1 0 1"]
    lines += unit_string("r4a", "a", "e3", units.r4)
    lines += unit_string("r4b", "a", "e3", units.r4)
    lines += ["Vq3 e3 q3 0", f"Xq3 0 0 q3 {PNP}", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "dc temp -40 125 5",
              "wrdata fit.txt v(e1) v(e2) v(q3) i(vr1) i(vq3) i(vr3)", ".endc", ".end"]
    return lines


FIT_COLUMNS = ["vbe1", "vbe2", "vbe3", "i1", "i3", "ibranch"]


def run_fit(library: Path, units: Units, corner: str = "tt", models: str = "combined") -> dict:
    name = f"fit_{corner}" if models == "combined" else f"fit_{models}_{corner}"
    texts = run_deck(name, fit_deck(library, units, corner, models), ["fit.txt"])
    data = read_columns(texts["fit.txt"], FIT_COLUMNS)
    celsius = data["scale"]
    if len(celsius) != 34 or abs(celsius[0] + 40) > 1e-6 or abs(celsius[-1] - 125) > 1e-6:
        raise SizingError("fit sweep does not run from -40 to 125 C in 34 points")
    i1 = data["i1"]
    i3 = data["i3"]
    ibranch = data["ibranch"]
    q1 = fit_vbe(celsius, data["vbe1"], i1)
    q3 = fit_vbe(celsius, data["vbe3"], i3)
    shares = [(v1 - v2) / (K_OVER_Q * (t + 273.15) * math.log(RATIO))
              for t, v1, v2 in zip(celsius, data["vbe1"], data["vbe2"])]
    share = sum(shares) / len(shares)
    unit_ohm = [VREF / (value * units.r3) for value in ibranch]
    return {"celsius": celsius, "q1": q1, "q3": q3, "share": share, "shares": shares,
            "unit_ohm": unit_ohm, "data": data, "i1": i1, "i3": i3}


def size(library: Path) -> tuple[Units, dict, Solution, dict]:
    """Fit, solve and refine until the whole units stand still."""
    units = Units(r1=10, r2_fixed=78, r3=45, r4=20)
    seen = []
    for iteration in range(1, FIT_ITERATIONS + 1):
        fit = run_fit(library, units)
        solution = solve_resistors(fit["q1"], fit["q3"], fit["share"])
        new, details = refine(fit, solution, interpolate(fit["celsius"], fit["unit_ohm"], 27))
        print(f"  iteration {iteration}: eta {fit['q1'].eta:.3f}, VG0 {fit['q1'].vg0:.4f} V, "
              f"R1 {new.r1}, R2 {new.r2(TARGET_CODE)} at code {TARGET_CODE}, R3 {new.r3}, R4 {new.r4} units "
              f"(equation (11) alone {details['r4_analytic']:.2f}), model drift {details['drift_best']:.2f} ppm/K",
              flush=True)
        if new == units:
            return units, fit, solution, details
        if new in seen:
            raise SizingError(f"units alternate between {seen[-1]} and {new}")
        seen.append(units)
        units = new
    raise SizingError(f"units did not settle in {FIT_ITERATIONS} fit runs")


# Core with an ideal amplifier and ideal equal mirror currents

def core_lines(units: Units, code: int = TARGET_CODE) -> list[str]:
    """The core at whole units; trim switches are ideal resistors set by trim_code."""
    lines = ["* Reference core with an ideal amplifier and ideal equal mirror currents",
             f"* Written by {GENERATOR}; the controlled sources are testbench parts only",
             f".param trim_code={code}",
             "", "* Q1 and the eight units of Q2",
             f"Xq1 0 0 a {PNP}"]
    lines += [f"Xq2_{index} 0 0 e2 {PNP}" for index in range(1, RATIO + 1)]
    lines += unit_string("r1", "b", "e2", units.r1)
    for side in "ab":
        lines += ["", f"* R2{side} with its trim segments at the VSS end, a set bit shorting its segment"]
        lines += unit_string(f"r2{side}", side, f"t{side}5", units.r2_fixed)
        for bit, segment in reversed(list(enumerate(SEGMENTS))):
            top, bottom = f"t{side}{bit + 1}", (f"t{side}{bit}" if bit else "0")
            lines += unit_string(f"s{side}{bit}", top, bottom, segment)
            lines.append(f"Rsw{side}{bit} {top} {bottom} "
                         f"r={{1 + 1e10*(1 - (floor(trim_code/{2 ** bit}) - 2*floor(trim_code/{2 ** (bit + 1)})))}}")
    lines += ["", "* Curvature branch"]
    lines += unit_string("r4a", "a", "e3", units.r4)
    lines += unit_string("r4b", "b", "e3", units.r4)
    lines += [f"Xq3 0 0 e3 {PNP}", "", "* R3 with an ammeter for the branch current", "Vbranch vref r3 0"]
    lines += unit_string("r3", "r3", "0", units.r3)
    lines += ["", "* Ideal amplifier holding B at A, and ideal mirrors copying the current into B",
              "Eamp bs 0 a 0 1", "Vsense bs b 0",
              "Fm1 0 a Vsense 1", "Fm3 0 vref Vsense 1", "Fm4 0 e3 Vsense 1"]
    return lines


def write_core(units: Units, path: Path = CORE_DECK) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(core_lines(units)) + "\n")


def crossing_deck(library: Path, units: Units, code: int, corner: str = "tt", models: str = "combined") -> list[str]:
    """The core with its loop open, fed equal ideal currents into A, B and Q3."""
    lines = ["* Reference core with its loop open, fed equal ideal currents", f"* Written by {GENERATOR}"]
    lines += corner_header(library, CORNERS[corner], models)
    lines += [".temp 27", f"Xq1 0 0 a {PNP}"]
    lines += [f"Xq2_{index} 0 0 e2 {PNP}" for index in range(1, RATIO + 1)]
    lines += unit_string("r1", "b", "e2", units.r1)
    for side in "ab":
        lines += unit_string(f"r2{side}", side, "0", units.r2(code))
    lines += unit_string("r4a", "a", "e3", units.r4)
    lines += unit_string("r4b", "b", "e3", units.r4)
    lines += [f"Xq3 0 0 e3 {PNP}", "",
              "* One volt of ctl is one amp into A, B and Q3",
              "Itest 0 ctl 1u", "Rctl ctl 0 1",
              "Ga 0 a ctl 0 1", "Gb 0 b ctl 0 1", "G4 0 e3 ctl 0 1", "",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for celsius in CHECK_TEMPERATURES:
        tag = f"{celsius}".replace("-", "m")
        lines += [f"option temp={celsius}", f"dc itest {CHECK_SPAN[0]:g} {CHECK_SPAN[1]:g} {CHECK_STEP:g}",
                  f"wrdata cross_t{tag}.txt v(a) v(b)", "destroy all"]
    lines += [".endc", ".end"]
    return lines


def crossing_current(text: str) -> float:
    """The fed current at which A equals B, interpolated between the sweep points."""
    data = read_columns(text, ["va", "vb"])
    currents = data["scale"]
    differences = [a - b for a, b in zip(data["va"], data["vb"])]
    for index in range(1, len(currents)):
        low, high = differences[index - 1], differences[index]
        if low > 0 >= high:
            return currents[index - 1] + (currents[index] - currents[index - 1]) * low / (low - high)
    raise SizingError(f"A - B does not cross zero between {currents[0]:.3g} and {currents[-1]:.3g} A")


def check_currents(library: Path, units: Units, fit: dict, models: str = "combined") -> list[dict]:
    """Branch current from the open-loop core against the fit, at the ends and the middle of the codes."""
    rows = []
    for code in CHECK_CODES:
        names = [f"cross_t{celsius}.txt".replace("-", "m") for celsius in CHECK_TEMPERATURES]
        name = f"check_code{code}" if models == "combined" else f"check_{models}_code{code}"
        texts = run_deck(name, crossing_deck(library, units, code, models=models), names)
        for celsius, name in zip(CHECK_TEMPERATURES, names):
            core = crossing_current(texts[name])
            model = fit_current(fit, units, code, celsius)[0]
            rows.append({"code": code, "temp": celsius, "core": core, "fit": model, "error": model / core - 1})
            print(f"    code {code:2d} at {celsius:4d} C: core {core * 1e6:.4f} uA, fit {model * 1e6:.4f} uA, "
                  f"{(model / core - 1) * 100:+.2f}%", flush=True)
    return rows


# Branch current from the fit, the second way

def interpolate(points: list[float], values: list[float], x: float) -> float:
    """Linear interpolation, extended from the end intervals."""
    if x <= points[0]:
        index = 1
    elif x >= points[-1]:
        index = len(points) - 1
    else:
        index = next(i for i in range(1, len(points)) if x <= points[i])
    share = (x - points[index - 1]) / (points[index] - points[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def model_current(fit: dict, r1: float, r2: float, r4: float, celsius: float, tc_scale=None) -> float:
    """Branch current from the fitted VBE model, resistors in units (not rounded).

    tc_scale(celsius) multiplies every resistor, for the body TC that the combined models state
    and ngspice drops.
    """
    kelvin = celsius + 273.15
    vt = K_OVER_Q * kelvin
    unit = interpolate(fit["celsius"], fit["unit_ohm"], celsius) * (tc_scale(celsius) if tc_scale else 1.0)
    r1, r2, r4 = r1 * unit, r2 * unit, r4 * unit
    q1, q3 = fit["q1"], fit["q3"]

    # Move each VBE from its fit current to the core's by VT ln of the ratio
    dvbe = fit["share"] * vt * math.log(RATIO)
    i1 = dvbe / r1
    vbe1 = q1.vbe(kelvin) + vt * math.log(i1 / interpolate(fit["celsius"], fit["i1"], celsius))
    fit_i3 = interpolate(fit["celsius"], fit["i3"], celsius)
    fixed = i1 + vbe1 / r2

    # Solve VBE3 at its own current by Newton; Q3 takes I plus both R4 currents
    vbe3 = q3.vbe(kelvin)
    for _ in range(100):
        i3 = fixed + 3 * (vbe1 - vbe3) / r4
        if i3 <= 0:
            raise SizingError(f"Q3 current is not positive at {celsius} C")
        error = vbe3 - q3.vbe(kelvin) - vt * math.log(i3 / fit_i3)
        step = error / (1 + 3 * vt / (r4 * i3))
        vbe3 -= step
        if abs(step) < 1e-13:
            return fixed + (vbe1 - vbe3) / r4
    raise SizingError(f"fit current did not settle at {celsius} C")


def fit_current(fit: dict, units: Units, code: int, celsius: float, tc_scale=None) -> tuple[float, float]:
    """Branch current and VREF from the fitted VBE model at a code and temperature."""
    current = model_current(fit, units.r1, units.r2(code), units.r4, celsius, tc_scale)
    unit = interpolate(fit["celsius"], fit["unit_ohm"], celsius) * (tc_scale(celsius) if tc_scale else 1.0)
    return current, current * units.r3 * unit


def model_drift(fit: dict, r1: float, r2: float, r4: float, tc_scale=None) -> float:
    """Box drift of VREF from the fitted model over the sweep, R3 being a common factor."""
    table = {}
    for celsius in range(-40, 126, 5):
        unit = interpolate(fit["celsius"], fit["unit_ohm"], celsius) * (tc_scale(celsius) if tc_scale else 1.0)
        table[celsius] = model_current(fit, r1, r2, r4, celsius, tc_scale) * unit
    return drift.box_drift(table)


def best_r2(fit: dict, r1: float, r4: float, low: float, high: float, tc_scale=None) -> tuple[float, float]:
    """R2 in units (not rounded) of least model drift, by golden-section search."""
    golden = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - golden * (b - a), a + golden * (b - a)
    fc, fd = model_drift(fit, r1, c, r4, tc_scale), model_drift(fit, r1, d, r4, tc_scale)
    for _ in range(60):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - golden * (b - a)
            fc = model_drift(fit, r1, c, r4, tc_scale)
        else:
            a, c, fc = c, d, fd
            d = a + golden * (b - a)
            fd = model_drift(fit, r1, d, r4, tc_scale)
    r2 = (a + b) / 2
    return r2, model_drift(fit, r1, r2, r4, tc_scale)


def refine(fit: dict, solution: Solution, unit_ohm: float, tc_scale=None) -> tuple[Units, dict]:
    """Whole units from the analytic solution, with R4 and R2 set on the self-consistent model.

    Equation (11) takes Q3's current as fixed, but here the R4 currents flow into Q3, so its
    current bends with R4 itself. R4 is therefore stepped over whole units around the analytic
    value, and the one whose best R2 leaves the least model drift is kept.
    """
    r1 = max(1, round(solution.r1 / unit_ohm))
    scale = r1 * unit_ohm / solution.r1
    r2_analytic = solution.r2 * scale / unit_ohm
    r4_analytic = solution.r4 * scale / unit_ohm
    trials, refused = {}, []
    for r4 in range(max(1, math.floor(0.5 * r4_analytic)), math.ceil(1.5 * r4_analytic) + 1):
        try:
            trials[r4] = best_r2(fit, r1, r4, 0.7 * r2_analytic, 1.3 * r2_analytic, tc_scale)
        except SizingError:
            refused.append(r4)
    if not trials:
        raise SizingError(f"no R4 from {refused[0]} to {refused[-1]} units gives the model a solution")
    r4 = min(trials, key=lambda key: (trials[key][1], key))
    if r4 in (min(trials), max(trials)):
        raise SizingError(f"least drift at R4 = {r4} units, the end of the trial range")
    r2, least = trials[r4]
    r2_fixed = round(r2) - open_units(TARGET_CODE)
    if r2_fixed < 1:
        raise SizingError("R2 is shorter than its trim segments")

    # R3 from VREF at 27 C, at R2 of the target code
    current = model_current(fit, r1, r2_fixed + open_units(TARGET_CODE), r4, 27, tc_scale)
    unit27 = interpolate(fit["celsius"], fit["unit_ohm"], 27) * (tc_scale(27) if tc_scale else 1.0)
    r3 = max(1, round(VREF / current / unit27))
    details = {"r1_analytic": solution.r1 / unit_ohm, "r2_analytic": solution.r2 / unit_ohm,
               "r4_analytic": solution.r4 / unit_ohm, "r2_best": r2, "r4_best": r4, "drift_best": least,
               "trials": trials, "refused": refused}
    return Units(r1=r1, r2_fixed=r2_fixed, r3=r3, r4=r4), details


# Unit resistance worked from the coefficients of each model set

UNIT_WIDTH = 1.41

# Combined models, continuous/models_resistors.spice: the body is an expression of its own
# voltage with its TC in a .model, which ngspice 45 drops, and the heads are plain resistors
# whose .model TC it applies
COMBINED_SHEET_OHM = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}
COMBINED_HEAD_FACTOR = {"typical": 1.0, "high": 1.125, "low": 0.875}
COMBINED_LENGTH_LOSS = 0.0592
COMBINED_WIDTH_LOSS = 0.056
COMBINED_HEAD_OHM_UM = 188.2
COMBINED_HEAD_WIDTH = 1.41
COMBINED_BODY_TC1 = (-1.47e-3, -5e-7)
COMBINED_BODY_TC2 = 2.7e-6
COMBINED_HEAD_TC1 = -4.3e-4
COMBINED_HEAD_TC2 = -1.3e-5
COMBINED_TNOM = 25.0

# Older models, libs.ref res_xhigh_po__base: one head without TC, and the body TC on the
# instance line, which ngspice applies from the circuit's tnom
OLDER_SHEET_OHM = 2000.0
OLDER_VARIATION = {"typical": 0.0, "high": 5.0, "low": -5.0}
OLDER_END_SPREAD = (17.23, 2.318)
OLDER_LENGTH_SPREAD = 11.76
OLDER_CONTACT = (-46.62, 331.73, 20.576)
OLDER_BODY_TC1 = -1.47e-3
OLDER_BODY_TC2 = 2.7e-6
OLDER_TNOM = 27.0
RATIO_TOLERANCE = 0.02


def combined_unit_ohm(celsius: float, res: str = "typical", length: float = UNIT_LENGTH,
                      width: float = UNIT_WIDTH, body_tc: bool = False) -> float:
    """Body and two heads; body_tc applies the body TC that the model states and ngspice drops."""
    rs = COMBINED_SHEET_OHM[res]
    step = celsius - COMBINED_TNOM
    body = rs * (length - COMBINED_LENGTH_LOSS) / (width - COMBINED_WIDTH_LOSS)
    if body_tc:
        body *= 1 + (COMBINED_BODY_TC1[0] + COMBINED_BODY_TC1[1] * rs) * step + COMBINED_BODY_TC2 * step ** 2
    head = COMBINED_HEAD_OHM_UM / (width - COMBINED_WIDTH_LOSS + COMBINED_HEAD_WIDTH) * COMBINED_HEAD_FACTOR[res]
    head *= 1 + COMBINED_HEAD_TC1 * step + COMBINED_HEAD_TC2 * step ** 2
    return body + 2 * head


def older_unit_ohm(celsius: float, res: str = "typical", length: float = UNIT_LENGTH,
                   width: float = UNIT_WIDTH) -> float:
    """Body with its TC and one head, the res corner scaling the variation terms."""
    variation = OLDER_VARIATION[res]
    end_spread = OLDER_END_SPREAD[0] / width + OLDER_END_SPREAD[1]
    length_spread = OLDER_LENGTH_SPREAD / width
    contact = OLDER_CONTACT[0] / width ** 2 + OLDER_CONTACT[1] / width + OLDER_CONTACT[2]
    head_variation = variation * math.sqrt(2) * end_spread
    total_variation = variation * math.sqrt(2 * end_spread ** 2 + (length_spread * length) ** 2)
    step = celsius - OLDER_TNOM
    body = (length * OLDER_SHEET_OHM + total_variation - head_variation) / width
    body *= 1 + OLDER_BODY_TC1 * step + OLDER_BODY_TC2 * step ** 2
    return body + contact + head_variation


def hand_unit_ohm(models: str, celsius: float, res: str = "typical") -> float:
    """One core unit as ngspice 45 gives it with a model set, at 1 uA where the voltage terms vanish."""
    if res not in COMBINED_SHEET_OHM:
        raise SizingError(f"res corner {res!r} is not typical, high or low")
    if model_folder(models) == MODEL_SETS["older"]:
        return older_unit_ohm(celsius, res)
    return combined_unit_ohm(celsius, res)


def ratio_within(simulated: float, hand: float, tolerance: float = RATIO_TOLERANCE) -> bool:
    """A simulated figure within tolerance of its hand figure, as a share of the hand figure."""
    for name, value in (("simulated", simulated), ("hand", hand), ("tolerance", tolerance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name} figure {value!r} is not a positive number")
    return abs(simulated / hand - 1) <= tolerance


def unit_deck(library: Path, corner: Corner, models: str) -> list[str]:
    lines = ["* One res_xhigh_po_1p41 unit at 1 uA over temperature", f"* Written by {GENERATOR}"]
    lines += corner_header(library, corner, models)
    lines += [f"X1 a 0 0 {UNIT} l={UNIT_LENGTH}", "I1 0 a 1u", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "dc temp -40 125 5",
              "wrdata unit.txt v(a)", "destroy all", "dc temp 27 27 1", "wrdata unit27.txt v(a)", ".endc", ".end"]
    return lines


def unit_resistance(models: str, res: str = "typical", process: str = "tt",
                    library: str | os.PathLike | None = None, work: Path | None = None) -> dict[int, float]:
    """The unit in ohms at every 5 K from -40 to 125 C and at 27 C, one ngspice run."""
    library = library_path(library, models)
    corner = Corner(process, res, 27, 1.8)
    texts = run_deck(f"unit_{models}_{process}_{res}", unit_deck(library, corner, models),
                     ["unit.txt", "unit27.txt"], work=WORK if work is None else work)
    ohms = {}
    for name, count in (("unit.txt", 34), ("unit27.txt", 1)):
        data = read_columns(texts[name], ["va"])
        if len(data["scale"]) != count:
            raise SizingError(f"{name} holds {len(data['scale'])} points, not {count}")
        ohms |= {round(celsius): volts / 1e-6 for celsius, volts in zip(data["scale"], data["va"])}
    return dict(sorted(ohms.items()))


# Body TC that the combined models state, applied to the fitted model

BODY_OHM = COMBINED_SHEET_OHM["typical"] * (UNIT_LENGTH - COMBINED_LENGTH_LOSS) / (UNIT_WIDTH - COMBINED_WIDTH_LOSS)
HEAD_OHM = COMBINED_HEAD_OHM_UM / (UNIT_WIDTH - COMBINED_WIDTH_LOSS + COMBINED_HEAD_WIDTH)
BODY_TC1 = COMBINED_BODY_TC1[0] + COMBINED_BODY_TC1[1] * COMBINED_SHEET_OHM["typical"]
BODY_TC2 = COMBINED_BODY_TC2
BODY_TNOM = COMBINED_TNOM


def model_tc_scale(celsius: float) -> float:
    """Unit resistance with the body's model TC over the unit as simulated, heads alike in both."""
    step = celsius - BODY_TNOM
    body = BODY_OHM * (1 + BODY_TC1 * step + BODY_TC2 * step * step)
    return (body + 2 * HEAD_OHM) / (BODY_OHM + 2 * HEAD_OHM)


def model_vref(fit: dict, units: Units, code: int, tc_scale=None) -> dict[int, float]:
    return {celsius: fit_current(fit, units, code, celsius, tc_scale)[1] for celsius in range(-40, 126, 5)}


def nominal_code(fit: dict, units: Units, tc_scale=None) -> tuple[int, float]:
    """The tt optimum: the code of least model drift, one supply because the ideal core has none."""
    table = {0.0: {code: model_vref(fit, units, code, tc_scale) for code in CODES}}
    code, drifts = drift.choose_code(table, CODES)
    return code, drifts[0.0]


def tc_comparison(fit: dict, units: Units, code: int, solution: Solution) -> dict:
    """What the model's resistor TC would change, from the fitted VBE model (no simulation)."""
    best, best_drift = nominal_code(fit, units, model_tc_scale)
    unit27 = interpolate(fit["celsius"], fit["unit_ohm"], 27)
    needed, details = refine(fit, solution, unit27, model_tc_scale)
    currents = {celsius: fit_current(fit, units, code, celsius, model_tc_scale)[0] for celsius in (-40, 27, 125)}
    vref = model_vref(fit, units, code, model_tc_scale)
    return {"drift_at_nominal": drift.box_drift(vref), "vref27_at_nominal": fit_current(fit, units, code, 27, model_tc_scale)[1],
            "best_code": best, "best_drift": best_drift, "r4_needed": needed.r4,
            "r2_needed": details["r2_best"], "drift_needed": details["drift_best"],
            "ibranch": currents, "scale_m40": model_tc_scale(-40) / model_tc_scale(27),
            "scale_125": model_tc_scale(125) / model_tc_scale(27)}


# Write the parameter files

def number_list(values, digits: int = 6) -> str:
    return "[" + ", ".join(f"{value:.{digits}g}" for value in values) + "]"


def parameter_text(units: Units, code: int, fits: dict, expected: dict, check: list[dict],
                   vref: dict, comparison: dict, unit_ohm: float, details: dict, older: dict) -> str:
    q1, q3 = fits["tt"]["q1"], fits["tt"]["q3"]
    worst = max(check, key=lambda row: abs(row["error"]))
    lines = [f"# Written by {GENERATOR} (cliprim.sizing); run it again rather than edit this file",
             "# Reference core sizing: equation (6) fitted to ngspice runs of the PDK's PNP at the core's currents",
             "",
             "[unit]",
             f'model = "{UNIT}"',
             f"l_um = {UNIT_LENGTH}",
             f"ohm_tt_27 = {unit_ohm:.1f}",
             "",
             "# Whole units; a set TRIM bit shorts its segment, so R2 = r2_fixed + the open segments",
             "[units]",
             f"r1 = {units.r1}",
             f"r2_fixed = {units.r2_fixed}",
             f"r2_nominal = {units.r2(code)}",
             f"r3 = {units.r3}",
             f"r4 = {units.r4}",
             f"trim_segments = {list(SEGMENTS)}",
             "",
             "[trim]",
             f"nominal_code = {code}",
             f"codes = {len(CODES)}",
             "",
             "# Fit at tt; x is the exponent of the current, eta = c + x",
             "[fit]"]
    for name, value in (("vg0_v", q1.vg0), ("eta", q1.eta), ("c", q1.c), ("x", q1.x),
                        ("vbe_300k_v", q1.vbe0), ("dvbe_dt_300k_v_per_k", q1.slope()), ("rms_v", q1.rms),
                        ("q3_vg0_v", q3.vg0), ("q3_eta", q3.eta), ("q3_c", q3.c), ("q3_x", q3.x),
                        ("q3_vbe_300k_v", q3.vbe0), ("q3_dvbe_dt_300k_v_per_k", q3.slope()), ("q3_rms_v", q3.rms),
                        ("dvbe_share", fits["tt"]["share"])):
        lines.append(f"{name} = {value:.6g}")
    lines += ["", "# Equations (4) and (11) in units before rounding, and R4 stepped on the fitted model",
              "[solve]",
              f"r1_equations = {details['r1_analytic']:.4g}",
              f"r2_equations = {details['r2_analytic']:.4g}",
              f"r4_equations = {details['r4_analytic']:.4g}",
              f"r4_trials = {sorted(details['trials'])}",
              f"r4_trial_drift_ppm_per_k = {number_list([details['trials'][r][1] for r in sorted(details['trials'])], 4)}",
              f"r2_best = {details['r2_best']:.4g}",
              f"drift_best_ppm_per_k = {details['drift_best']:.4g}"]
    lines += ["", "# VREF at tt from the fitted model at the nominal code",
              "[vref_tt]",
              f"temperatures = {number_list(sorted(vref))}",
              f"vref_v = {number_list([vref[t] for t in sorted(vref)])}",
              f"drift_ppm_per_k = {drift.box_drift(vref):.4g}",
              f"vref_27_v = {fit_current(fits['tt'], units, code, 27)[1]:.6g}",
              "",
              "# Expected branch current from the fit; the open-loop core at tt gave the same within max_error",
              "[check]",
              f'method = "current at which A equals B in the core fed equal ideal currents, tt"',
              f"codes = {list(CHECK_CODES)}",
              f"temperatures = {list(CHECK_TEMPERATURES)}",
              f"max_error = {abs(worst['error']):.3g}",
              "",
              "# Body TC that the combined models state and ngspice drops, applied to the fitted model (not simulated)",
              "[model_tc]",
              f"drift_at_nominal_ppm_per_k = {comparison['drift_at_nominal']:.4g}",
              f"best_code = {comparison['best_code']}",
              f"best_drift_ppm_per_k = {comparison['best_drift']:.4g}",
              f"r4_needed = {comparison['r4_needed']}",
              f"ibranch_ua = {number_list([comparison['ibranch'][t] * 1e6 for t in (-40, 27, 125)])}"]
    for name, corner in CORNERS.items():
        lines += ["", f"[corner.{name}]", f'process = "{corner.process}"', f'res = "{corner.res}"',
                  f"temp = {corner.temperature:g}", f"vdd = {corner.vdd:g}"]
    for name in CORNERS:
        lines += ["", f"# Branch current in uA at every temperature, one row a code", f"[expected_ua.{name}]",
                  f"temperatures = {list(TEMPERATURES)}"]
        lines += [f"code_{code} = {number_list([expected[name][code][t] * 1e6 for t in TEMPERATURES])}"
                  for code in CODES]

    # Older models at the same units
    tt = older["fits"]["tt"]
    worst_older = max(older["check"], key=lambda row: abs(row["error"]))
    lines += ["", "# The kit's older ngspice models at the same units, fitted again at every corner",
              "[older]",
              f"unit_ohm_tt = {number_list([interpolate(tt['celsius'], tt['unit_ohm'], t) for t in CHECK_TEMPERATURES])}",
              f"unit_temperatures = {list(CHECK_TEMPERATURES)}",
              f"vg0_v = {tt['q1'].vg0:.6g}",
              f"eta = {tt['q1'].eta:.6g}",
              f"q3_eta = {tt['q3'].eta:.6g}",
              f"dvbe_share = {tt['share']:.6g}",
              f"check_max_error = {abs(worst_older['error']):.3g}"]
    for name in CORNERS:
        lines += ["", f"# Branch current in uA with the older models, one row a code", f"[expected_ua_older.{name}]",
                  f"temperatures = {list(TEMPERATURES)}"]
        lines += [f"code_{code} = {number_list([older['expected'][name][code][t] * 1e6 for t in TEMPERATURES])}"
                  for code in CODES]
    return "\n".join(lines) + "\n"


def set_ratios(expected: dict, expected_older: dict) -> dict[str, dict[int, dict[float, float]]]:
    """Branch current of the older models over the combined ones, by corner, code and temperature."""
    return {name: {code: {t: expected_older[name][code][t] / expected[name][code][t] for t in TEMPERATURES}
                   for code in CODES} for name in expected}


def print_set_ratios(expected: dict, expected_older: dict, code: int) -> None:
    ratios = set_ratios(expected, expected_older)
    print(f"branch current, older over combined models, code {code} at -40, 27, 125 C, and over every code:",
          flush=True)
    for name, table in ratios.items():
        spread = [value for row in table.values() for value in row.values()]
        print(f"  {name:8} " + ", ".join(f"{table[code][t]:.4f}" for t in CHECK_TEMPERATURES)
              + f"; {min(spread):.4f} to {max(spread):.4f}", flush=True)


def spice_parameter_text(units: Units, code: int) -> str:
    return (f"* Written by {GENERATOR}; run it again rather than edit this file\n"
            f".param r1_units={units.r1} r2_fixed_units={units.r2_fixed} r3_units={units.r3} "
            f"r4_units={units.r4} trim_nominal={code} unit_l={UNIT_LENGTH}\n")


def unit_report(library: str | None = None, older_library: str | None = None) -> int:
    """The unit with each model set at each res corner, against its hand figure."""
    libraries = {"combined": library_path(library, "combined"), "older": library_path(older_library, "older")}
    failed = 0
    for models in MODEL_SETS:
        for res in ("typical", "high", "low"):
            ohms = unit_resistance(models, res, library=libraries[models])
            hand = {t: hand_unit_ohm(models, t, res) for t in CHECK_TEMPERATURES}
            simulated_ratio = ohms[-40] / ohms[125]
            hand_ratio = hand[-40] / hand[125]
            held = ratio_within(simulated_ratio, hand_ratio)
            failed += not held
            print(f"{models:8} {res:7} R at -40, 27, 125 C: " + ", ".join(f"{ohms[t]:.1f}" for t in CHECK_TEMPERATURES)
                  + " ohm, hand " + ", ".join(f"{hand[t]:.1f}" for t in CHECK_TEMPERATURES)
                  + f"; R(-40 C)/R(125 C) {simulated_ratio:.5f}, hand {hand_ratio:.5f}, "
                  + ("within" if held else "outside") + f" {RATIO_TOLERANCE:.0%}", flush=True)
    return 1 if failed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cliprim.sizing",
                                     description="Sizes the reference core and writes its parameter file.")
    parser.add_argument("--library", help="the PDK's combined sky130.lib.spice (default under PDK_ROOT)")
    parser.add_argument("--older-library", help="the PDK's older ngspice sky130.lib.spice (default under PDK_ROOT)")
    parser.add_argument("--out", default=str(PARAMETER_FILE.parent), help="folder of bgr.toml and bgr.param")
    parser.add_argument("--units", action="store_true",
                        help="only run one resistor unit with each model set and res corner, and write nothing")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    if arguments.units:
        try:
            return unit_report(arguments.library, arguments.older_library)
        except SizingError as error:
            print(f"SIZING ERROR {error}", flush=True)
            return 2
    try:
        library = library_path(arguments.library)
        older_library = library_path(arguments.older_library, "older")

        # Fit and solve at tt
        print("fit at tt", flush=True)
        units, fit, solution, details = size(library)
        fits = {"tt": fit}

        # Fit the other corners at the same units
        for name in CORNERS:
            if name != "tt":
                print(f"fit at {name}", flush=True)
                fits[name] = run_fit(library, units, name)
        code, tt_drift = nominal_code(fit, units)
        print(f"nominal code {code}, model drift at tt {tt_drift:.2f} ppm/K", flush=True)

        # Expected branch current at every corner, temperature and code
        expected = {name: {c: {t: fit_current(fits[name], units, c, t)[0] for t in TEMPERATURES} for c in CODES}
                    for name in CORNERS}

        # Hold the fit against the open-loop core
        print("check against the open-loop core at tt", flush=True)
        check = check_currents(library, units, fit)
        worst = max(abs(row["error"]) for row in check)
        if worst > CHECK_TOLERANCE:
            raise SizingError(f"fit and core differ by {worst:.2%}, over {CHECK_TOLERANCE:.0%}")

        print("model TC of the resistor, from the fit", flush=True)
        comparison = tc_comparison(fit, units, code, solution)
        vref = model_vref(fit, units, code)
        unit_ohm = interpolate(fit["celsius"], fit["unit_ohm"], 27)

        # Fit every corner again with the older models, the units and code kept
        older = {"fits": {}}
        for name in CORNERS:
            print(f"fit at {name}, older models", flush=True)
            older["fits"][name] = run_fit(older_library, units, name, "older")
        older["expected"] = {name: {c: {t: fit_current(older["fits"][name], units, c, t)[0] for t in TEMPERATURES}
                                    for c in CODES} for name in CORNERS}
        print("check against the open-loop core at tt, older models", flush=True)
        older["check"] = check_currents(older_library, units, older["fits"]["tt"], "older")
        worst = max(abs(row["error"]) for row in older["check"])
        if worst > CHECK_TOLERANCE:
            raise SizingError(f"older models: fit and core differ by {worst:.2%}, over {CHECK_TOLERANCE:.0%}")
        print_set_ratios(expected, older["expected"], code)
        text = parameter_text(units, code, fits, expected, check, vref, comparison, unit_ohm, details, older)
    except SizingError as error:
        print(f"SIZING ERROR {error}", flush=True)
        return 2

    # Write the generated files only once everything has passed
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "bgr.toml").write_text(text)
    (out / "bgr.param").write_text(spice_parameter_text(units, code))
    write_core(units)
    print(f"R1 {units.r1}, R2 {units.r2(code)} ({units.r2_fixed} fixed), R3 {units.r3}, R4 {units.r4} units; "
          f"nominal code {code}; VREF at tt, 27 C {fit_current(fit, units, code, 27)[1]:.4f} V", flush=True)
    print(f"wrote {out / 'bgr.toml'}, {out / 'bgr.param'} and {CORE_DECK.relative_to(ROOT)} "
          f"in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
