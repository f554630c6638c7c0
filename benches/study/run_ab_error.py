"""Error between A and B over the supply."""

from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import bgr_deck as deck  # noqa: E402
from cliprim import input_error, window  # noqa: E402

WORK = deck.BUILD / "study" / "ab_error"
RESULT = ROOT / "benches" / "study" / "ab_error.json"
TABLE = WORK / "ab_error.table"
COMMAND = "python3 benches/study/run_ab_error.py"

TEMPERATURES = (-40, 27, 125)
LOW, HIGH = input_error.SUPPLY_RANGE
STEP = input_error.MAX_STEP
WORKERS = 2
VECTORS = ["ab", "vref", "g", "ibranch", "b"]
PROBES = "v(xbgr.a)-v(xbgr.b) v(vref) v(xbgr.g) i(viout) v(xbgr.b)"
AMP_VECTORS = ["offset", "out"]
AMP_PROBES = "v(inn)-v(inp) v(out)"
AMP_NODES = ("s", "da", "db", "x")
GAIN_STEP = 0.01
ERROR_STEP = 20e-6
IDEAL_BENCH = ROOT / "benches" / "study" / "trim_ideal.cir"


def run_name(corner: str, celsius: float) -> str:
    return f"line_{corner}_{'m' if celsius < 0 else ''}{abs(int(celsius))}"


def command_of(name: str) -> str:
    folder = WORK / name
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    return f"cd {shown} && OMP_NUM_THREADS=1 ngspice -b {name}.sp"


def amp_start(name: str, corner: str, celsius: float) -> dict[str, float]:
    """Nodes of the amplifier alone at the estimated A and G of the first supply."""
    guess = deck.estimate(corner, celsius, LOW)
    lines = deck.amp_deck(f"amplifier start point at {corner}, {celsius:g} C", corner, celsius, guess["a"], guess["g"],
                          ["op", f"wrdata op.txt {' '.join(f'v(xamp.{node})' for node in AMP_NODES)}"], vdd=LOW)
    lines.insert(1, f"* Written by {COMMAND}")
    texts = deck.run(name, lines, ["op.txt"], WORK)
    columns = deck.read_columns(texts["op.txt"], list(AMP_NODES))
    return {f"xbgr.xamp.{node}": columns[node][0] for node in AMP_NODES}


def start_line(corner: str, celsius: float, amplifier: dict[str, float]) -> str:
    """The shared .nodeset with the amplifier's nodes taken from its own operating point.

    The shared estimate puts S about 0.19 V low at ss_cold, 125 C, and from there the first point
    at 1.62 V settled with A at -1480 V and 14 pA of branch current.
    """
    points = {}
    for field in deck.nodeset(corner, celsius, LOW).split()[1:]:
        node, value = field.split("=")
        points[node[2:-1]] = float(value)
    points.update(amplifier)
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in points.items())


def sweep_deck(corner: str, celsius: float, code: int, start: str) -> list[str]:
    """bgr with every set trim bit tied to VDD, so that the code holds during the supply sweep."""
    harness = [line for line in deck.HARNESS if not line.lower().startswith("vtrim")]
    harness += [f"Vtrim{bit} trim{bit} {'vdd' if (code >> bit) & 1 else '0'} 0" for bit in range(5)]
    lines = [f"* bgr over the supply at {corner}, {celsius:g} C, code {code}", f"* Written by {COMMAND}"]
    lines += deck.header(corner) + deck.includes("bgr") + harness
    lines += [f".temp {celsius}", ".options reltol=1e-6", start,
              ".control", "set wr_singlescale", "set wr_vecnames", f"alter vdd dc = {LOW}",
              f"dc vdd {LOW} {HIGH} {STEP}", f"wrdata sweep.txt {PROBES}", ".endc", ".end"]
    return lines


def sweep(corner: str, celsius: float, code: int) -> dict:
    name = run_name(corner, celsius)
    start = start_line(corner, celsius, amp_start(f"{name}_start", corner, celsius))
    texts = deck.run(name, sweep_deck(corner, celsius, code, start), ["sweep.txt"], WORK)
    columns = deck.read_columns(texts["sweep.txt"], VECTORS)
    for vdd, current, difference in zip(columns["scale"], columns["ibranch"], columns["ab"]):
        try:
            deck.hold_window(corner, celsius, code, current, difference)
        except deck.DeckError as error:
            raise deck.DeckError(f"{name} at {vdd:.3f} V: {error}") from None
    return {"name": name, "start": f"{name}_start", "corner": corner, "celsius": celsius, "columns": columns}


# Amplifier alone at the two ends of a sweep

def amp_point(name: str, corner: str, celsius: float, vdd: float, vcm: float, target: float) -> dict[str, float]:
    lines = deck.amp_deck(f"amp alone at {corner}, {celsius:g} C, {vdd:g} V", corner, celsius, vcm, target,
                          ["op", f"wrdata op.txt {AMP_PROBES}"], vdd=vdd)
    lines.insert(1, f"* Written by {COMMAND}")
    texts = deck.run(name, lines, ["op.txt"], WORK)
    columns = deck.read_columns(texts["op.txt"], AMP_VECTORS)
    return {vector: columns[vector][0] for vector in AMP_VECTORS}


def compare(result: dict) -> dict:
    """Offset of the amplifier alone at the bias of each end, split into its own and the core's part.

    The tracking point holds the output at G of the low end plus the supply step, so the rest of the
    change comes from the core asking G to move by other than the supply.
    """
    name, corner, celsius, columns = result["name"], result["corner"], result["celsius"], result["columns"]
    low = {"vdd": columns["scale"][0], "vcm": columns["b"][0], "g": columns["g"][0]}
    high = {"vdd": columns["scale"][-1], "vcm": columns["b"][-1], "g": columns["g"][-1]}
    rise = high["vdd"] - low["vdd"]
    points = {
        "low": (low["vdd"], low["vcm"], low["g"]),
        "high": (high["vdd"], high["vcm"], high["g"]),
        "tracking": (high["vdd"], high["vcm"], low["g"] + rise),
        "gain": (high["vdd"], high["vcm"], high["g"] + GAIN_STEP),
    }
    offsets = {key: amp_point(f"{name}_amp_{key}", corner, celsius, *point) for key, point in points.items()}
    runs = {key: {"run": f"{name}_amp_{key}", "command": command_of(f"{name}_amp_{key}")} for key in points}

    # Gain from the output step, then the core's part from G's departure from the supply
    slope = (offsets["gain"]["offset"] - offsets["high"]["offset"]) / (offsets["gain"]["out"] - offsets["high"]["out"])
    change = offsets["high"]["offset"] - offsets["low"]["offset"]
    own = offsets["tracking"]["offset"] - offsets["low"]["offset"]
    core = offsets["high"]["offset"] - offsets["tracking"]["offset"]
    estimate = slope * (high["g"] - low["g"] - rise)
    closed = columns["ab"][-1] - columns["ab"][0]
    return {"runs": runs,
            "offset_low_uv": round(offsets["low"]["offset"] * 1e6, 4),
            "offset_high_uv": round(offsets["high"]["offset"] * 1e6, 4),
            "offset_change_uv": round(change * 1e6, 4),
            "closed_loop_change_uv": round(closed * 1e6, 4),
            "difference_uv": round((change - closed) * 1e6, 4),
            "amplifier_part_uv": round(own * 1e6, 4),
            "core_part_uv": round(core * 1e6, 4),
            "gain_db": round(20 * math.log10(abs(1 / slope)), 2),
            "core_part_from_gain_uv": round(estimate * 1e6, 4)}


# Core alone over the supply, closed by the ideal amplifier of the trim study

def core_deck(corner: str, celsius: float, code: int, offset: float = 0.0) -> list[str]:
    """The trim study's bench with the trim bits on VDD, and B held above A by offset."""
    bench = []
    for line in IDEAL_BENCH.read_text().splitlines():
        if line.lower().startswith("vtrim"):
            bit = int(line.split()[0][5:])
            line = f"Vtrim{bit} trim{bit} {'vdd' if (code >> bit) & 1 else '0'} 0"
        elif line.lower().startswith("eamp") and offset:
            line = line.replace("{V(b,a)}", f"{{V(b,a) - {offset:.6g}}}")
        bench.append(line)
    if offset and not any(f"{offset:.6g}" in line for line in bench):
        raise deck.DeckError(f"{IDEAL_BENCH.name} has no Eamp line to offset")
    guess = deck.estimate(corner, celsius, LOW)
    start = deck.nodeset(corner, celsius, LOW, prefix="").split()
    taps = [field for field in start[1:] if field.startswith("v(xcore.")]
    points = [f"v({node})={guess[node]:.4f}" for node in ("a", "b", "g", "vref")]
    lines = [f"* bgr_core with an ideal amplifier over the supply at {corner}, {celsius:g} C, code {code}",
             f"* Written by {COMMAND}"]
    lines += deck.header(corner) + deck.includes("bgr") + bench
    lines += [f".temp {celsius}", ".options reltol=1e-6", ".nodeset " + " ".join(points + taps),
              ".control", "set wr_singlescale", "set wr_vecnames", f"alter vdd dc = {LOW}",
              f"dc vdd {LOW} {HIGH} {STEP}", "wrdata core.txt v(vref) i(viout) v(b)-v(a)", ".endc", ".end"]
    return lines


def core_sweep(name: str, corner: str, celsius: float, code: int, offset: float) -> dict[str, list[float]]:
    texts = deck.run(name, core_deck(corner, celsius, code, offset), ["core.txt"], WORK)
    columns = deck.read_columns(texts["core.txt"], ["vref", "ibranch", "difference"])
    for vdd, current, difference in zip(columns["scale"], columns["ibranch"], columns["difference"]):
        try:
            deck.hold_window(corner, celsius, code, current, -difference)
        except deck.DeckError as error:
            raise deck.DeckError(f"{name} at {vdd:.3f} V: {error}") from None
    return columns


def core_line(result: dict, code: int) -> dict:
    """VREF line of the core with B held to A, and the error gain from a fixed step of B - A.

    That line plus the error gain times the slope of B - A in bgr should give the VREF line of bgr.
    """
    name, corner, celsius, columns = result["name"], result["corner"], result["celsius"], result["columns"]
    held = core_sweep(f"{name}_core", corner, celsius, code, 0.0)
    stepped = core_sweep(f"{name}_core_step", corner, celsius, code, ERROR_STEP)
    gains = [(vref - base) / (after - before) for vref, base, after, before
             in zip(stepped["vref"], held["vref"], stepped["difference"], held["difference"])]
    gain = sum(gains) / len(gains)

    # Take out the ideal amplifier's own B - A, which moves by G / 1e6 over the sweep
    core = (input_error.line(held["scale"], held["vref"]).slope
            - gain * input_error.line(held["scale"], held["difference"]).slope)
    error = -input_error.line(columns["scale"], columns["ab"]).slope
    bgr_line = input_error.line(columns["scale"], columns["vref"]).slope
    return {"runs": {key: {"run": f"{name}_{key}", "command": command_of(f"{name}_{key}")} for key in ("core", "core_step")},
            "core_vref_line_mv_per_v": round(core * 1e3, 4),
            "core_difference_span_uv": round((max(held["difference"]) - min(held["difference"])) * 1e6, 4),
            "error_gain": round(gain, 3), "error_gain_spread": round(max(gains) - min(gains), 3),
            "vref_line_sum_mv_per_v": round((core + gain * error) * 1e3, 4),
            "vref_line_bgr_mv_per_v": round(bgr_line * 1e3, 4)}


def error_gain() -> float:
    """R3 (1/R1 + 1/R2 + 1/R4) at the nominal code, in units."""
    parameters = window.load()
    units = parameters["units"]
    r2 = units["r2_nominal"]
    return units["r3"] * (1 / units["r1"] + 1 / r2 + 1 / units["r4"])


def table_text(results: list[dict]) -> str:
    lines = [f"# Written by {COMMAND}", "run vdd ab vref"]
    for result in results:
        columns = result["columns"]
        for vdd, error, vref in zip(columns["scale"], columns["ab"], columns["vref"]):
            lines.append(f"{result['name']} {vdd:.6f} {error:.6e} {vref:.9f}")
    return "\n".join(lines) + "\n"


def figures(result: dict, sweep_of: input_error.Sweep, gain: float) -> dict:
    columns = result["columns"]
    reference = input_error.line(sweep_of.supplies, sweep_of.references)
    gate = input_error.line(columns["scale"], columns["g"])
    error = input_error.line(sweep_of.supplies, sweep_of.errors)
    span = input_error.span(sweep_of)
    currents = columns["ibranch"]
    return {"run": result["name"], "command": command_of(result["name"]),
            "start_run": result["start"], "start_command": command_of(result["start"]),
            "corner": result["corner"], "celsius": result["celsius"], "points_in_window": len(currents),
            "span_uv": round(span * 1e6, 4), "passed": input_error.within_limit(span),
            "ab_low_uv": round(sweep_of.errors[0] * 1e6, 4), "ab_high_uv": round(sweep_of.errors[-1] * 1e6, 4),
            "vref_low_mv": round(sweep_of.references[0] * 1e3, 4),
            "vref_line_mv_per_v": round(reference.slope * 1e3, 4),
            "vref_deviation_uv": round(reference.deviation * 1e6, 3),
            "vref_line_formula_gain_mv_per_v": round(-gain * error.slope * 1e3, 4),
            "dg_dvdd": round(gate.slope, 6), "g_low_v": round(columns["g"][0], 5),
            "ibranch_low_ua": round(currents[0] * 1e6, 5), "ibranch_high_ua": round(currents[-1] * 1e6, 5),
            "steps": {"vdd_v": [round(vdd, 4) for vdd in columns["scale"]],
                      "ab_uv": [round(value * 1e6, 4) for value in columns["ab"]],
                      "vref_mv": [round(value * 1e3, 5) for value in columns["vref"]],
                      "g_v": [round(value, 6) for value in columns["g"]],
                      "ibranch_ua": [round(value * 1e6, 6) for value in currents]}}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweeps the supply of bgr at every corner.")
    parser.add_argument("--no-compare", action="store_true", help="skip the amplifier-alone runs")
    parser.add_argument("--no-record", action="store_true", help="leave the recorded result alone")
    options = parser.parse_args(argv)
    started = time.monotonic()
    cases = [(corner, celsius) for corner in deck.CORNERS for celsius in TEMPERATURES]
    try:
        code = deck.nominal_code()
        gain = error_gain()
        print(f"{len(cases)} sweeps at code {code}, {WORKERS} ngspice runs at a time", flush=True)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda case: sweep(*case, code), cases))

        # Judge the table through the product code
        WORK.mkdir(parents=True, exist_ok=True)
        TABLE.write_text(table_text(results))
        sweeps = input_error.read_sweeps(TABLE.read_text())
        worst, greatest = input_error.worst(sweeps)
        runs = {result["name"]: figures(result, sweeps[result["name"]], gain) for result in results}

        comparisons = {}
        if not options.no_compare:
            print("amplifier alone at both ends of every sweep", flush=True)
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                for result, comparison in zip(results, pool.map(compare, results)):
                    comparisons[result["name"]] = comparison
            print("core with an ideal amplifier over the supply, with and without a step of B - A", flush=True)
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                for result, figures_of_line in zip(results, pool.map(lambda result: core_line(result, code), results)):
                    comparisons[result["name"]]["vref_line"] = figures_of_line
    except (deck.DeckError, input_error.InputError, window.WindowError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2

    # Summary against 40 uV
    print(f"{'run':18} {'span':>9} {'A - B at 1.62':>14} {'at 1.98':>10} {'VREF line':>11} {'dG/dVDD':>9} "
          f"{'amp alone':>10} {'core and gain':>14}")
    for name, row in runs.items():
        alone = comparisons.get(name, {}).get("offset_change_uv")
        summed = comparisons.get(name, {}).get("vref_line", {}).get("vref_line_sum_mv_per_v")
        print(f"{name:18} {row['span_uv']:>6.2f} uV {row['ab_low_uv']:>11.2f} uV {row['ab_high_uv']:>7.2f} uV "
              f"{row['vref_line_mv_per_v']:>6.3f} mV/V {row['dg_dvdd']:>9.5f} "
              + (f"{alone:>7.2f} uV {summed:>9.3f} mV/V" if alone is not None else "not run"))
    passed = input_error.within_limit(greatest)
    wall = round(time.monotonic() - started, 1)
    print(f"worst {worst} {greatest * 1e6:.2f} uV against {input_error.LIMIT_V * 1e6:g} uV, "
          f"{'PASS' if passed else 'FAIL'}, {wall} s", flush=True)

    result = {"generator": COMMAND, "code": code, "supply_v": [LOW, HIGH], "step_v": STEP,
              "limit_uv": input_error.LIMIT_V * 1e6, "error_gain_formula": round(gain, 3),
              "table": str(TABLE.relative_to(ROOT)), "check": f"python3 -m cliprim.input_error {TABLE.relative_to(ROOT)}",
              "worst": {"run": worst, "span_uv": round(greatest * 1e6, 4), "passed": passed},
              "runs": runs, "comparison": comparisons, "wall_s": wall}
    if not options.no_record:
        RESULT.write_text(json.dumps(result, indent=1) + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
