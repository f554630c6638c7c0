"""Trim study of bgr_core with an ideal amplifier."""

from __future__ import annotations

import argparse
import json
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cliprim import drift, sizing, symbols, window  # noqa: E402
from cliprim.primitives import core_cells  # noqa: E402

BENCH = ROOT / "benches" / "study" / "trim_ideal.cir"
NETLIST = ROOT / "netlist" / "bgr_core.spice"
BUILD = ROOT / "build"
WORK = BUILD / "study" / "trim_ideal"
RESULT = ROOT / "benches" / "study" / "trim_ideal.json"
COMMAND = "python3 benches/study/run_trim_ideal.py"

SUPPLIES = (1.62, 1.98)
CODES = range(32)
STUDY_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
TEMPERATURES = list(range(-40, 126, 5))
PARTS = ("up", "down", "27")
VECTORS = ["vref", "ibranch", "va", "vb", "vg"]
PROBES = "v(vref) i(viout) v(a) v(b) v(g)"
# The sign-off runs also set ngbehavior=hsa, which made a sweep of 14 temperatures here take 86 s
# instead of about 1 s and moved VREF by 1 nV at tt, -40 C, code 3, 1.62 V, so it is left out
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
NODESET = {"a": 0.69, "b": 0.69, "g": 0.75, "vref": 0.55}
WORKERS = 3
DRIFT_BUDGET_PPM = (11.0, 13.0)


class StudyError(RuntimeError):
    """A run failed, its output is missing or garbled, or an operating point left its window."""


def cells() -> list[str]:
    return sorted({cell for _, cell, _ in symbols.core_instances()})


def corner_of(name: str, parameters: Path | None = None) -> sizing.Corner:
    """A corner as the sizing parameter file gives it: MOS section, res and cap corner, temperature, supply."""
    path = Path(parameters or core_cells.PARAMETER_FILE)
    if not path.is_file():
        raise StudyError(f"sizing parameter file {path} does not exist")
    try:
        entry = tomllib.loads(path.read_text())["corner"][name]
        return sizing.Corner(entry["process"], entry["res"], entry["temp"], entry["vdd"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"sizing parameter file {path} has no usable corner {name}: {error}") from None


def header(corner: str, models: str = "combined") -> list[str]:
    return sizing.corner_header(sizing.library_path(models=models), corner_of(corner), models)


def circuit() -> list[str]:
    lines = [f".include {BUILD / f'{cell}.spice'}" for cell in cells()]
    return lines + [f".include {NETLIST}", f".include {BENCH}"]


def nodeset() -> str:
    """Initial guess, with every trim tap near its share of A.

    Without the taps, fs_hot at 1.62 V and code 8 settled in a solution whose tap nodes sat at
    -0.8 to 4.4 V, with twice the branch current in M3 and M5.
    """
    points = dict(NODESET)
    r2 = core_cells.plans()["res_string_R2_L5p30"]
    for name in r2.units:
        for tap in r2.segment_taps(name):
            after = int(tap[2:])
            points[f"xcore.{tap.lower()}"] = round(NODESET["a"] * after / r2.units[name], 4)
    return ".nodeset " + " ".join(f"v({node})={value}" for node, value in points.items())


def code_alters(code: int, vdd: float) -> list[str]:
    return [f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]


def sweep_deck(corner: str, codes=CODES, supplies=SUPPLIES) -> list[str]:
    lines = [f"* bgr_core with an ideal amplifier at {corner}, every trim code at both supplies",
             f"* Written by {COMMAND}"]
    lines += header(corner) + circuit()
    lines += [".temp 25", ".options reltol=1e-6", nodeset(), "",
              ".control", "set wr_singlescale", "set wr_vecnames"]

    # Sweep away from 25 C both ways, so that each point starts from its neighbour
    for vdd in supplies:
        lines.append(f"alter vdd dc = {vdd}")
        for code in codes:
            lines += code_alters(code, vdd)
            stem = f"v{vdd:.2f}_c{code}"
            lines += ["dc temp 25 125 5", f"wrdata {stem}_up.txt {PROBES}", "destroy all",
                      "dc temp 25 -40 -5", f"wrdata {stem}_down.txt {PROBES}", "destroy all",
                      "dc temp 25 27 1", f"wrdata {stem}_27.txt {PROBES}", "destroy all"]
    lines += [".endc", ".end"]
    return lines


def sense_deck(code: int, gate: float) -> list[str]:
    """The loop opened at the mirror gate, swept around its closed-loop value."""
    lines = ["* bgr_core with the loop opened at G, tt, 27 C", f"* Written by {COMMAND}"]
    lines += header("tt") + [f".include {BUILD / f'{cell}.spice'}" for cell in cells()]
    lines += [f".include {NETLIST}"]
    bench = [line for line in BENCH.read_text().splitlines() if not line.lower().startswith("eamp ")]
    if len(bench) == len(BENCH.read_text().splitlines()):
        raise StudyError(f"{BENCH.name} has no Eamp line to open")
    lines += bench + ["Vgate g 0 0", ".temp 27", ".control", "set wr_singlescale", "set wr_vecnames",
                      "alter vdd dc = 1.8", *code_alters(code, 1.8),
                      f"dc vgate {gate - 0.005:.6f} {gate + 0.005:.6f} 0.005", "wrdata sense.txt v(b)-v(a)",
                      ".endc", ".end"]
    return lines


def run(name: str, lines: list[str], outputs: list[str]) -> tuple[dict[str, str], str]:
    """Run one deck through the sizing script's runner, with this study's .spiceinit and folder."""
    command = f"cd {(WORK / name).relative_to(ROOT)} && OMP_NUM_THREADS=1 ngspice -b {name}.sp"
    try:
        return sizing.run_deck(name, lines, outputs, work=WORK, spiceinit=SPICEINIT), command
    except sizing.SizingError as error:
        raise StudyError(str(error)) from None


def read_sweep(text: str, names: list[str]) -> list[tuple[float, dict[str, float]]]:
    try:
        columns = sizing.read_columns(text, names)
    except sizing.SizingError as error:
        raise StudyError(str(error)) from None
    return [(celsius, {name: columns[name][index] for name in names})
            for index, celsius in enumerate(columns["scale"])]


def corner_points(corner: str, texts: dict[str, str], codes=CODES, supplies=SUPPLIES, vectors=VECTORS) -> dict:
    """Operating points by supply, code and temperature."""
    points: dict[float, dict[int, dict[int, dict[str, float]]]] = {}
    for vdd in supplies:
        for code in codes:
            rows = {}
            for part in PARTS:
                for celsius, values in read_sweep(texts[f"v{vdd:.2f}_c{code}_{part}.txt"], vectors):
                    rounded = round(celsius)
                    if part == "27" and rounded != 27:
                        continue
                    if abs(celsius - rounded) > 1e-6 or rounded not in TEMPERATURES + [27]:
                        raise StudyError(f"{corner} vdd {vdd} code {code}: unexpected point at {celsius} C")
                    rows[rounded] = values
            missing = [t for t in TEMPERATURES + [27] if t not in rows]
            if missing:
                raise StudyError(f"{corner} vdd {vdd} code {code}: no point at {missing} C")
            points.setdefault(vdd, {})[code] = rows
    return points


def hold_window(corner: str, points: dict, parameters: dict | None = None, models: str = "combined") -> int:
    """Every operating point inside the sizing window; a point outside it is a false state."""
    parameters = window.load() if parameters is None else parameters
    held = 0
    for vdd, codes in points.items():
        for code, rows in codes.items():
            for celsius, values in rows.items():
                verdict = window.in_window(corner, celsius, code, values["ibranch"], values["va"] - values["vb"],
                                           parameters, models)
                if not verdict.passed:
                    raise StudyError(f"{corner} vdd {vdd:g} code {code} {celsius} C: false state, branch current "
                                     f"{values['ibranch'] * 1e6:.4g} uA against {verdict.expected * 1e6:.4g} uA, "
                                     f"{verdict.reason}")
                held += 1
    return held


def nominal_code(parameters: dict | None = None) -> int:
    parameters = window.load() if parameters is None else parameters
    code = parameters.get("trim", {}).get("nominal_code")
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise StudyError(f"sizing parameter file gives no usable nominal code: {code!r}")
    return code


def table_text(points: dict) -> str:
    lines = ["vdd code temp vref"]
    for vdd, codes in sorted(points.items()):
        for code, rows in sorted(codes.items()):
            for celsius, values in sorted(rows.items()):
                if celsius not in TEMPERATURES:
                    continue
                lines.append(f"{vdd:g} {code} {celsius} {values['vref']:.9g}")
    return "\n".join(lines) + "\n"


def corner_result(corner: str, points: dict, command: str, work: Path, models: str = "combined",
                  run: str | None = None) -> dict:
    """Window check, the code chosen over both supplies, and VREF and drift at that code."""
    run = run or f"trim_{corner}"
    held = hold_window(corner, points, models=models)
    table = work / f"{run}.table"
    table.write_text(table_text(points))
    try:
        code, drifts = drift.choose_code(drift.read_table(table.read_text()))
    except drift.DriftError as error:
        raise StudyError(f"{corner}: {error}") from None
    result = {"run": run, "command": command, "models": models, "points_in_window": held, "code": code,
              "worse_drift_ppm": round(max(drifts.values()), 3), "supplies": {}}
    for vdd in SUPPLIES:
        rows = points[vdd][code]
        figures = {
            "drift_ppm": round(drifts[vdd], 3),
            "vref_27_mv": round(1e3 * rows[27]["vref"], 3),
            "vref_min_mv": round(1e3 * min(rows[t]["vref"] for t in TEMPERATURES), 3),
            "vref_max_mv": round(1e3 * max(rows[t]["vref"] for t in TEMPERATURES), 3),
            "ibranch_27_ua": round(1e6 * rows[27]["ibranch"], 4),
        }

        # Supply current, where the deck probes the supply source
        if "ivdd" in rows[27]:
            figures["idd_27_ua"] = round(-1e6 * rows[27]["ivdd"], 4)
            figures["idd_min_ua"] = round(-1e6 * max(rows[t]["ivdd"] for t in TEMPERATURES), 4)
            figures["idd_max_ua"] = round(-1e6 * min(rows[t]["ivdd"] for t in TEMPERATURES), 4)
        result["supplies"][f"{vdd:g}"] = figures
    return result


def study_corner(corner: str) -> dict:
    outputs = [f"v{vdd:.2f}_c{code}_{part}.txt" for vdd in SUPPLIES for code in CODES for part in PARTS]
    texts, command = run(f"trim_{corner}", sweep_deck(corner), outputs)
    result = corner_result(corner, corner_points(corner, texts), command, WORK)
    print(f"{corner}: code {result['code']}, " + ", ".join(
        f"{vdd} V {figures['drift_ppm']:.2f} ppm/K" for vdd, figures in result["supplies"].items()), flush=True)
    return result


def sense() -> dict:
    """Open-loop slope of B - A against the mirror gate at tt, 27 C, at the nominal code."""
    code = nominal_code()
    closed, _ = run("sense_closed", closed_deck(code), ["closed.txt"])
    gate = read_sweep(closed["closed.txt"], ["vg", "ibranch", "vref", "va", "vb"])[0][1]["vg"]
    texts, command = run("sense_open", sense_deck(code, gate), ["sense.txt"])
    rows = read_sweep(texts["sense.txt"], ["difference"])
    slope = (rows[-1][1]["difference"] - rows[0][1]["difference"]) / (rows[-1][0] - rows[0][0])
    print(f"sense: G {gate:.4f} V, d(B - A)/dG {slope:.3f} V/V at the closed-loop point", flush=True)
    if not slope < 0:
        raise StudyError(f"B - A rises with G ({slope:.3f} V/V), so Eamp would close a positive loop")
    return {"run": "sense_open", "command": command, "gate_v": round(gate, 5), "slope": round(slope, 4)}


def closed_deck(code: int, celsius: float = 27, corner: str = "tt", vdd: float = 1.8) -> list[str]:
    lines = [f"* bgr_core with an ideal amplifier at {corner}, {celsius} C, code {code}", f"* Written by {COMMAND}"]
    lines += header(corner) + circuit()
    lines += [f".temp {celsius}", ".options reltol=1e-6", nodeset(),
              ".control", "set wr_singlescale", "set wr_vecnames", f"alter vdd dc = {vdd}", *code_alters(code, vdd),
              f"dc temp {celsius} {celsius} 1", "wrdata closed.txt v(g) i(viout) v(vref) v(a) v(b)", ".endc", ".end"]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweeps every trim code of bgr_core with an ideal amplifier.")
    parser.add_argument("corners", nargs="*", help=f"corners to run (default: {' '.join(STUDY_CORNERS)})")
    parser.add_argument("--no-record", action="store_true", help="leave the recorded results alone")
    options = parser.parse_args(argv)
    corners = options.corners or list(STUDY_CORNERS)
    unknown = [corner for corner in corners if corner not in STUDY_CORNERS]
    if unknown:
        parser.error(f"unknown corners: {' '.join(unknown)}")
    started = time.monotonic()
    try:
        for path in [NETLIST, BENCH] + [BUILD / f"{cell}.spice" for cell in cells()]:
            if not path.is_file():
                raise StudyError(f"{path.relative_to(ROOT)} is missing; run make first")
        result = {"generator": COMMAND, "sense": sense(), "corners": {}}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for corner, figures in zip(corners, pool.map(study_corner, corners)):
                result["corners"][corner] = figures
    except (StudyError, sizing.SizingError, window.WindowError, core_cells.SizingFileError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2
    result["wall_s"] = round(time.monotonic() - started, 1)

    # Summary against the drift budget
    print(f"{'corner':8} {'code':>4} {'vdd':>5} {'VREF 27 C':>10} {'drift':>8}")
    worst = 0.0
    for corner, figures in result["corners"].items():
        for vdd, row in figures["supplies"].items():
            worst = max(worst, row["drift_ppm"])
            print(f"{corner:8} {figures['code']:>4} {vdd:>5} {row['vref_27_mv']:>8.2f} mV {row['drift_ppm']:>5.2f} ppm/K")
    print(f"drift budget {DRIFT_BUDGET_PPM[0]:g} to {DRIFT_BUDGET_PPM[1]:g} ppm/K, limit {drift.LIMIT_PPM:g} ppm/K, "
          f"worst {worst:.2f} ppm/K, {result['wall_s']} s", flush=True)
    if not options.no_record:
        RESULT.write_text(json.dumps(result, indent=1) + "\n")
    return 0 if drift.within_limit(worst) else 1


if __name__ == "__main__":
    sys.exit(main())
