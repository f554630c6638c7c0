"""Hold and leakage of the VREF filter of bgr."""

from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
if str(STUDY) not in sys.path:
    sys.path.insert(0, str(STUDY))

import bgr_deck as deck  # noqa: E402

from cliprim import startup, startup_bench, window  # noqa: E402

ROOT = deck.ROOT
WORK = ROOT / "build" / "study" / "hold"
RESULT = STUDY / "hold.json"
COMMAND = "python3 benches/study/run_hold.py"
WORKERS = 3
CODE = 15

# Transient cases: every study corner at both ends of the range, both ramps of the start-up bench
TEMPERATURES = (-40, 125)
RAMPS = startup_bench.RAMPS
AFTER_RAMP = 3e-3
STEP_FLOOR = 2e-6
RAMP_STEPS = 200
TRANSIENT_OPTIONS = startup_bench.TRANSIENT_OPTIONS
FINAL_SPAN = 50e-6
AFTER_OPEN = 50e-6
# The switch is taken as fully on until EN falls through this share of VDD. At VDD/2 the nfet
# is already off, because its source sits at VC, about 0.55 V.
CLOSED_SHARE = 0.9
VECTORS = ["v(vdd)", "v(vref)", "i(viout)", "v(xbgr.start_n)", "v(xbgr.xstart.h)", "v(xbgr.en)", "v(xbgr.vc)",
           "v(xbgr.g)", "v(xbgr.a)", "v(xbgr.b)"]

# Leakage cases: every study corner at 125 C, and tt at 27 C for reference
LEAK_CASES = [(corner, 125) for corner in deck.CORNERS] + [("tt", 27)]
FORCED_A = 10e-9
# ngspice puts its gmin of 1e-12 S across every junction, which at 0.55 V is a leakage of its own of
# about 0.55 pA into VREF. Each point is run again with gmin at LOW_GMIN to tell it from the kit's.
LOW_GMIN = 1e-15
OP_VECTORS = ["ibranch", "a", "b", "vref", "vc", "en", "hold", "start"]
OP_PROBES = "i(viout) v(xbgr.a) v(xbgr.b) v(vref) v(xbgr.vc) v(xbgr.en) v(xbgr.xstart.h) v(xbgr.start_n)"
RF_CELL = "res_string_RF_W0p35"
# BSIM4 instance of the filter switch, whose source is on VREF
SWITCH = "m.xbgr.xfilt.xsw.xm0.msky130_fd_pr__nfet_01v8"


class HoldError(RuntimeError):
    """A waveform is too short, garbled or lacks the edge that a figure needs."""


# Edges and values of one waveform

def crossings(times: list[float], values: list[float], level: float, rising: bool) -> list[float]:
    """Times at which the signal passes level in the given direction, on the line between samples."""
    if len(times) != len(values) or len(times) < 2:
        raise HoldError(f"{len(times)} times against {len(values)} values, at least 2 of each needed")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def last_crossing(times: list[float], values: list[float], level: float, rising: bool) -> float | None:
    found = crossings(times, values, level, rising)
    return found[-1] if found else None


def value_at(times: list[float], values: list[float], instant: float) -> float:
    if not times[0] <= instant <= times[-1]:
        raise HoldError(f"{instant * 1e6:.4g} us lies outside the run, {times[0] * 1e6:.4g} to "
                        f"{times[-1] * 1e6:.4g} us")
    return startup.interpolated(times, values, instant)


def asserted_share(supply: list[float], start_n: list[float], vdd: float) -> float:
    shares = [low / high for high, low in zip(supply, start_n) if high >= vdd / 2]
    if not shares:
        raise HoldError(f"the supply never reaches {vdd / 2:g} V")
    return min(shares)


def settle_us(times: list[float], values: list[float], target: float, start: float) -> float:
    try:
        return startup.settle_time(times, values, target, start) * 1e6
    except startup.StartupError as error:
        raise HoldError(str(error)) from None


# Figures of one start-up

def hold_figures(run: startup.Transient, vdd: float, ramp: float, final_span: float = FINAL_SPAN) -> dict:
    """Release, EN fall, settle times and the VREF step of one run, in us and V.

    Times are from 0 s. Settle times run from the end of the ramp, or from the first sample if that
    comes later, because ngspice writes no sample at 0 s after uic. start_n_low is the lowest START_N
    as a share of the supply once the supply has passed VDD/2. Above 0.5 the start-up never asserted,
    and the release is START_N rising with the supply.
    """
    times = run.times
    if times[-1] - times[0] <= final_span:
        raise HoldError(f"the run spans {(times[-1] - times[0]) * 1e6:.4g} us, no more than the final span")
    start_n, enable, vref, iout = run["v(xbgr.start_n)"], run["v(xbgr.en)"], run["v(vref)"], run["i(viout)"]
    ramp_end = max(ramp, times[0])
    try:
        final_vref = startup.final_value(times, vref, final_span)
        final_iout = startup.final_value(times, iout, final_span)
    except startup.StartupError as error:
        raise HoldError(str(error)) from None
    figures = {"ramp_end_us": ramp_end * 1e6, "vref_final": final_vref, "iout_final_ua": final_iout * 1e6,
               "vref_us": settle_us(times, vref, final_vref, ramp_end),
               "iout_us": settle_us(times, iout, final_iout, ramp_end),
               "start_n_low": asserted_share(run["v(vdd)"], start_n, vdd),
               "release_us": None, "en_fall_us": None, "hold_us": None, "vref_closed_us": None,
               "vref_before": None, "vref_after": None, "step_uv": None, "final_step_uv": None, "margin_a_us": None,
               "margin_b_us": None}
    half = vdd / 2

    # Find the release and the opening of the switch
    release = last_crossing(times, start_n, half, rising=True)
    if release is None or start_n[-1] < half:
        return figures
    figures["release_us"] = release * 1e6
    fall = last_crossing(times, enable, half, rising=False)
    if fall is None or enable[-1] > half:
        return figures
    figures["en_fall_us"] = fall * 1e6
    figures["hold_us"] = (fall - release) * 1e6

    # Measure the VREF step across the opening
    closed = last_crossing(times, enable, CLOSED_SHARE * vdd, rising=False)
    if closed is not None and closed <= fall and fall + AFTER_OPEN <= times[-1]:
        figures["vref_before"] = value_at(times, vref, closed)
        figures["vref_after"] = value_at(times, vref, fall + AFTER_OPEN)
        figures["step_uv"] = (figures["vref_after"] - figures["vref_before"]) * 1e6
        figures["final_step_uv"] = (final_vref - figures["vref_before"]) * 1e6

    # Settle of VREF while the switch is still closed, if it got into the band before EN fell
    kept = [index for index, instant in enumerate(times) if instant <= fall]
    settled = None
    if fall > ramp_end and len(kept) >= 2:
        try:
            settled = startup.settle_time([times[index] for index in kept], [vref[index] for index in kept],
                                          final_vref, ramp_end) * 1e6
        except startup.StartupError:
            settled = None
    figures["vref_closed_us"] = settled
    spent = (fall - ramp_end) * 1e6
    figures["margin_a_us"] = spent - (settled if settled is not None else figures["vref_us"])
    figures["margin_b_us"] = spent - figures["vref_us"]
    return figures


def misses_of(figures: dict, ramp: float) -> list[str]:
    """Bounds that one run misses, each with its figures."""
    if figures["release_us"] is None:
        return ["START_N does not end above VDD/2, so the start-up never releases"]
    if figures["en_fall_us"] is None:
        return [f"EN is still high at the end of the run, release at {figures['release_us']:.1f} us"]
    misses = []
    if figures["margin_a_us"] < 0:
        settled = figures["vref_closed_us"]
        how = (f"VREF settled {settled:.1f} us after the ramp" if settled is not None
               else f"VREF was outside 1% when EN fell, settling {figures['vref_us']:.1f} us after the ramp")
        misses.append(f"bound (a): EN fell {figures['en_fall_us'] - figures['ramp_end_us']:.1f} us after the ramp "
                      f"but {how}, margin {figures['margin_a_us']:.1f} us")
    if ramp >= 1e-4 and figures["margin_b_us"] < 0:
        misses.append(f"bound (b): EN fell at {figures['en_fall_us']:.1f} us, before the end of the ramp plus the "
                      f"VREF settle ({figures['ramp_end_us']:.1f} + {figures['vref_us']:.1f} us), margin "
                      f"{figures['margin_b_us']:.1f} us")
    return misses


def least(rows: list[dict], key: str) -> dict | None:
    """The row with the least figure under key, rows without it passed over."""
    held = [row for row in rows if row.get(key) is not None]
    return min(held, key=lambda row: row[key]) if held else None


# Decks

def print_step(ramp: float) -> float:
    return max(STEP_FLOOR, ramp / RAMP_STEPS)


def name_of(kind: str, corner: str, celsius: float, ramp: float | None = None) -> str:
    name = f"{kind}_{corner}_{'m' if celsius < 0 else ''}{abs(celsius):g}"
    if ramp is not None:
        name += f"_{ramp * 1e6:g}us" if ramp < 1e-3 else f"_{ramp * 1e3:g}ms"
    return name


def command_of(name: str) -> str:
    return f"cd {(WORK / name).relative_to(ROOT)} && OMP_NUM_THREADS=1 ngspice -b {name}.sp"


def transient_deck(corner: str, celsius: float, ramp: float) -> list[str]:
    """The start-up from zero, without a .nodeset, because with uic ngspice starts from its values."""
    vdd = deck.corner_of(corner).vdd
    lines = [f"* bgr start-up and filter hold at {corner}, {celsius:g} C, code {CODE}, supply ramp {ramp:g} s",
             f"* Written by {COMMAND}"] + deck.header(corner) + deck.includes("bgr")
    lines += startup_bench.harness(CODE, "bgr", startup_bench.ramp_supply(vdd, ramp))
    lines += [f".temp {celsius}", f".options {TRANSIENT_OPTIONS}",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran {print_step(ramp):g} {ramp + AFTER_RAMP:g} uic", f"wrdata tran.txt {' '.join(VECTORS)}",
              ".endc", ".end"]
    return lines


def leak_deck(corner: str, celsius: float, gmin: float | None = None) -> list[str]:
    """Operating point with the start-up released and the switch open, as the estimate's nodeset puts it."""
    control = [f"dc temp {celsius} {celsius} 1", f"wrdata op.txt {OP_PROBES}"]
    title = f"bgr at {corner}, {celsius:g} C, code {CODE}, start-up released, filter switch open"
    if gmin is not None:
        title += f", gmin {gmin:g} S"
        junctions = f"@{SWITCH}[ibs] @{SWITCH}[ibd]"
        control = [f"save all {junctions}", *control, f"wrdata junction.txt {junctions}"]
    lines = deck.bgr_deck(title, corner, celsius, control, code=CODE,
                          extra=[f".options gmin={gmin:g}"] if gmin is not None else None)
    return lines[:1] + [f"* Written by {COMMAND}"] + lines[1:]


def resistor_deck(corner: str, celsius: float, end: float) -> list[str]:
    """The R_F string alone with FORCED_A into RA1 and RA2 held at the VREF of the bgr run."""
    return [f"* R_F string at {corner}, {celsius:g} C, {FORCED_A * 1e9:g} nA forced, RA2 at {end:.4f} V",
            f"* Written by {COMMAND}", *deck.header(corner), f".include {deck.BUILD / f'{RF_CELL}.spice'}",
            f"Xrf ra1 ra2 0 {RF_CELL}", f"Iforce 0 ra1 {FORCED_A:g}", f"Vend ra2 0 {end:.6f}",
            f".temp {celsius}", ".options reltol=1e-6", ".control", "set wr_singlescale", "set wr_vecnames",
            f"dc temp {celsius} {celsius} 1", "wrdata rf.txt v(ra1) v(ra2)", ".endc", ".end"]


# Cases

def hold_case(corner: str, celsius: float, ramp: float) -> dict:
    name = name_of("hold", corner, celsius, ramp)
    vdd = deck.corner_of(corner).vdd
    row = {"run": name, "command": command_of(name), "corner": corner, "celsius": celsius, "vdd": vdd,
           "ramp_s": ramp, "stop_s": ramp + AFTER_RAMP, "print_step_s": print_step(ramp)}
    try:
        texts = deck.run(name, transient_deck(corner, celsius, ramp), ["tran.txt"], WORK)
        run = startup.read_transient(texts["tran.txt"], VECTORS)
        figures = hold_figures(run, vdd, ramp)
        ending = {vector: startup.final_value(run.times, run[vector], FINAL_SPAN)
                  for vector in ("v(xbgr.a)", "v(xbgr.b)")}
    except (deck.DeckError, startup.StartupError, HoldError) as error:
        print(f"{name}: ERROR {error}", flush=True)
        return {**row, "error": str(error), "misses": [f"run failed: {error}"]}
    misses = misses_of(figures, ramp)

    # Judge where the run ends against the sizing window
    verdict = window.in_window(corner, celsius, CODE, figures["iout_final_ua"] * 1e-6,
                               ending["v(xbgr.a)"] - ending["v(xbgr.b)"])
    if not verdict.passed:
        misses.append(f"the run ends outside the sizing window, {figures['iout_final_ua']:.4g} uA against "
                      f"{verdict.expected * 1e6:.4g} uA, {verdict.reason}")
    row.update({key: rounded(key, value) for key, value in figures.items()})
    row.update({"window_ratio": round(verdict.ratio, 4), "misses": misses})
    print(f"{name}: START_N down to {figures['start_n_low']:.3f} of the supply, release "
          f"{text(figures['release_us'])} us, EN falls {text(figures['en_fall_us'])} us, hold "
          f"{text(figures['hold_us'])} us, VREF settles {figures['vref_us']:.1f} us, IOUT {figures['iout_us']:.1f} us, "
          f"step {text(figures['step_uv'])} uV, margin (a) {text(figures['margin_a_us'])} us"
          + (f", MISS {'; '.join(misses)}" if misses else ""), flush=True)
    return row


def open_point(corner: str, celsius: float, name: str, gmin: float | None) -> tuple[dict[str, float], list[str]]:
    """One operating point and what it misses: the switch held open, the branch current in the window."""
    vdd = deck.corner_of(corner).vdd
    outputs = ["op.txt"] + (["junction.txt"] if gmin is not None else [])
    texts = deck.run(name, leak_deck(corner, celsius, gmin), outputs, WORK)
    columns = deck.read_columns(texts["op.txt"], OP_VECTORS)
    point = {vector: columns[vector][0] for vector in OP_VECTORS}
    if gmin is not None:
        point["junction"] = deck.read_columns(texts["junction.txt"], ["ibs", "ibd"])["ibs"][0]
    misses = []
    if not (point["en"] < 0.1 * vdd and point["hold"] > 0.9 * vdd and point["start"] > 0.9 * vdd):
        misses.append(f"{name}: the switch is not held open, EN {point['en']:.4f} V, H {point['hold']:.4f} V, "
                      f"START_N {point['start']:.4f} V")
    verdict = window.in_window(corner, celsius, CODE, point["ibranch"], point["a"] - point["b"])
    if not verdict.passed:
        misses.append(f"{name}: outside the sizing window, {point['ibranch'] * 1e6:.4g} uA against "
                      f"{verdict.expected * 1e6:.4g} uA, {verdict.reason}")
    point["window_ratio"] = verdict.ratio
    return point, misses


def leak_case(corner: str, celsius: float) -> dict:
    name = name_of("leak", corner, celsius)
    low = f"{name}_gmin{-round(math.log10(LOW_GMIN))}"
    resistor = name_of("rf", corner, celsius)
    row = {"run": name, "command": command_of(name), "low_gmin_run": low, "low_gmin_command": command_of(low),
           "resistor_run": resistor, "resistor_command": command_of(resistor), "corner": corner, "celsius": celsius,
           "vdd": deck.corner_of(corner).vdd, "low_gmin_s": LOW_GMIN}
    try:
        point, misses = open_point(corner, celsius, name, None)
        quiet, more = open_point(corner, celsius, low, LOW_GMIN)
        texts = deck.run(resistor, resistor_deck(corner, celsius, point["vref"]), ["rf.txt"], WORK)
        ends = deck.read_columns(texts["rf.txt"], ["ra1", "ra2"])
        resistance = (ends["ra1"][0] - ends["ra2"][0]) / FORCED_A
        if not resistance > 0:
            raise deck.DeckError(f"{resistor}: R_F reads {resistance:g} ohm")
    except deck.DeckError as error:
        print(f"{name}: ERROR {error}", flush=True)
        return {**row, "error": str(error), "misses": [f"run failed: {error}"]}

    # Leakage from the drop across R_F at both values of gmin
    drops = {label: values["vc"] - values["vref"] for label, values in (("default", point), ("low", quiet))}
    row.update({"vref": round(point["vref"], 7), "vc": round(point["vc"], 7), "rf_mohm": round(resistance / 1e6, 4),
                "vref_minus_vc_uv": round(-drops["default"] * 1e6, 4),
                "leak_pa": round(drops["default"] / resistance * 1e12, 4),
                "low_gmin_vref_minus_vc_uv": round(-drops["low"] * 1e6, 4),
                "low_gmin_leak_pa": round(drops["low"] / resistance * 1e12, 4),
                "low_gmin_switch_junction_pa": round(-quiet["junction"] * 1e12, 4),
                "ibranch_ua": round(point["ibranch"] * 1e6, 4), "window_ratio": round(point["window_ratio"], 4),
                "en": round(point["en"], 6), "hold": round(point["hold"], 5), "start": round(point["start"], 5),
                "misses": misses + more})
    print(f"{name}: VREF - VC {-drops['default'] * 1e6:.3f} uV ({-drops['low'] * 1e6:.3f} uV in {low}), R_F "
          f"{resistance / 1e6:.3f} Mohm ({resistor}), leakage {drops['default'] / resistance * 1e12:.3f} pA "
          f"({drops['low'] / resistance * 1e12:.4f} pA, the switch junction {-quiet['junction'] * 1e12:.4f} pA), "
          f"branch {point['ibranch'] * 1e6:.4f} uA"
          + (f", MISS {'; '.join(misses + more)}" if misses + more else ""), flush=True)
    return row


def rounded(key: str, value: float | None) -> float | None:
    if value is None:
        return None
    return round(value, 7) if key in ("vref_final", "vref_before", "vref_after") else \
        round(value, 4) if key == "start_n_low" else round(value, 3)


def text(value: float | None, digits: int = 1) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


# Summary

def hold_table(rows: list[dict]) -> list[str]:
    lines = [f"{'run':<24} {'START_N':>7} {'release':>8} {'EN fall':>8} {'hold':>8} {'VREF':>7} {'IOUT':>7} "
             f"{'step':>7} {'(a)':>8} {'(b)':>8}", f"{'':<24} {'share':>7} {'us':>8} {'us':>8} {'us':>8} {'us':>7} "
             f"{'us':>7} {'uV':>7} {'us':>8} {'us':>8}"]
    for row in rows:
        if "error" in row:
            lines.append(f"{row['run']:<24} run failed")
            continue
        margin_b = text(row["margin_b_us"]) if row["ramp_s"] >= 1e-4 else ""
        lines.append(f"{row['run']:<24} {row['start_n_low']:>7.3f} {text(row['release_us']):>8} "
                     f"{text(row['en_fall_us']):>8} "
                     f"{text(row['hold_us']):>8} {row['vref_us']:>7.1f} {row['iout_us']:>7.1f} "
                     f"{text(row['step_uv']):>7} {text(row['margin_a_us']):>8} {margin_b:>8}")
    return lines


def leak_table(rows: list[dict]) -> list[str]:
    lines = [f"{'run':<18} {'VREF - VC':>10} {'leakage':>8} {'at low gmin':>22} {'R_F':>8} {'branch':>8}",
             f"{'':<18} {'uV':>10} {'pA':>8} {'uV':>11} {'pA':>10} {'Mohm':>8} {'uA':>8}"]
    for row in rows:
        if "error" in row:
            lines.append(f"{row['run']:<18} run failed")
            continue
        lines.append(f"{row['run']:<18} {row['vref_minus_vc_uv']:>10.3f} {row['leak_pa']:>8.3f} "
                     f"{row['low_gmin_vref_minus_vc_uv']:>11.3f} {row['low_gmin_leak_pa']:>10.4f} "
                     f"{row['rf_mohm']:>8.3f} {row['ibranch_ua']:>8.4f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Hold of the filter switch and leakage into VREF.")
    parser.add_argument("--cases", nargs="*", help="transient cases as CORNER:CELSIUS:RAMP_S (default: all)")
    parser.add_argument("--no-leakage", dest="leakage", action="store_false", help="leave out the operating points")
    parser.add_argument("--no-record", action="store_true", help="leave the recorded results alone")
    options = parser.parse_args(argv)
    try:
        cases = [(corner, float(celsius), float(ramp)) for corner, celsius, ramp in
                 (case.split(":") for case in options.cases)] if options.cases is not None else \
            [(corner, celsius, ramp) for corner in deck.CORNERS for celsius in TEMPERATURES for ramp in RAMPS]
    except ValueError:
        parser.error("a case is CORNER:CELSIUS:RAMP_S")
    started = time.monotonic()
    print(f"{len(cases)} transients and {len(LEAK_CASES) if options.leakage else 0} operating points on "
          f"{WORKERS} workers", flush=True)

    # Run the cases, the slow transients first
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            hold_jobs = [pool.submit(hold_case, *case) for case in cases]
            leak_jobs = [pool.submit(leak_case, *case) for case in LEAK_CASES] if options.leakage else []
            holds = [job.result() for job in hold_jobs]
            leaks = [job.result() for job in leak_jobs]
    except (deck.DeckError, window.WindowError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2

    # Gather the misses and the least margins
    misses = [{"run": row["run"], "miss": miss} for row in holds + leaks for miss in row["misses"]]
    notes = [{"run": row["run"], "note": f"START_N never fell below {row['start_n_low']:.3f} of the supply once the "
              "supply had passed VDD/2, so the start-up never asserted and the release is START_N rising with "
              "the supply"} for row in holds if "error" not in row and row["start_n_low"] > 0.5]
    least_a, least_b = least(holds, "margin_a_us"), least([row for row in holds if row["ramp_s"] >= 1e-4],
                                                            "margin_b_us")
    result = {"generator": COMMAND, "code": CODE,
              "settings": {"after_ramp_s": AFTER_RAMP, "print_step": f"max(ramp/{RAMP_STEPS}, {STEP_FLOOR:g} s)",
                           "options": TRANSIENT_OPTIONS, "final_span_s": FINAL_SPAN, "after_open_s": AFTER_OPEN,
                           "closed_share": CLOSED_SHARE, "forced_a": FORCED_A,
                           "low_gmin_s": LOW_GMIN},
              "hold": holds, "leakage": leaks,
              "least_margin_a": least_a and {"run": least_a["run"], "margin_us": least_a["margin_a_us"]},
              "least_margin_b": least_b and {"run": least_b["run"], "margin_us": least_b["margin_b_us"]},
              "misses": misses, "notes": notes, "wall_s": round(time.monotonic() - started, 1)}

    # Print the summary
    print("\n".join(["", *hold_table(holds), "", *(leak_table(leaks) if leaks else [])]), flush=True)
    for label, row, key in (("(a)", least_a, "margin_a_us"), ("(b)", least_b, "margin_b_us")):
        if row:
            print(f"least margin {label}: {row[key]:.1f} us in {row['run']}", flush=True)
    for note in notes:
        print(f"NOTE {note['run']}: {note['note']}", flush=True)
    for miss in misses:
        print(f"MISS {miss['run']}: {miss['miss']}", flush=True)
    print(f"{len(misses)} misses, {result['wall_s']} s", flush=True)
    if not options.no_record:
        RESULT.write_text(json.dumps(result, indent=1) + "\n")
    if any("error" in row for row in holds + leaks):
        return 2
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
