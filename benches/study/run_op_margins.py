"""Saturation margins of bgr."""

from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

STUDY = Path(__file__).resolve().parent
if str(STUDY) not in sys.path:
    sys.path.insert(0, str(STUDY))

import bgr_deck as deck  # noqa: E402
from bgr_deck import ROOT, DeckError  # noqa: E402

from cliprim import margins, sizing, symbols, window  # noqa: E402

WORK = ROOT / "build" / "study" / "op_margins"
RESULT = STUDY / "op_margins.json"
TABLE = WORK / "margins.table"
COMMAND = "python3 benches/study/run_op_margins.py"
CHECK = f"python3 -m cliprim.margins {TABLE.relative_to(ROOT)}"

CORNERS = ("ss_cold", "ff_hot", "sf_cold", "fs_hot")
TEMPERATURES = (-40, 27, 125)
QUANTITIES = ("vgs", "vds", "vth", "vdsat", "id")
WORKERS = 2
UNIT_SPREAD = 1e-3
VDS_TOLERANCE = 1e-3
K_OVER_Q = 8.617333262e-5
VDSAT_TOLERANCE = 0.35
VDSAT_CASES = (("load_a", "ss_cold", -40), ("pair_a", "ss_cold", -40))

# Devices of bgr by their cell instance and their terminals (drain, gate, source, body) inside the cell
DEVICES = {
    ("xamp.xt", "D1 G VDD VDD"): ("tail", "saturated", "amplifier tail"),
    ("xamp.xp", "DA INP S W"): ("pair_a", "saturated", "input pair, INP side (B)"),
    ("xamp.xp", "DB INN S W"): ("pair_b", "saturated", "input pair, INN side (A)"),
    ("xamp.xla", "G G VSS VSS"): ("load_a", "saturated", "nfet diode LA on DA"),
    ("xamp.xla", "D1 G VSS VSS"): ("pull_down", "saturated", "copy of LA, pulls OUT down"),
    ("xamp.xlb", "G G VSS VSS"): ("load_b", "saturated", "nfet diode LB on DB"),
    ("xamp.xlb", "D1 G VSS VSS"): ("copy_b", "saturated", "copy of LB, pulls X down"),
    ("xamp.xpu", "G G VDD VDD"): ("pull_up_diode", "saturated", "pfet diode on X"),
    ("xamp.xpu", "D1 G VDD VDD"): ("pull_up", "saturated", "copy of the diode on X, pulls OUT up"),
    **{("xcore.xm", f"D{index} G VDD VDD"): (f"m{index}", "saturated", f"core mirror M{index}") for index in range(1, 6)},
    **{(f"xcore.xs{side}{bit}", "D G S B"): (f"s{side}{bit}", "switch", f"trim switch of R2{side}, bit {bit}")
       for side in "ab" for bit in range(5)},
}
def startup_devices() -> dict[tuple[str, str], tuple[str, str, str]]:
    """Devices of the start-up, the filter and the amplifier's start pfet, none of them judged.

    In the intended state they are off, in triode or carry the start-up's own small currents, so
    their saturation margin says nothing about bgr. Only the always-on diode XND is saturated.
    """
    table = {}
    blocks = [("xstart", symbols.startup_instances()), ("xfilt", symbols.filter_instances()),
              ("xamp", [entry for entry in symbols.amp_instances() if entry[0] == "XST"])]
    for parent, instances in blocks:
        for instance, cell, _ in instances:
            path = deck.BUILD / f"{cell}.spice"
            if not path.is_file() or cell.startswith(("res_", "mim_")):
                continue
            units = [line.split()[1:5] for line in path.read_text().splitlines() if line.startswith("X")]
            for index, local in enumerate(dict.fromkeys(" ".join(unit) for unit in units)):
                role = "saturated" if instance == "XND" else "switch"
                table[(f"{parent}.{instance.lower()}", local)] = (f"{instance.lower()}_{index}", role,
                                                                   f"start-up or filter device {instance}")
    return table


NODE_VECTORS = ["v(vdd)"] + [f"v({node})" for node in deck.NODES.values()] + ["i(viout)"]


@dataclass
class Unit:
    path: str
    model: str
    local: tuple[str, ...]
    nets: tuple[str, ...]
    size: str


@dataclass
class Group:
    name: str
    role: str
    text: str
    model: str
    size: str
    units: list[Unit] = field(default_factory=list)

    @property
    def type(self) -> str:
        return "pfet" if "pfet" in self.model else "nfet"


# Read the hierarchy

def subcircuits(paths: list[Path]) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Ports and instance lines of every subcircuit in the files, continuation lines joined."""
    found = {}
    for path in paths:
        lines: list[str] = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            if tokens[0].lower() == ".subckt":
                current = tokens[1]
                found[current] = ([token for token in tokens[2:] if "=" not in token], [])
            elif tokens[0].lower() == ".ends":
                current = None
            elif current and tokens[0][0] in "xX":
                found[current][1].append(tokens)
    return found


def flatten(circuits, cell: str, path: str, nets: dict[str, str]) -> list[Unit]:
    """Every kit MOS unit below one instance, with its terminals inside its cell and in bgr."""
    ports, instances = circuits[cell]
    units = []
    for tokens in instances:
        plain = [token for token in tokens if "=" not in token]
        name, terminals, target = plain[0].lower(), plain[1:-1], plain[-1]
        resolved = [nets.get(net, f"{path}.{net.lower()}") for net in terminals]
        if target.startswith("sky130_fd_pr__") and "fet" in target:
            size = " ".join(token for token in tokens if "=" in token)
            units.append(Unit(f"{path}.{name}", target, tuple(terminals), tuple(resolved), size))
        elif target in circuits:
            inner_ports = circuits[target][0]
            if len(inner_ports) != len(terminals):
                raise DeckError(f"{path}.{name}: {len(terminals)} terminals for {len(inner_ports)} ports of {target}")
            units += flatten(circuits, target, f"{path}.{name}", dict(zip(inner_ports, resolved)))
    return units


def internal_names() -> dict[str, str]:
    """The BSIM4 instance inside each kit MOS subcircuit, for example msky130_fd_pr__pfet_01v8."""
    source = sizing.library_path().parent / "continuous" / "models_fet.spice"
    if not source.is_file():
        raise DeckError(f"kit model file {source.name} is missing")
    names, current = {}, None
    for line in source.read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            current = tokens[1]
        elif current and tokens[0][0] in "mM" and current not in names:
            names[current] = tokens[0].lower()
        elif tokens[0].lower() == ".ends":
            current = None
    return names


def groups() -> tuple[list[Group], int]:
    """Devices of bgr, each a group of units that share every terminal, and the count of dummies."""
    files = [deck.NETLISTS["bgr"]] + [deck.BUILD / f"{cell}.spice" for cell in deck.cells("bgr")]
    missing = [str(path.relative_to(ROOT)) for path in files if not path.is_file()]
    if missing:
        raise DeckError(f"missing {', '.join(missing)}; run make first")
    circuits = subcircuits(files)
    ports = circuits["bgr"][0]
    units = flatten(circuits, "bgr", "xbgr", {port: port.lower() for port in ports})

    table = DEVICES | startup_devices()
    found: dict[tuple[str, str], Group] = {}
    dummies = 0
    for unit in units:
        if len(set(unit.nets)) == 1:
            dummies += 1
            continue
        parent = unit.path.rsplit(".", 1)[0].removeprefix("xbgr.")
        key = (parent, " ".join(unit.local))
        if key not in table:
            raise DeckError(f"{unit.path} ({unit.model}, {key[1]}) is no device of the margin table")
        name, role, text = table[key]
        group = found.setdefault(key, Group(name, role, text, unit.model, unit.size))
        if group.units and (unit.model, unit.size, unit.nets) != (group.model, group.size, group.units[0].nets):
            raise DeckError(f"{unit.path} differs from the other units of {name}")
        group.units.append(unit)
    absent = [table[key][0] for key in table if key not in found]
    if absent:
        raise DeckError(f"no units of {', '.join(absent)} in bgr")
    return [found[key] for key in table], dummies


def vector(unit: Unit, quantity: str, names: dict[str, str]) -> str:
    if unit.model not in names:
        raise DeckError(f"no BSIM4 instance found inside {unit.model}")
    return f"@m.{unit.path}.{names[unit.model]}[{quantity}]"


# Run one operating point

def point_name(corner: str, celsius: int) -> str:
    return f"{corner}_{'m' if celsius < 0 else ''}{abs(celsius)}"


def run_point(corner: str, celsius: int, devices: list[Group], names: dict[str, str], code: int) -> dict:
    name = f"op_{point_name(corner, celsius)}"
    vdd = deck.corner_of(corner).vdd
    vectors = [vector(unit, quantity, names) for group in devices for unit in group.units for quantity in QUANTITIES]
    control = ["op", "wrdata nodes.txt " + " ".join(NODE_VECTORS), "wrdata devices.txt " + " ".join(vectors)]
    lines = deck.bgr_deck(f"bgr operating point at {corner}, {celsius} C, {vdd} V, code {code}", corner, celsius,
                          control, vdd=vdd, code=code)
    lines.insert(1, f"* Written by {COMMAND}")
    texts = deck.run(name, lines, ["nodes.txt", "devices.txt"], WORK)
    nodes = columns(texts["nodes.txt"], NODE_VECTORS)
    values = columns(texts["devices.txt"], vectors)

    ibranch = nodes["i(viout)"]
    a_minus_b = nodes[f"v({deck.NODES['a']})"] - nodes[f"v({deck.NODES['b']})"]
    deck.hold_window(corner, celsius, code, ibranch, a_minus_b)
    ratio = window.in_window(corner, celsius, code, ibranch, a_minus_b).ratio

    # Reduce each device to its unit of least margin
    figures, spreads = {}, {}
    for group in devices:
        rows = [{quantity: values[vector(unit, quantity, names)] for quantity in QUANTITIES} for unit in group.units]
        for quantity in ("vds", "vdsat"):
            spread = max(row[quantity] for row in rows) - min(row[quantity] for row in rows)
            if spread > UNIT_SPREAD:
                raise DeckError(f"{name}: units of {group.name} differ by {spread * 1e3:.3f} mV in {quantity}")
            spreads[group.name] = max(spreads.get(group.name, 0.0), spread)
        worst = min(rows, key=lambda row: margins.margin(group.type, figure_of(row)))
        figures[group.name] = {quantity: worst[quantity] for quantity in QUANTITIES}
    print(f"{name}: {vdd} V, branch {ibranch * 1e6:.4f} uA ({ratio:.4f} of sizing), G {nodes['v(xbgr.g)']:.4f} V, "
          f"S {nodes['v(xbgr.xamp.s)']:.4f} V", flush=True)
    return {"run": name, "command": f"cd {(WORK / name).relative_to(ROOT)} && OMP_NUM_THREADS=1 ngspice -b {name}.sp",
            "corner": corner, "celsius": celsius, "vdd": vdd, "code": code,
            "ibranch_ua": round(ibranch * 1e6, 5), "window_ratio": round(ratio, 5),
            "nodes": {key: round(nodes[f"v({node})"], 6) for key, node in [("vdd", "vdd")] + list(deck.NODES.items())},
            "unit_spread_uv": {key: round(value * 1e6, 3) for key, value in spreads.items()},
            "devices": {key: {quantity: float(f"{value:.7g}") for quantity, value in row.items()}
                        for key, row in figures.items()}}


def columns(text: str, names: list[str]) -> dict[str, float]:
    """The single row of an op wrdata file; its header must name exactly the saved vectors."""
    header = text.splitlines()[0].split() if text.strip() else []
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise DeckError(f"data file header does not list the {len(names)} saved vectors")
    data = deck.read_columns(text, names)
    if len(data["scale"]) != 1:
        raise DeckError(f"data file holds {len(data['scale'])} rows, expected one operating point")
    return {name: data[name][0] for name in names}


def figure_of(row: dict) -> margins.Figures:
    return margins.Figures(row["vgs"], row["vds"], row["vth"], row["vdsat"])


# Judge the table and compare with the nodes and hand figures

def table_text(devices: list[Group], points: list[dict]) -> str:
    lines = [f"# Written by {COMMAND}", " ".join(margins.COLUMNS)]
    for point in points:
        label = point_name(point["corner"], point["celsius"])
        for group in devices:
            row = point["devices"][group.name]
            lines.append(f"{label} {group.name} {group.role} {group.type} "
                         + " ".join(f"{row[quantity]:.7g}" for quantity in margins.FIGURES))
    return "\n".join(lines) + "\n"


def run_check() -> tuple[int, str]:
    result = subprocess.run(CHECK.split(), cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def by_point(points: list[dict], corner: str, celsius: int) -> dict:
    return next(point for point in points if (point["corner"], point["celsius"]) == (corner, celsius))


def vds_checks(points: list[dict]) -> list[dict]:
    """Device vds against the node voltages of the same run, one pfet and one nfet."""
    cases = [("tail", "ss_cold", -40, "VDD - V(S)", lambda n: n["vdd"] - n["s"]),
             ("pull_down", "ss_cold", -40, "V(G)", lambda n: n["g"]),
             ("pair_a", "ff_hot", 125, "V(S) - V(DA)", lambda n: n["s"] - n["da"])]
    checks = []
    for device, corner, celsius, formula, hand in cases:
        point = by_point(points, corner, celsius)
        expected = hand(point["nodes"])
        simulated = point["devices"][device]["vds"]
        passed = abs(simulated - expected) <= VDS_TOLERANCE
        checks.append({"device": device, "run": point["run"], "formula": formula, "nodes_v": round(expected, 6),
                       "vds_v": simulated, "difference_uv": round((simulated - expected) * 1e6, 2), "passed": passed})
        print(f"check {device} vds at {point['run']}: {simulated:.6f} V against {formula} = {expected:.6f} V", flush=True)
    return checks


def vdsat_checks(points: list[dict]) -> list[dict]:
    """BSIM4's vdsat of a weak-inversion nfet and pfet against 2 VT, within 35%.

    The model's long-channel vdsat is (VGST + 2 VT) / Abulk, which tends to 2 VT / Abulk in weak
    inversion. That is about half the 4 VT at which the weak-inversion current saturates, so the
    hand figure is 2 VT, and 4 VT is recorded beside it.
    """
    checks = []
    for device, corner, celsius in VDSAT_CASES:
        point = by_point(points, corner, celsius)
        row = point["devices"][device]
        thermal = K_OVER_Q * (celsius + 273.15)
        hand = 2 * thermal
        ratio = row["vdsat"] / hand
        passed = abs(ratio - 1) <= VDSAT_TOLERANCE and row["vgs"] < row["vth"]
        checks.append({"device": device, "run": point["run"], "vgs_v": row["vgs"], "vth_v": row["vth"],
                       "vdsat_v": row["vdsat"], "hand_v": round(hand, 6), "ratio": round(ratio, 4),
                       "four_vt_v": round(4 * thermal, 6), "ratio_to_four_vt": round(row["vdsat"] / (4 * thermal), 4),
                       "passed": passed})
        print(f"check {device} vdsat at {point['run']}: {row['vdsat']:.4f} V against 2 VT = {hand:.4f} V "
              f"(ratio {ratio:.3f}), VGS - VTH {row['vgs'] - row['vth']:.4f} V, 4 VT {4 * thermal:.4f} V", flush=True)
    return checks


def thermal_margins(devices: list[Group], points: list[dict]) -> dict[str, dict]:
    """Least |VDS| - max(VDSAT, 4 VT) of each saturated device, a stricter reading for weak inversion."""
    least = {}
    for group in devices:
        if group.role != "saturated":
            continue
        rows = []
        for point in points:
            row = point["devices"][group.name]
            floor = max(abs(row["vdsat"]), 4 * K_OVER_Q * (point["celsius"] + 273.15))
            rows.append((abs(row["vds"]) - floor, point["run"]))
        value, run = min(rows)
        least[group.name] = {"margin_mv": round(value * 1e3, 2), "run": run}
    return least


def headroom(points: list[dict]) -> list[dict]:
    """The figures of the Error amplifier section of the architecture (DR11), each with its run."""
    def row(figure, corner, celsius, value, expected):
        run = by_point(points, corner, celsius)["run"]
        return {"figure": figure, "run": run, "value_v": round(value, 6), "expected": expected}

    def at(corner, celsius):
        point = by_point(points, corner, celsius)
        return point["nodes"], point["devices"]

    hot_nodes, hot = at("ff_hot", 125)
    cross_nodes, cross = at("fs_hot", 125)
    cold_nodes, cold = at("ss_cold", -40)
    gates = {(point["corner"], point["celsius"]): point["nodes"]["g"] for point in points}
    low, high = min(gates, key=gates.get), max(gates, key=gates.get)
    return [
        row("pair source V(S)", "ff_hot", 125, hot_nodes["s"], "near 0.69 V"),
        row("pair VSD, V(S) - V(DA)", "ff_hot", 125, hot["pair_a"]["vds"], "0.38 V, load-pair study 0.273 V"),
        row("pair VSD - VDSAT", "ff_hot", 125, hot["pair_a"]["vds"] - hot["pair_a"]["vdsat"], "at least 0.05 V"),
        row("pair source V(S)", "fs_hot", 125, cross_nodes["s"], ""),
        row("pair VSD, V(S) - V(DA)", "fs_hot", 125, cross["pair_a"]["vds"], ""),
        row("pair VSD - VDSAT", "fs_hot", 125, cross["pair_a"]["vds"] - cross["pair_a"]["vdsat"], "at least 0.05 V"),
        row("tail VSD, VDD - V(S)", "ss_cold", -40, cold["tail"]["vds"], "about 0.17 V"),
        row("tail VSD - VDSAT", "ss_cold", -40, cold["tail"]["vds"] - cold["tail"]["vdsat"], "at least 0.05 V"),
        row("output G", "ss_cold", -40, cold_nodes["g"], "reach 0.44 to 0.5 V"),
        row("pull-down VDS - VDSAT", "ss_cold", -40, cold["pull_down"]["vds"] - cold["pull_down"]["vdsat"],
            "at least 0.05 V"),
        row("output G", "ff_hot", 125, hot_nodes["g"], "reach about 1.2 V"),
        row("pull-up VSD - VDSAT", "ff_hot", 125, hot["pull_up"]["vds"] - hot["pull_up"]["vdsat"], "at least 0.05 V"),
        row("lowest G of the twelve points", *low, gates[low], ""),
        row("highest G of the twelve points", *high, gates[high], ""),
    ]


def worst_row(result: margins.Result, device: margins.Device) -> dict:
    """The least margin of a device with its point, or for a switch the points where it is on."""
    row = {"device": result.device, "role": result.role}
    if result.passed is None:
        on = [point for point, figures in device.points.items() if margins.overdrive(device.type, figures) > 0]
        return row | {"verdict": "switch", "on_points": len(on), "points": len(device.points)}
    return row | {"least_margin_mv": round(result.least * 1e3, 2), "point": result.point,
                  "verdict": "pass" if result.passed else "fail"}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Operating points of bgr and every device's saturation margin.")
    parser.add_argument("--no-record", action="store_true", help="leave the recorded result alone")
    options = parser.parse_args(argv)
    started = time.monotonic()
    try:
        devices, dummies = groups()
        names = internal_names()
        code = deck.nominal_code()
        total = sum(len(group.units) for group in devices)
        print(f"{len(devices)} devices of {total} units, {dummies} dummies left out, code {code}", flush=True)
        jobs = [(corner, celsius) for corner in CORNERS for celsius in TEMPERATURES]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            points = list(pool.map(lambda job: run_point(*job, devices, names, code), jobs))
        WORK.mkdir(parents=True, exist_ok=True)
        TABLE.write_text(table_text(devices, points))
        status, output = run_check()
        print(output, end="", flush=True)
        if status == 2:
            raise DeckError("the margin check could not read its table")
        table = margins.read_table(TABLE.read_text())
        results = {result.device: result for result in margins.judge(table)}
        vds = vds_checks(points)
        vdsat = vdsat_checks(points)
    except (DeckError, sizing.SizingError, window.WindowError, margins.MarginError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2

    record = {
        "generator": COMMAND,
        "code": code,
        "limit_mv": margins.LIMIT * 1e3,
        "dummies_left_out": dummies,
        "devices": {group.name: {"role": group.role, "type": group.type, "text": group.text, "model": group.model,
                                 "size": group.size, "units": len(group.units),
                                 "instance": group.units[0].path.rsplit(".", 1)[0]} for group in devices},
        "runs": points,
        "check": {"command": CHECK, "exit": status},
        "worst": [worst_row(result, table[name]) for name, result in results.items()],
        "headroom": headroom(points),
        "vds_checks": vds,
        "vdsat_checks": vdsat,
        "four_vt_margins": thermal_margins(devices, points),
        "wall_s": round(time.monotonic() - started, 1),
    }
    if not options.no_record:
        RESULT.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{len(points)} operating points in the window, check exit {status}, {record['wall_s']} s", flush=True)
    if not all(check["passed"] for check in vds):
        print("STUDY ERROR a device vds differs from its node voltages", flush=True)
        return 2
    if not all(check["passed"] for check in vdsat):
        print("STUDY ERROR a weak-inversion vdsat differs from 2 VT by more than 35%", flush=True)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
