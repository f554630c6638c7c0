"""DC census of bgr opened at G."""

from __future__ import annotations

import argparse
import hashlib
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
if str(STUDY) not in sys.path:
    sys.path.insert(0, str(STUDY))

import bgr_deck as deck  # noqa: E402

from cliprim import bgr_bench, census, sizing, startpoint, startup, startup_bench, symbols, window  # noqa: E402

ROOT = deck.ROOT
WORK = ROOT / "build" / "study" / "census"
RESULT = STUDY / "census.json"
COMMAND = "python3 benches/study/run_census.py"
WORKERS = 4

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
TEMPERATURES = (-40, 27, 125)
OFFSETS = (0, 1, -1)
OFFSET_LABELS = {0: "", 1: "_plus", -1: "_minus"}
SEEDS = range(1, 11)
STEP_V = 0.002
DATA = "census.txt"
START = f"v({startpoint.NODES['start']})"
VECTORS = ["v(gs)", "v(go)", "i(viout)", "v(vref)", "v(xbgr.a)", "v(xbgr.b)", START]
SERIES = {"ibranch": "i(viout)", "vref": "v(vref)", "a": "v(xbgr.a)", "b": "v(xbgr.b)"}
RAILS = ["v(go)", "v(vref)", "v(xbgr.a)", "v(xbgr.b)", START]
RAIL_MARGIN_V = 0.1
STARTUP_NODES = ("start", "start_bar", "hold", "enable")
OP_VECTORS = ["i(viout)", "v(vref)", "v(xbgr.g)", "v(xbgr.a)", "v(xbgr.b)"]

# Every port on G in the closed loop, by the side of the break it lands on. A port on G that is
# in neither set stops the assembly, so that a device added to G later is not left on one side.
GATE_SIDE = {("bgr_core", "XM", "G"), ("amp", "XT", "G"), ("startup", "XSN", "G"), ("startup", "XHC", "G")}
DRAIN_SIDE = {("amp", "XLA", "D1"), ("amp", "XPU", "D1"), ("amp", "XCM", "CT"), ("startup", "XGS", "D")}
BLOCK_NET = {"bgr_core": "G", "amp": "OUT", "startup": "G"}

# Outputs of the start-up at release, which hold their nets when the start-up is left out
RELEASED = {"START_N": "VDD", "EN": "VSS"}


class CensusStudyError(RuntimeError):
    """The assembly, a run or its reading failed."""


# Assemble bgr with the loop opened at G

def open_ports(block: str) -> list[str]:
    """Ports of amp_open or startup_open: the block's own, with its G port as GO and GS added."""
    return [("GO" if port == BLOCK_NET[block] else port) for port in cell_ports(block)] + ["GS"]


def cell_ports(cell: str) -> list[str]:
    """Ports of a cell in subcircuit order: a block's from its schematic table, a cell's from its view."""
    if cell in symbols.SCHEMATICS:
        return [port for port, _ in symbols.SCHEMATICS[cell][0]]
    if cell.endswith("_open") and cell[:-5] in BLOCK_NET:
        return open_ports(cell[:-5])
    path = deck.BUILD / f"{cell}.spice"
    if not path.is_file():
        raise CensusStudyError(f"missing {path.relative_to(ROOT)}; run make first")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CensusStudyError(f"{path.relative_to(ROOT)} holds no .subckt {cell}")


def instance_line(instance: str, cell: str, nets: dict[str, str]) -> str:
    ports = cell_ports(cell)
    if sorted(ports) != sorted(nets):
        raise CensusStudyError(f"{instance}: {cell} has ports {' '.join(ports)}, the instance connects "
                               f"{' '.join(sorted(nets))}")
    return f"{instance} {' '.join(nets[port] for port in ports)} {cell}"


def opened(block: str, instances: list[tuple[str, str, dict[str, str]]]) -> list[tuple[str, str, dict[str, str]]]:
    """The block's instances with each port on its G net moved to GS or GO."""
    net = BLOCK_NET[block]
    moved, seen = [], set()
    for instance, cell, nets in instances:
        nets = dict(nets)
        for port, name in nets.items():
            if name != net:
                continue
            key = (block, instance, port)
            if key in GATE_SIDE:
                nets[port] = "GS"
            elif key in DRAIN_SIDE:
                nets[port] = "GO"
            else:
                raise CensusStudyError(f"{block} {instance} port {port} is on {net} but on neither side of the break")
            seen.add(key)
        moved.append((instance, cell, nets))
    expected = {key for key in GATE_SIDE | DRAIN_SIDE if key[0] == block}
    if seen != expected:
        missing = ", ".join(f"{instance}.{port}" for _, instance, port in sorted(expected - seen))
        raise CensusStudyError(f"{block}: {missing} no longer on {net}")
    return moved


def subcircuit(name: str, ports: list[str], instances) -> list[str]:
    return [f".subckt {name} {' '.join(ports)}",
            *[instance_line(instance, cell, nets) for instance, cell, nets in instances], ".ends"]


def assembled(offset_v: float, with_startup: bool) -> list[str]:
    """bgr_open: bgr with G split into GS and GO, and the offset source in series with INN."""
    lines = [f"* bgr opened at G, {'with' if with_startup else 'without'} its start-up",
             *subcircuit("amp_open", open_ports("amp"), opened("amp", symbols.amp_instances())),
             *subcircuit("startup_open", open_ports("startup"), opened("startup", symbols.startup_instances()))]

    # Check that the core's G goes to the mirror only
    opened("bgr_core", symbols.core_instances())

    # Check that bgr ties exactly the core, amplifier and start-up ports to G
    on_g = {(instance, port) for instance, _, nets in symbols.bgr_instances() for port, net in nets.items() if net == "G"}
    if on_g != {("XCORE", "G"), ("XAMP", "OUT"), ("XSTART", "G")}:
        raise CensusStudyError(f"bgr ties {', '.join(f'{i}.{p}' for i, p in sorted(on_g))} to G")

    # Check that every start-up output has a released level
    outputs = {port for port, kind in symbols.STARTUP_PORTS if kind == "opin"}
    if outputs != set(RELEASED):
        raise CensusStudyError(f"start-up outputs {', '.join(sorted(outputs))}, released levels for "
                               f"{', '.join(sorted(RELEASED))}")

    ports = [port for port, _ in symbols.BGR_PORTS] + ["GS", "GO"]
    lines.append(f".subckt bgr_open {' '.join(ports)}")
    startup_nets = next(nets for _, cell, nets in symbols.bgr_instances() if cell == "startup")
    released = {startup_nets[port]: level for port, level in RELEASED.items()}
    for instance, cell, nets in symbols.bgr_instances():
        if cell == "startup" and not with_startup:
            lines.append(instance_line(instance, "startup_open", tied_off()))
            continue
        if cell == "bgr_core":
            nets = dict(nets, G="GS")
        elif cell in BLOCK_NET:
            nets = {("GO" if port == BLOCK_NET[cell] else port): net for port, net in nets.items()}
            nets.update(GO="GO", GS="GS", **({"INN": "AO"} if cell == "amp" else {}))
            cell = f"{cell}_open"
        if not with_startup:
            # Hold each start-up output at its released level, because its net would float
            nets = {port: released.get(net, net) for port, net in nets.items()}
        lines.append(instance_line(instance, cell, nets))
    return lines + [f"Vos AO A {offset_v:.6g}", ".ends"]


def tied_off() -> dict[str, str]:
    """Nets of a start-up that is left out: its sense gates on VDD, its outputs on nets of their own,
    and its drains into A, B and G on VSS.

    The instance stays in the deck because a tt_mm seed draws another sample when it is removed.
    With XSTART removed, seed 4 gave an A - B 0.27 mV lower at the same GS, while this copy matched
    the run with the start-up to 28 nV.
    """
    nets = {}
    for port in open_ports("startup"):
        kind = dict(symbols.STARTUP_PORTS).get(port)
        if port in ("VDD", "VSS"):
            nets[port] = port
        elif port == "GS":
            nets[port] = "VDD"
        elif kind == "opin":
            nets[port] = f"{port}_OFF"
        else:
            nets[port] = "VSS"
    return nets


def harness(cell: str, vdd: float, code: int, opened_at_g: bool = True) -> list[str]:
    """The bgr testbench with each set trim bit tied to VDD and, when opened, GS driven."""
    lines = []
    for line in deck.HARNESS:
        name = line.split()[0]
        if name == "Xbgr":
            line = f"Xbgr vref iout trim0 trim1 trim2 trim3 trim4 vdd 0 {'gs go ' if opened_at_g else ''}{cell}"
        elif name == "Vdd":
            line = f"Vdd vdd 0 {vdd:g}"
        elif name.startswith("Vtrim") and (code >> int(name[5:])) & 1:
            line = f"{name} {name[1:].lower()} vdd 0"
        lines.append(line)
    return lines + (["Vgs gs 0 0"] if opened_at_g else [])


# Decks and names

def name_of(corner: str, celsius: float, sign: int = 0, seed: int | None = None, with_startup: bool = True) -> str:
    stem = f"census_mm{seed:02d}" if seed is not None else \
        f"census_{corner}_{'m' if celsius < 0 else ''}{abs(celsius):g}{OFFSET_LABELS[sign]}"
    return stem + ("" if with_startup else "_bare")


def command_of(name: str) -> str:
    return f"cd {(WORK / name).relative_to(ROOT)} && OMP_NUM_THREADS=1 ngspice -b {name}.sp"


def models(corner: str, seed: int | None) -> list[str]:
    if seed is None:
        return deck.header(corner)
    return [f".lib {sizing.library_path()} tt_mm", f".options seed={seed}"]


def census_deck(corner: str, celsius: float, code: int, offset_v: float, seed: int | None,
                with_startup: bool) -> list[str]:
    vdd = deck.corner_of(corner).vdd
    title = (f"bgr opened at G, {corner}{'' if seed is None else f' with mismatch seed {seed}'}, {celsius:g} C, "
             f"code {code}, offset {offset_v * 1e3:+.4f} mV, {'with' if with_startup else 'without'} start-up")
    lines = [f"* {title}", f"* Written by {COMMAND}"] + models(corner, seed) + deck.includes("bgr")
    lines += assembled(offset_v, with_startup) + harness("bgr_open", vdd, code)
    vectors = VECTORS if with_startup else VECTORS[:-1]
    return lines + [f".temp {celsius:g}", ".options reltol=1e-6", start_nodeset(corner, celsius, with_startup),
                    ".control", "set wr_singlescale", "set wr_vecnames", f"dc vgs 0 {vdd:g} {STEP_V:g}",
                    f"wrdata {DATA} {' '.join(vectors)}", ".endc", ".end"]


def start_nodeset(corner: str, celsius: float, with_startup: bool) -> str:
    """The intended point as a .nodeset, which ngspice uses for the first point of the sweep only.

    Without it the first point at sf_cold, 27 C, GS = 0 settled with the inner nodes of R1 at
    2e15 V of either sign and B at 2.95 V, above the 1.98 V supply, and the sweep stayed there.
    """
    guess = deck.estimate(corner, celsius)
    kept = [name for name in guess if name != "g" and (with_startup or name not in STARTUP_NODES)]
    points = {startpoint.NODES[name]: guess[name] for name in kept}
    points.update(startpoint.tap_points(guess["a"]))
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in points.items())


def op_deck(corner: str, celsius: float, code: int, near: dict) -> list[str]:
    """The closed loop, started from a .nodeset at a census solution."""
    vdd = deck.corner_of(corner).vdd
    guess = startpoint.estimate(deck.corner_of(corner).process, celsius, vdd)
    guess.update(g=near["gs_v"], a=near["a_v"], b=near["b_v"], vref=near["vref_v"], vc=near["vref_v"])
    points = {startpoint.NODES[name]: value for name, value in guess.items()}
    points.update(startpoint.tap_points(near["a_v"]))
    lines = [f"* bgr closed loop at {corner}, {celsius:g} C, code {code}, started at a census solution",
             f"* Written by {COMMAND}"] + models(corner, None) + deck.includes("bgr")
    lines += harness("bgr", vdd, code, opened_at_g=False)
    lines += [f".temp {celsius:g}", ".options reltol=1e-6",
              ".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in points.items()),
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "op",
              f"wrdata op.txt {' '.join(OP_VECTORS)}", ".endc", ".end"]
    return lines


# Read a run

def threshold_of(swept: list[float], start: list[float], current: list[float], vdd: float) -> dict[str, float]:
    """GS and branch current where START_N crosses VDD/2, which it must do exactly once."""
    swept = census.series("swept", swept)
    start = census.series("START_N", start, len(swept))
    current = census.series("branch current", current, len(swept))
    level = vdd / 2
    found = []
    for index, value in enumerate(start):
        here = value - level
        if here == 0:
            found.append((index, 0.0))
        elif index + 1 < len(start):
            after = start[index + 1] - level
            if after != 0 and (here < 0) != (after < 0):
                found.append((index, here / (here - after)))
    if not found:
        raise CensusStudyError(f"START_N stays {'above' if start[0] > level else 'below'} VDD/2 ({level:g} V) "
                               f"from {swept[0]:g} to {swept[-1]:g} V")
    if len(found) > 1:
        places = ", ".join(f"{swept[index]:g}" for index, _ in found)
        raise CensusStudyError(f"START_N crosses VDD/2 {len(found)} times, near GS = {places} V")
    index, share = found[0]
    upper = min(index + 1, len(swept) - 1)
    return {"gs": swept[index] + share * (swept[upper] - swept[index]),
            "ibranch": current[index] + share * (current[upper] - current[index])}


def read_run(name: str, text: str, with_startup: bool, vdd: float) -> tuple[list[dict], dict[str, list[float]]]:
    """Solutions of one sweep, which must stay between the rails at every point."""
    names = VECTORS if with_startup else VECTORS[:-1]
    try:
        columns = census.read_sweep(text, names)
        for vector in [vector for vector in RAILS if vector in names]:
            for gate, value in zip(columns["v(gs)"], columns[vector]):
                if not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V:
                    raise CensusStudyError(f"{name}: {vector} is {value:.4g} V at GS = {gate:g} V, outside the "
                                           f"rails of 0 and {vdd:g} V")
        found = census.solutions(columns["v(gs)"], columns["v(go)"],
                                 **{key: columns[vector] for key, vector in SERIES.items()})
    except census.CensusError as error:
        raise CensusStudyError(f"{name}: {error}") from None
    return found, columns


def row_of(entry: dict) -> dict:
    row = {"gs_v": round(entry["swept"], 6), "slope": entry["slope"], "ibranch_ua": round(entry["ibranch"] * 1e6, 5),
           "vref_v": round(entry["vref"], 6), "a_v": round(entry["a"], 6), "b_v": round(entry["b"], 6)}
    if "role" in entry:
        row["role"] = entry["role"]
    return row


# One case: the census with and without the start-up

def census_case(corner: str, celsius: float, sign: int, seed: int | None, sigma_v: float) -> dict:
    code = bgr_bench.recorded_code(corner)
    vdd = deck.corner_of(corner).vdd
    offset_v = sign * startup_bench.OFFSET_SIGMAS * sigma_v
    sizing = window.expected_current(corner, celsius, code)
    intended, tolerance = sizing, census.TOLERANCE
    name, bare_name = (name_of(corner, celsius, sign, seed, with_startup) for with_startup in (True, False))
    record = {"name": name, "command": command_of(name), "corner": corner, "celsius": celsius, "vdd": vdd,
              "code": code, "offset_mv": round(offset_v * 1e3, 5), "offset_sigmas": sign * startup_bench.OFFSET_SIGMAS,
              "seed": seed, "sizing_ua": round(sizing * 1e6, 5), "intended_ua": round(intended * 1e6, 5),
              "tolerance": round(tolerance, 6), "solutions": [],
              "verdict": "fail", "reasons": [], "bare": {"name": bare_name, "command": command_of(bare_name),
                                                         "solutions": [], "false_states": []}}

    # Run both sweeps, keeping a failed one as the case's reason
    runs = {}
    for with_startup, run_name in ((True, name), (False, bare_name)):
        try:
            texts = deck.run(run_name, census_deck(corner, celsius, code, offset_v, seed, with_startup), [DATA], WORK)
            runs[with_startup] = read_run(run_name, texts[DATA], with_startup, vdd)
        except (deck.DeckError, CensusStudyError) as error:
            record["reasons"].append(str(error))
    if True in runs:
        record["solutions"] = [row_of(entry) for entry in runs[True][0]]
    if False in runs:
        record["bare"]["solutions"] = [row_of(entry) for entry in runs[False][0]]
    if len(runs) < 2:
        print(f"{name}: fail, {'; '.join(record['reasons'])}", flush=True)
        return record

    # Judge both runs against the threshold of the run with the start-up. The offset itself moves the
    # intended current by 6 to 7%, so an offset case is judged about its own intended solution, the one
    # solution that the offset window holds, and the threshold must stay below 90% of its current.
    (found, columns), (bare_found, _) = runs[True], runs[False]
    try:
        if sign:
            held = [row for row in found if window.in_offset_window(corner, celsius, code, row["ibranch"],
                                                                    row["a"] - row["b"]).passed]
            if len(held) != 1:
                raise CensusStudyError(f"{len(held)} solutions lie in the offset window, expected one")
            intended = held[0]["ibranch"]
            record["intended_ua"] = round(intended * 1e6, 5)
        threshold = threshold_of(columns["v(gs)"], columns[START], columns["i(viout)"], vdd)
        record["threshold"] = {"gs_v": round(threshold["gs"], 6), "ibranch_ua": round(threshold["ibranch"] * 1e6, 5)}
        judged = census.judge(found, intended, threshold["ibranch"], tolerance)
        bare = census.judge(bare_found, intended, threshold["ibranch"], tolerance)
    except (CensusStudyError, census.CensusError) as error:
        record["reasons"].append(f"{name}: {error}")
        print(f"{name}: fail, {error}", flush=True)
        return record
    record.update(solutions=[row_of(row) for row in judged.rows], verdict=judged.verdict, reasons=judged.reasons)
    # Name the roles without the start-up by the threshold alone, as none of them is a verdict
    for row in bare.rows:
        if row["role"] in ("miss", "candidate"):
            row["role"] = "not below threshold"
    false_states = [row for row in bare.rows if row["role"] != "intended"]
    record["bare"].update(solutions=[row_of(row) for row in bare.rows],
                          false_states=[row_of(row) for row in false_states],
                          below_threshold=all(row["role"] == "below threshold" for row in false_states))

    # Check the intended solution against the sizing window too
    if judged.intended is not None:
        check = window.in_offset_window if sign else window.in_window
        held = check(corner, celsius, code, judged.intended["ibranch"], judged.intended["a"] - judged.intended["b"])
        record["window"] = {"passed": held.passed, "reason": held.reason}

    highest = max((row["ibranch"] for row in false_states), default=None)
    print(f"{name}: {len(found)} solutions with the start-up, {len(bare_found)} without, threshold "
          f"{threshold['ibranch'] * 1e6:.4f} uA at GS {threshold['gs']:.4f} V, intended {intended * 1e6:.4f} uA, "
          f"highest false state {'none' if highest is None else f'{highest * 1e6:.4f} uA'}, {judged.verdict}"
          + "".join(f"; {reason}" for reason in judged.reasons), flush=True)
    return record


def op_case(reference: dict) -> dict:
    """A plain .op of the closed loop from the intended census solution of the reference case."""
    corner, celsius, code = reference["corner"], reference["celsius"], reference["code"]
    entry = next((row for row in reference["solutions"] if row.get("role") == "intended"), None)
    if entry is None:
        raise CensusStudyError(f"{reference['name']} has no intended solution to start the .op from")
    name = f"census_op_{corner}_{'m' if celsius < 0 else ''}{abs(celsius):g}"
    texts = deck.run(name, op_deck(corner, celsius, code, entry), ["op.txt"], WORK)
    try:
        point = startup.read_point(texts["op.txt"], OP_VECTORS)
    except startup.StartupError as error:
        raise CensusStudyError(f"{name}: {error}") from None
    difference = point["i(viout)"] * 1e6 - entry["ibranch_ua"]
    print(f"{name}: .op {point['i(viout)'] * 1e6:.5f} uA, VREF {point['v(vref)']:.6f} V, G {point['v(xbgr.g)']:.6f} V; "
          f"census {entry['ibranch_ua']:.5f} uA, VREF {entry['vref_v']:.6f} V, GS {entry['gs_v']:.6f} V; "
          f"difference {difference * 1e3:+.3f} nA", flush=True)
    return {"name": name, "command": command_of(name), "census_run": reference["name"],
            "census": {key: entry[key] for key in ("gs_v", "ibranch_ua", "vref_v", "a_v", "b_v")},
            "op": {"g_v": round(point["v(xbgr.g)"], 6), "ibranch_ua": round(point["i(viout)"] * 1e6, 5),
                   "vref_v": round(point["v(vref)"], 6), "a_v": round(point["v(xbgr.a)"], 6),
                   "b_v": round(point["v(xbgr.b)"], 6)},
            "difference": {"ibranch_na": round(difference * 1e3, 3),
                           "vref_uv": round((point["v(vref)"] - entry["vref_v"]) * 1e6, 2),
                           "g_mv": round((point["v(xbgr.g)"] - entry["gs_v"]) * 1e3, 4)}}


# Summary and doc section

def highest_false_state(cases: list[dict]) -> tuple[dict, str] | None:
    """The greatest false-state current over the cases, with the run that shows it."""
    rows = [(row, case["bare"]["name"]) for case in cases for row in case["bare"].get("false_states", [])]
    return max(rows, key=lambda item: item[0]["ibranch_ua"], default=None)


def lowest(cases: list[dict], pick) -> tuple[float, str] | None:
    values = [(pick(case), case["name"]) for case in cases if pick(case) is not None]
    return min(values, key=lambda item: item[0], default=None)


def intended_of(case: dict) -> float | None:
    return next((row["ibranch_ua"] for row in case["solutions"] if row.get("role") == "intended"), None)


def threshold_ua(case: dict) -> float | None:
    return case.get("threshold", {}).get("ibranch_ua")


def table(header: list[str], rows: list[list[str]], widths: str) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def figure(value: float | None, run: str | None, digits: int = 3) -> str:
    return "none" if value is None else f"{value:.{digits}f} (``{run}``)"


def doc_text(record: dict) -> str:
    sigmas = startup_bench.OFFSET_SIGMAS
    lines = ["DC census of the start-up", "=========================", "",
             "Besides its intended point, bgr can rest at a low branch current, where the amplifier, whose tail "
             "is biased from G, no longer pulls G down. The start-up senses the branch current with a quarter "
             "copy of M1. While that current is below the start-up's threshold, START_N is low, the injectors "
             "feed A and B, and G is pulled down. The census lists every DC solution of bgr with and without the "
             "start-up, so that you can check that each false state lies below the threshold and that only the "
             "intended point is left once the start-up is in place.",
             "", "How the census is made", "----------------------", "",
             "The loop is opened at G. A swept source drives GS, which takes every gate that G drives (the core "
             "mirror, the amplifier tail, and the start-up's XSN and XHC). The net GO takes every drain that "
             "drives G (the amplifier's XLA and XPU, its Miller capacitor XCM, and the start-up's XGS). A DC "
             "solution of the closed loop is a point where V(GO) equals V(GS). Its slope is the sign of "
             "V(GO) - V(GS) against V(GS), and a solution of slope +1 is unstable at DC.",
             "",
             f"GS is swept upward from 0 V to the corner's supply in {STEP_V * 1e3:g} mV steps, at trim code "
             f"{record['code']}, and a .nodeset at the intended point sets the first point of the sweep. Each "
             "case is run twice. In the second run the start-up is left out, so that run gives the false states. "
             "START_N is then tied to VDD and EN to VSS, their levels after release. The start-up instance stays "
             "in the deck on nets of its own, because a tt_mm seed draws another mismatch sample when it is "
             "removed.",
             "",
             "The threshold of a case is the branch current at the GS where START_N crosses VDD/2, in the run with "
             "the start-up. A case passes when exactly one solution of that run carries the intended current and "
             "every other solution lies below the threshold. The intended current is the sizing value, within "
             f"{census.TOLERANCE:.0%}. The offset cases place {sigmas} sigma of amplifier offset "
             f"({sigmas * record['offset_sigma_mv']:.3f} mV) of either sign in series with its inverting input. "
             "The offset moves the intended current by 6 to 7%, so an offset case takes as its intended "
             f"current that of the one solution that the offset window holds (at least {window.OFFSET_FLOOR:.0%} "
             f"of the sizing value), and is judged within {census.TOLERANCE:.0%} of it. In every case the "
             f"threshold must lie below {1 - census.TOLERANCE:.0%} of the intended current, or the case fails.",
             "",
             f"You can repeat the census with ``{COMMAND}``, and each run named below with its own command in "
             "the study record.", "", "Corners", "-------", "",
             "Each row gathers the three offset cases of one corner and temperature. The false state is the "
             "highest false-state current of the runs without the start-up, and the threshold and the intended "
             "current are the lowest of the runs with it. The solution counts are given for offsets of 0, "
             f"+{sigmas} and -{sigmas} sigma, and they include the intended solution. A run without the "
             "start-up carries the name of its case with ``_bare`` added.", ""]
    corner_cases = [case for case in record["cases"] if case["seed"] is None]
    showing = [case for case in corner_cases if case["bare"].get("false_states")]
    signs = sorted({f"{case['offset_sigmas']:+g} sigma" if case["offset_sigmas"] else "no offset" for case in showing})
    lines[-1:-1] = ["", f"Without the start-up, {len(showing)} of the {len(corner_cases)} corner cases show false states"
                    + (f", all of them with {signs[0]}." if len(signs) == 1 else
                       f", with {', '.join(signs)}." if signs else ".")]
    rows = []
    for corner in CORNERS:
        for celsius in TEMPERATURES:
            group = [case for case in corner_cases if case["corner"] == corner and case["celsius"] == celsius]
            if not group:
                continue
            group.sort(key=lambda case: OFFSETS.index(round(case["offset_sigmas"] / startup_bench.OFFSET_SIGMAS)))
            false = highest_false_state(group)
            threshold = lowest(group, threshold_ua)
            intended = lowest(group, intended_of)
            rows.append([corner, f"{celsius:g}",
                         figure(false[0]["ibranch_ua"], false[1]) if false else "none",
                         figure(*threshold) if threshold else "none", figure(*intended) if intended else "none",
                         " / ".join(str(len(case["solutions"])) for case in group),
                         " / ".join(str(len(case["bare"]["solutions"])) for case in group)])
    lines += table(["Corner", "Temperature (C)", "False state (uA)", "Threshold (uA)", "Lowest intended (uA)",
                    "Solutions with start-up", "Solutions without"], rows, "8 8 24 24 24 8 8")
    seeds = [case for case in record["cases"] if case["seed"] is not None]
    if seeds:
        lines += ["", "Mismatch", "--------", "",
                  f"The mismatch cases run the tt_mm models with seeds {seeds[0]['seed']} to {seeds[-1]['seed']} at "
                  "tt, 27 C, without offset source.", ""]
        rows = []
        for case in seeds:
            false = highest_false_state([case])
            figures = [intended_of(case), threshold_ua(case), false[0]["ibranch_ua"] if false else None]
            rows.append([str(case["seed"]), f"``{case['name']}``",
                         *["none" if value is None else f"{value:.3f}" for value in figures],
                         f"{len(case['solutions'])} / {len(case['bare']['solutions'])}", case["verdict"]])
        lines += table(["Seed", "Run", "Intended (uA)", "Threshold (uA)", "False state (uA)",
                        "Solutions with / without start-up", "Verdict"], rows, "6 22 12 12 12 12 8")
    op = record.get("op")
    if op:
        lines += ["", "Census against the closed loop", "------------------------------", "",
                  f"A plain operating point of the closed loop (run ``{op['name']}``) was started from a .nodeset "
                  f"at the G, A, B and VREF of the intended solution of ``{op['census_run']}``.", ""]
        lines += table(["Figure", "Census", ".op", "Difference"], [
            ["Branch current (uA)", f"{op['census']['ibranch_ua']:.5f}", f"{op['op']['ibranch_ua']:.5f}",
             f"{op['difference']['ibranch_na']:+.3f} nA"],
            ["VREF (V)", f"{op['census']['vref_v']:.6f}", f"{op['op']['vref_v']:.6f}",
             f"{op['difference']['vref_uv']:+.2f} uV"],
            ["G (V)", f"{op['census']['gs_v']:.6f}", f"{op['op']['g_v']:.6f}", f"{op['difference']['g_mv']:+.4f} mV"]],
            "30 20 20 20")
    misses = [case for case in record["cases"] if case["verdict"] != "pass"]
    lines += ["", "Listed misses", "-------------", ""]
    if not misses:
        return "\n".join(lines + ["No case fails the census."]) + "\n"
    lines += ["The following cases fail the census and stay in the study record with their figures. A miss of "
              "slope -1 is a point that the loop can rest at with the start-up in place.", ""]
    rows, others = [], []
    for case in misses:
        failed = [row for row in case["solutions"] if row.get("role") in ("miss", "candidate")]
        rows += [[f"``{case['name']}``", f"{row['gs_v']:.4f}", f"{row['ibranch_ua']:.3f}", f"{row['slope']:+d}",
                  f"{threshold_ua(case):.3f}"] for row in failed]
        if not failed:
            others.append(f"* ``{case['name']}``: {'; '.join(case['reasons'])}.")
    if rows:
        lines += table(["Run", "GS (V)", "Branch current (uA)", "Slope", "Threshold (uA)"], rows, "30 14 18 10 16")
    return "\n".join(lines + ([""] if rows and others else []) + others) + "\n"


def summary(record: dict) -> list[str]:
    lines = [f"{'case':<28} {'with':>4} {'bare':>4} {'thresh_ua':>9} {'intended_ua':>11} {'false_ua':>9}  verdict"]
    for case in record["cases"]:
        false = highest_false_state([case])
        figures = [threshold_ua(case), intended_of(case), false[0]["ibranch_ua"] if false else None]
        threshold, intended, highest = ["-" if value is None else f"{value:.4f}" for value in figures]
        lines.append(f"{case['name']:<28} {len(case['solutions']):>4} {len(case['bare']['solutions']):>4} "
                     f"{threshold:>9} {intended:>11} {highest:>9}  {case['verdict']}")
    misses = [case["name"] for case in record["cases"] if case["verdict"] != "pass"]
    return lines + [f"{len(record['cases']) - len(misses)} of {len(record['cases'])} cases pass; misses: "
                    f"{', '.join(misses) or 'none'}"]


# Cases

def every_case() -> list[tuple[str, float, int, int | None]]:
    cases = [(corner, celsius, sign, None) for corner in CORNERS for celsius in TEMPERATURES for sign in OFFSETS]
    return cases + [("tt", 27, 0, seed) for seed in SEEDS]


def parse_case(text: str) -> tuple[str, float, int, int | None]:
    """CORNER:CELSIUS[:SIGN] with SIGN one of 0, +, -, or mm:SEED."""
    fields = text.split(":")
    if fields[0] == "mm" and len(fields) == 2:
        return "tt", 27, 0, int(fields[1])
    if len(fields) not in (2, 3) or fields[0] not in CORNERS:
        raise ValueError(text)
    sign = {"0": 0, "+": 1, "-": -1}[fields[2]] if len(fields) == 3 else 0
    return fields[0], float(fields[1]), sign, None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="DC census of bgr opened at G, with and without "
                                                              "its start-up.")
    parser.add_argument("--cases", nargs="*", help="cases as CORNER:CELSIUS[:0|+|-] or mm:SEED (default: every case)")
    parser.add_argument("--no-record", action="store_true", help="leave the recorded results alone")
    parser.add_argument("--doc", type=Path, help="write the doc section from the recorded results and run nothing")
    options = parser.parse_args(argv)
    if options.doc:
        try:
            record = json.loads(RESULT.read_text())
        except (OSError, json.JSONDecodeError) as error:
            print(f"STUDY ERROR no usable record {RESULT.name}: {error}", flush=True)
            return 2
        options.doc.write_text(doc_text(record))
        print(f"wrote {options.doc}", flush=True)
        return 0
    try:
        cases = [parse_case(text) for text in options.cases] if options.cases else every_case()
    except (ValueError, KeyError):
        parser.error("a case is CORNER:CELSIUS[:0|+|-] or mm:SEED")

    started = time.monotonic()
    try:
        sigma_v = startup_bench.offset_sigma()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda case: census_case(*case, sigma_v), cases))
        reference = next((case for case in results if case["name"] == name_of("tt", 27)), None)
        compared = op_case(reference) if reference else None
    except (deck.DeckError, CensusStudyError, census.CensusError, window.WindowError, bgr_bench.BenchError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2
    record = {"generator": COMMAND, "netlist_sha256": hashlib.sha256(deck.NETLISTS["bgr"].read_bytes()).hexdigest(),
              "code": results[0]["code"] if results else None,
              "offset_sigma_mv": round(sigma_v * 1e3, 5), "step_v": STEP_V, "start_node": startpoint.NODES["start"],
              "workers": WORKERS,
              "cases": results, "op": compared, "wall_s": round(time.monotonic() - started, 1)}
    for line in summary(record):
        print(line, flush=True)
    print(f"wall time {record['wall_s']} s", flush=True)
    if not options.no_record:
        RESULT.write_text(json.dumps(record, indent=1) + "\n")
    return 0 if all(case["verdict"] == "pass" for case in results) else 1


if __name__ == "__main__":
    sys.exit(main())
