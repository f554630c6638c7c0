"""Sign-off benches of bgr: trim search, line and supply current."""

from __future__ import annotations

import argparse
import json
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from cliprim import drift, startpoint, window
from cliprim.sizing import FAILURES, ROOT

SUPPLIES = (1.62, 1.98)
CODES = range(32)
TEMPERATURES = tuple(range(-40, 126, 5))
LINE_STEP = 0.01
LINE_POINTS = round((SUPPLIES[1] - SUPPLIES[0]) / LINE_STEP) + 1
MODELS = "combined"
CODE_FILE = ROOT / "benches" / "trim_codes.toml"
TRIM_RESULT = ROOT / "benches" / "study" / "trim_bgr.json"
TRIM_DATA = "trim.txt"
TRIM_HEADER = ["v-sweep", "v(vref)", "i(viout)", "v(xbgr.a)", "v(xbgr.b)", "i(vdd)", "vdd_v", "temp_c"]
POINT_HEADER = ["v(vref)", "i(viout)", "v(xbgr.a)", "v(xbgr.b)", "i(vdd)"]
PROBES = "v(vref) i(viout) v(xbgr.a) v(xbgr.b) i(vdd)"


class BenchError(RuntimeError):
    """A run is missing, garbled or incomplete, or the bench cannot be set up."""


def number(field: str, where: str) -> float:
    try:
        value = float(field)
    except ValueError:
        raise BenchError(f"{where}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {field!r} is not finite")
    return value


def point(values: list[float]) -> dict[str, float]:
    vref, ibranch, va, vb, supply_current = values
    return {"vref": vref, "ibranch": ibranch, "va": va, "vb": vb, "idd": -supply_current}


# Read the trim run

def read_trim(text: str | None) -> dict[tuple[float, int, int], dict[str, float]]:
    """Every point of the trim run by supply, temperature and code.

    The run appends one block a supply and temperature, each with its own header and one row a code.
    """
    if not text or not text.strip():
        raise BenchError("trim run is empty")
    points: dict[tuple[float, int, int], dict[str, float]] = {}
    blocks: set[tuple[float, int]] = set()
    rows: list[list[str]] = []
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]

    def close_block() -> None:
        if not rows:
            return
        if len(rows) != len(CODES):
            raise BenchError(f"trim block ending at line {lines_seen} holds {len(rows)} codes, expected {len(CODES)}")
        supplies = {row[6] for row in rows}
        temperatures = {row[7] for row in rows}
        if len(supplies) != 1 or len(temperatures) != 1:
            raise BenchError(f"trim block ending at line {lines_seen} mixes supplies or temperatures")
        supply, celsius = rows[0][6], rows[0][7]
        matched = [value for value in SUPPLIES if abs(value - supply) < 1e-9]
        if not matched or round(celsius) != celsius or round(celsius) not in TEMPERATURES:
            raise BenchError(f"trim block ending at line {lines_seen}: unexpected supply {supply:g} V or "
                             f"temperature {celsius:g} C")
        key = (matched[0], round(celsius))
        if key in blocks:
            raise BenchError(f"trim block at {key[0]:g} V, {key[1]} C appears twice")
        blocks.add(key)
        for code, row in zip(CODES, rows):
            if row[0] != code:
                raise BenchError(f"trim block at {key[0]:g} V, {key[1]} C has code {row[0]:g} where {code} belongs")
            points[(key[0], key[1], code)] = point(row[1:6])
        rows.clear()

    lines_seen = 0
    if lines[0][1][0] != TRIM_HEADER[0]:
        raise BenchError("trim run does not begin with a header")
    for lines_seen, fields in lines:
        if fields[0] == TRIM_HEADER[0]:
            if fields != TRIM_HEADER:
                raise BenchError(f"trim run line {lines_seen} has header {' '.join(fields)}, expected "
                                 f"{' '.join(TRIM_HEADER)}")
            close_block()
            continue
        if len(fields) != len(TRIM_HEADER):
            raise BenchError(f"trim run line {lines_seen} has {len(fields)} columns, expected {len(TRIM_HEADER)}")
        rows.append([number(field, f"trim run line {lines_seen}") for field in fields])
    close_block()

    missing = [(supply, celsius) for supply in SUPPLIES for celsius in TEMPERATURES if (supply, celsius) not in blocks]
    if missing:
        listed = ", ".join(f"{supply:g} V {celsius} C" for supply, celsius in missing[:4])
        raise BenchError(f"trim run has no block at {listed}" + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return points


# Judge the operating points

def outside_window(points: dict, corner: str, celsius_of=lambda key: key[1], code_of=lambda key: key[2],
                   parameters: dict | None = None) -> list[str]:
    """The points that leave the sizing window, each with its reason."""
    parameters = window.load() if parameters is None else parameters
    failures = []
    for key, values in points.items():
        verdict = window.in_window(corner, celsius_of(key), code_of(key), values["ibranch"], values["va"] - values["vb"],
                                   parameters, MODELS)
        if not verdict.passed:
            failures.append(f"{key}: {values['ibranch'] * 1e6:.4g} uA against {verdict.expected * 1e6:.4g} uA, "
                            f"{verdict.reason}")
    return failures


def trim_figures(points: dict, supply: float) -> dict:
    """The code whose worse supply drift is least, and the figures of the run's supply at that code."""
    table = {vdd: {code: {celsius: points[(vdd, celsius, code)]["vref"] for celsius in TEMPERATURES} for code in CODES}
             for vdd in SUPPLIES}
    try:
        code, drifts = drift.choose_code(table, CODES)
    except drift.DriftError as error:
        raise BenchError(str(error)) from None
    matched = [value for value in SUPPLIES if abs(value - supply) < 1e-9]
    if not matched:
        raise BenchError(f"run supply {supply:g} V is not one of {', '.join(f'{value:g}' for value in SUPPLIES)} V")
    return {"code": code, "drifts": drifts, "drift_ppm": drifts[matched[0]],
            "vref": {celsius: table[matched[0]][code][celsius] for celsius in TEMPERATURES}}


# Recorded code of each corner

def recorded_codes(path: Path = CODE_FILE) -> dict[str, int]:
    if not Path(path).is_file():
        raise BenchError(f"code file {path} does not exist")
    try:
        codes = tomllib.loads(Path(path).read_text())["code"]
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"code file {path} is garbled: {error!r}") from None
    if not isinstance(codes, dict) or not codes or not all(
            type(code) is int and code in CODES for code in codes.values()):
        raise BenchError(f"code file {path} is garbled: {codes!r}")
    return codes


def recorded_code(corner: str, path: Path = CODE_FILE) -> int:
    codes = recorded_codes(path)
    if corner not in codes:
        raise BenchError(f"code file {Path(path).name} has no code for corner {corner}")
    return codes[corner]


def code_text(result: Path = TRIM_RESULT) -> str:
    """The code file, from the chosen codes of the recorded trim study with the combined models."""
    try:
        corners = json.loads(Path(result).read_text())["corners"]
        codes = {corner: entry["code"] for corner, entry in corners.items()}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"trim study record {Path(result).name} is garbled: {error!r}") from None
    if not codes or not all(type(code) is int and code in CODES for code in codes.values()):
        raise BenchError(f"trim study record {Path(result).name} gives no usable codes: {codes!r}")
    lines = ["# Written by python3 -m cliprim.bgr_bench codes from benches/study/trim_bgr.json; run it again rather",
             "# than edit this file. The line and idd benches run at these codes, and the trim bench prints",
             "# its own choice less this one as code_change.", "[code]"]
    return "\n".join(lines + [f"{corner} = {code}" for corner, code in codes.items()]) + "\n"


# Decks of the line and idd benches

def harness(code: int, cell: str = "bgr", supply: str = "{vdd}") -> list[str]:
    """bgr at one trim code, a set bit on VDD, and the M5 copy into a copy of VREF."""
    lines = [f"Xbgr vref iout trim0 trim1 trim2 trim3 trim4 vdd 0 {cell}", f"Vdd vdd 0 {supply}"]
    lines += [f"Etrim{bit} trim{bit} 0 vdd 0 1" if (code >> bit) & 1 else f"Vtrim{bit} trim{bit} 0 0"
              for bit in range(5)]
    return lines + ["Ecopy icopy 0 vref 0 1", "Viout iout icopy 0"]


def bench_deck(title: str, environment: dict[str, str], code: int, start_celsius: float, start_vdd: float,
               control: list[str]) -> list[str]:
    lines = [f"* {title}", f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]
    lines += harness(code) + [".options reltol=1e-6",
                              startpoint.nodeset(environment["SIGNOFF_PROCESS"], start_celsius, start_vdd)]
    return lines + [".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]


def line_deck(environment: dict[str, str], code: int) -> list[str]:
    celsius = number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    return bench_deck(f"Line regulation of bgr at code {code}, {celsius:g} C", environment, code, celsius, SUPPLIES[0],
                      [f"dc vdd {SUPPLIES[0]} {SUPPLIES[1]} {LINE_STEP}", f"wrdata line.txt {PROBES}"])


def idd_deck(environment: dict[str, str], code: int) -> list[str]:
    supply = number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
    return bench_deck(f"Supply current of bgr at code {code}, {supply:g} V", environment, code, TEMPERATURES[0], supply,
                      [f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} 5", f"wrdata idd.txt {PROBES}"])


def run_ngspice(folder: Path, name: str, lines: list[str], output: str) -> str:
    """One deck in the run's folder, one thread; an error in the log or a missing output fails."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    for line in log.splitlines():
        lowered = line.lower()
        if any(failure in lowered for failure in FAILURES) and "warning" not in lowered:
            raise BenchError(f"{name}: ngspice reported: {line.strip()}")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}")
    path = folder / output
    if not path.is_file() or not path.read_text().strip():
        raise BenchError(f"{name}: ngspice wrote no {output}")
    return path.read_text()


def read_sweep(text: str, count: int, name: str) -> list[tuple[float, dict[str, float]]]:
    """The rows of one swept run, scale first, each row a point."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0][1:] != POINT_HEADER:
        raise BenchError(f"{name} run has header {' '.join(rows[0]) if rows else 'none'}, expected a scale and "
                         f"{' '.join(POINT_HEADER)}")
    if len(rows) - 1 != count:
        raise BenchError(f"{name} run holds {len(rows) - 1} points, expected {count}")
    points = []
    for index, row in enumerate(rows[1:], start=2):
        if len(row) != len(POINT_HEADER) + 1:
            raise BenchError(f"{name} run line {index} has {len(row)} columns, expected {len(POINT_HEADER) + 1}")
        values = [number(field, f"{name} run line {index}") for field in row]
        points.append((values[0], point(values[1:])))
    return points


def line_figure(points: list[tuple[float, dict[str, float]]]) -> float:
    """(greatest - least VREF) over the supply span, in mV/V."""
    supplies = [supply for supply, _ in points]
    if supplies != sorted(supplies) or len(set(supplies)) != len(supplies):
        raise BenchError("line run supplies do not rise")
    if abs(supplies[0] - SUPPLIES[0]) > 1e-6 or abs(supplies[-1] - SUPPLIES[1]) > 1e-6:
        raise BenchError(f"line run spans {supplies[0]:g} to {supplies[-1]:g} V, expected {SUPPLIES[0]:g} to "
                         f"{SUPPLIES[1]:g} V")
    vrefs = [values["vref"] for _, values in points]
    return (max(vrefs) - min(vrefs)) / (supplies[-1] - supplies[0]) * 1e3


# Commands

def environment_of(names: list[str]) -> dict[str, str]:
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    return {name: os.environ[name] for name in names}


def post_trim() -> list[str]:
    """Post script of the trim bench: the chosen code, its drift and VREF at every temperature."""
    environment = environment_of(["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"])
    path = Path(environment["SIGNOFF_DIR"]) / TRIM_DATA
    if not path.is_file():
        raise BenchError(f"the trim run wrote no {TRIM_DATA}")
    points = read_trim(path.read_text())
    corner = environment["SIGNOFF_CORNER"]
    failures = outside_window(points, corner)
    if failures:
        raise BenchError(f"{len(failures)} of {len(points)} points leave the sizing window at {corner}, first "
                         f"{failures[0]}")
    supply = number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
    figures = trim_figures(points, supply)
    change = figures["code"] - recorded_code(corner)
    lines = [f"trim at {corner}: all {len(points)} points inside the sizing window, code {figures['code']}, drift "
             + " and ".join(f"{drift_ppm:.3f} ppm/K at {vdd:g} V" for vdd, drift_ppm in figures["drifts"].items())]
    lines += [f"vref = {figures['vref'][celsius]:.6f}" for celsius in TEMPERATURES]
    return lines + [f"drift_ppm = {figures['drift_ppm']:.4f}", f"code = {figures['code']}", f"code_change = {change}"]


COMMAND_ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                       "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]


def command_line() -> list[str]:
    environment = environment_of(COMMAND_ENVIRONMENT)
    corner, folder = environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_DIR"])
    code = recorded_code(corner)
    points = read_sweep(run_ngspice(folder, "line", line_deck(environment, code), "line.txt"), LINE_POINTS, "line")
    celsius = number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    failures = outside_window({index: values for index, (_, values) in enumerate(points)}, corner, lambda key: celsius,
                              lambda key: code)
    if failures:
        raise BenchError(f"{len(failures)} of {len(points)} points leave the sizing window at {corner}, first "
                         f"{failures[0]}")
    figure = line_figure(points)
    return [f"line at {corner}, {celsius:g} C, code {code}: VREF {points[0][1]['vref'] * 1e3:.3f} mV at "
            f"{points[0][0]:g} V and {points[-1][1]['vref'] * 1e3:.3f} mV at {points[-1][0]:g} V",
            f"line_mv_per_v = {figure:.5f}"]


def command_idd() -> list[str]:
    environment = environment_of(COMMAND_ENVIRONMENT)
    corner, folder = environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_DIR"])
    code = recorded_code(corner)
    points = read_sweep(run_ngspice(folder, "idd", idd_deck(environment, code), "idd.txt"), len(TEMPERATURES), "idd")
    temperatures = [celsius for celsius, _ in points]
    if [round(celsius) for celsius in temperatures] != list(TEMPERATURES):
        raise BenchError(f"idd run temperatures are {temperatures}, expected {TEMPERATURES[0]} to {TEMPERATURES[-1]} C")
    failures = outside_window({index: values for index, (_, values) in enumerate(points)}, corner,
                              lambda key: TEMPERATURES[key], lambda key: code)
    if failures:
        raise BenchError(f"{len(failures)} of {len(points)} points leave the sizing window at {corner}, first "
                         f"{failures[0]}")
    return [f"idd at {corner}, {environment['SIGNOFF_VDD']} V, code {code}"] + \
        [f"idd_ua = {values['idd'] * 1e6:.4f}" for _, values in points]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cliprim.bgr_bench",
                                     description="Benches of bgr that signoff runs, and the code file they share.")
    parser.add_argument("step", choices=["trim", "line", "idd", "codes"],
                        help="trim: post script of the trim deck; line, idd: command benches; codes: write the code file")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "codes":
            CODE_FILE.write_text(code_text())
            print(f"wrote {CODE_FILE.relative_to(ROOT)}", flush=True)
            return 0
        lines = {"trim": post_trim, "line": command_line, "idd": command_idd}[arguments.step]()
    except (BenchError, window.WindowError) as error:
        print(f"BENCH ERROR {arguments.step}: {error}", flush=True)
        return 1
    for line in lines:
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
