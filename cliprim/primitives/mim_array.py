"""MIM capacitor array."""

from __future__ import annotations

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from cliprim import cellfiles
from cliprim.magic import Box, Layout, snap

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = "D"
DUMMY_NET = "VSS"

# Area and fringe figures of the kit's generator, in fF/um2 and fF/um
CAREA = 2.00
CPERI = 0.19

# Side limits of the kit's generator
SIDE_MIN = 2.0
SIDE_MAX = 30.0

# Offsets of the kit's unit from its lower left corner, read from the generator's drawing: the bottom plate
# (metal3) starts at the corner, the cap layer 0.2 um inside it, the top plate (metal4) 0.395 um inside, and the
# bottom plate comes up to a metal4 strip on its east side
CAP_INSET = 0.2
TOP_INSET = 0.395
TOP_OVER = 0.005
STRIP_X = (1.36, 1.84)
STRIP_Y = (0.06, 0.34)
EXTRA_X = 1.86
EXTRA_Y = 0.40

# Keep the generator's own spacing between units, which meets capm.2b and Magic's 1.34 um from a cap to
# another plate's metal3
GAP_X = 1.2
GAP_Y = 1.2

VIA4 = 1.18
M5_WIDTH = 1.6
TOP_LINE_PITCH = 4.0
PAD_X = (0.66, 1.84)
BUS_M4 = 1.0
BUS_M4_GAP = 0.6
BUS_M5_GAP = 2.2
CENTROID_TOLERANCE_UM = 0.01


@dataclasses.dataclass(frozen=True)
class Array:
    """A MIM array: square units of one side, capacitors with their plate nets, and the inner rows from the
    bottom, which a ring of dummies encloses."""

    cell: str
    side: float
    capacitors: dict[str, tuple[str, str]]
    pattern: tuple[str, ...]

    @property
    def pitch(self) -> tuple[float, float]:
        return snap(self.side + EXTRA_X + GAP_X), snap(self.side + EXTRA_Y + GAP_Y)

    @property
    def ports(self) -> list[str]:
        nets = [net for top, bottom in self.capacitors.values() for net in (top, bottom) if net != DUMMY_NET]
        return list(dict.fromkeys(nets)) + [DUMMY_NET]


def unit_capacitance(side: float) -> float:
    """The generator's value of one square unit in fF."""
    return CAREA * side * side + CPERI * 4 * side


def roles(pattern: tuple[str, ...]) -> list[list[str]]:
    """Device of every grid place, rows from the bottom, with the pattern inside a ring of dummies."""
    width = len(pattern[0])
    if any(len(line) != width for line in pattern):
        raise ValueError(f"the rows of the pattern differ in length: {list(pattern)}")
    plan = [[DUMMY] * (width + 2) for _ in range(len(pattern) + 2)]
    for row, line in enumerate(pattern, 1):
        for col, role in enumerate(line, 1):
            plan[row][col] = role
    return plan


def _centroid(points: list[tuple[float, float]]) -> list[float]:
    return [snap(sum(p[0] for p in points) / len(points)), snap(sum(p[1] for p in points) / len(points))]


def _check(spec: Array) -> None:
    if not SIDE_MIN <= spec.side <= SIDE_MAX or snap(spec.side / 2) * 2 != snap(spec.side):
        raise ValueError(f"the unit side must lie in {SIDE_MIN} to {SIDE_MAX} um on a 0.01 um grid, not {spec.side}")
    if DUMMY in spec.capacitors or not spec.capacitors:
        raise ValueError(f"the capacitors must be named and must not be called {DUMMY}")
    tops = [top for top, _ in spec.capacitors.values()]
    if len(set(tops)) != len(tops) or DUMMY_NET in tops:
        raise ValueError(f"every capacitor needs a top plate net of its own, not on {DUMMY_NET}: {tops}")
    if len(spec.capacitors) > 2:
        raise ValueError("the array routes at most two capacitors")
    bottoms = {bottom for _, bottom in spec.capacitors.values()} - {DUMMY_NET}
    if len(spec.capacitors) + len(bottoms) > 2:
        raise ValueError("the array routes two signal nets besides VSS: two top plates, or one top and one bottom")
    used = {role for line in spec.pattern for role in line}
    if used != set(spec.capacitors):
        raise ValueError(f"the pattern holds {sorted(used)}, the capacitors are {sorted(spec.capacitors)}")

    # Keep the top plate vias on the top plate, and their lines a metal5 space from the bottom plate line
    reach = (len(spec.capacitors) - 1) * TOP_LINE_PITCH / 2
    middle = CAP_INSET + spec.side / 2
    room = middle - reach - VIA4 / 2 >= TOP_INSET and middle + reach + VIA4 / 2 <= spec.side + TOP_OVER
    if bottoms:
        room = room and middle + reach + 1.5 * M5_WIDTH <= spec.side + (PAD_X[0] + PAD_X[1]) / 2 - M5_WIDTH / 2
    if not room:
        raise ValueError(f"a unit of {spec.side} um has no room for the plate lines")


def draw(layout: Layout, spec: Array) -> dict:
    _check(spec)
    plan = roles(spec.pattern)
    side = spec.side
    rows, cols = len(plan), len(plan[0])
    pitch_x, pitch_y = spec.pitch
    corner = {(row, col): (snap(col * pitch_x), snap(row * pitch_y)) for row in range(rows) for col in range(cols)}
    middle = CAP_INSET + side / 2
    centres = {key: (snap(x + middle), snap(y + middle)) for key, (x, y) in corner.items()}
    top_edge = snap((rows - 1) * pitch_y + side + EXTRA_Y)

    def bottom_of(role: str) -> str:
        return DUMMY_NET if role == DUMMY else spec.capacitors[role][1]

    # Place the units through the kit's generator
    layout.comment("MIM units")
    params = {"w": side, "l": side, "nx": 1, "ny": 1}
    for row, col in sorted(corner):
        layout.device(MODEL, f"C_{row}_{col}", *corner[row, col], params=params, flatten=True)

    # Short each dummy's top plate to its own bottom plate strip
    layout.comment("dummy ties")
    for key, (x0, y0) in sorted(corner.items()):
        if plan[key[0]][key[1]] == DUMMY:
            layout.paint("m4", Box(x0 + side, y0 + TOP_INSET, x0 + side + STRIP_X[0] + 0.1, y0 + side + TOP_OVER))

    # Join the VSS bottom strips along each column and run the outer ones to the VSS buses
    layout.comment("VSS strips and buses")
    south_bus = Box(STRIP_X[0] + side, -BUS_M4_GAP - BUS_M4, (cols - 1) * pitch_x + side + STRIP_X[1], -BUS_M4_GAP)
    north_bus = Box(south_bus.x0, top_edge + BUS_M4_GAP, south_bus.x1, top_edge + BUS_M4_GAP + BUS_M4)
    layout.paint("m4", south_bus)
    layout.paint("m4", north_bus)
    for col in range(cols):
        x = corner[0, col][0] + side
        chain = []
        for row in range(rows + 1):
            if row < rows and bottom_of(plan[row][col]) == DUMMY_NET:
                chain.append(row)
                continue
            if chain:
                low = south_bus.y1 if chain[0] == 0 else corner[chain[0], col][1] + STRIP_Y[0]
                high = north_bus.y0 if chain[-1] == rows - 1 else corner[chain[-1], col][1] + side + STRIP_Y[1]
                layout.paint("m4", Box(x + STRIP_X[0], low, x + STRIP_X[1], high))
            chain = []
    layout.label(DUMMY_NET, "m4", Box(south_bus.centre[0] - 0.2, south_bus.y0 + 0.2, south_bus.centre[0] + 0.2,
                                      south_bus.y1 - 0.2), port=spec.ports.index(DUMMY_NET) + 1)

    # Give every signal net a metal5 line over each column and a bus, the first top plate to the north
    layout.comment("plate lines")
    tops = [top for top, _ in spec.capacitors.values()]
    offsets = {top: middle + (index - (len(tops) - 1) / 2) * TOP_LINE_PITCH for index, top in enumerate(tops)}
    for _, bottom in spec.capacitors.values():
        if bottom != DUMMY_NET:
            offsets[bottom] = side + (PAD_X[0] + PAD_X[1]) / 2
    north_net = tops[0]
    south_m5 = Box(0, -BUS_M5_GAP - M5_WIDTH, 0, -BUS_M5_GAP)
    north_m5 = Box(0, top_edge + BUS_M5_GAP, 0, top_edge + BUS_M5_GAP + M5_WIDTH)
    vias: dict[str, list[tuple[float, float]]] = {net: [] for net in offsets}
    for (row, col), (x0, y0) in sorted(corner.items()):
        role = plan[row][col]
        if role == DUMMY:
            continue
        top, bottom = spec.capacitors[role]
        y = centres[row, col][1]
        vias[top].append((x0 + offsets[top], y))
        if bottom != DUMMY_NET:
            x = x0 + offsets[bottom]
            layout.paint("m4", Box(x0 + side + PAD_X[0], y - VIA4 / 2, x0 + side + PAD_X[1], y + VIA4 / 2))
            vias[bottom].append((x, y))
    for net, points in vias.items():
        bus = north_m5 if net == north_net else south_m5
        for x, y in points:
            layout.paint("via4", Box(x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2))
        for x in sorted({x for x, _ in points}):
            ys = [y for other, y in points if other == x]
            if net == north_net:
                layout.paint("m5", Box(x - M5_WIDTH / 2, min(ys) - M5_WIDTH / 2, x + M5_WIDTH / 2, bus.y1))
            else:
                layout.paint("m5", Box(x - M5_WIDTH / 2, bus.y0, x + M5_WIDTH / 2, max(ys) + M5_WIDTH / 2))
        xs = [x for x, _ in points]
        line = Box(min(xs) - M5_WIDTH / 2, bus.y0, max(xs) + M5_WIDTH / 2, bus.y1)
        layout.paint("m5", line)
        x, y = line.centre
        layout.label(net, "m5", Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2), port=spec.ports.index(net) + 1)

    capacitors = {}
    for role, (top, bottom) in spec.capacitors.items():
        points = [centres[key] for key in sorted(centres) if plan[key[0]][key[1]] == role]
        capacitors[role] = {"top": top, "bottom": bottom, "units": len(points), "centroid_um": _centroid(points)}
    return {
        "primitive": "mim_array",
        "model": MODEL,
        "unit": {"w_um": side, "l_um": side},
        "grid": {"rows": rows, "cols": cols, "pitch_um": [pitch_x, pitch_y], "origin_um": list(centres[0, 0])},
        "units": [{"row": row, "col": col, "device": plan[row][col], "centre_um": list(centres[row, col])}
                  for row, col in sorted(centres)],
        "capacitors": capacitors,
        "common_centroid": list(spec.capacitors),
        "centroid_tolerance_um": CENTROID_TOLERANCE_UM,
        "dummies": {"count": sum(line.count(DUMMY) for line in plan), "net": DUMMY_NET},
        "rings": [],
    }


def netlist(spec: Array) -> str:
    lines = []
    for row, line in enumerate(roles(spec.pattern)):
        for col, role in enumerate(line):
            top, bottom = (DUMMY_NET, DUMMY_NET) if role == DUMMY else spec.capacitors[role]
            lines.append(f"XC{role}_{row}_{col} {top} {bottom} {MODEL} w={spec.side:g} l={spec.side:g}")
    total = {role: sum(line.count(role) for line in spec.pattern) * unit_capacitance(spec.side) / 1000
             for role in spec.capacitors}
    values = ", ".join(f"{role} {value:.2f} pF" for role, value in total.items())
    return cellfiles.subcircuit(spec.cell, spec.ports, lines,
                                f"{MODEL} units of {spec.side:g} by {spec.side:g} um, {values} by the generator's "
                                f"figures, inside a ring of dummies")


def extracted_capacitance(text: str, top: str, bottom: str) -> dict:
    """One capacitor of an extracted array netlist, in fF: its units by the generator's figures at their extracted
    size, the wiring capacitance between its plates, and that from each plate to every other net."""
    units, sides = 0, set()
    wiring: dict[frozenset[str], float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].upper()
        if name.startswith("X") and MODEL in fields:
            size = dict(field.split("=", 1) for field in fields[fields.index(MODEL) + 1:] if "=" in field)
            nets = fields[1:fields.index(MODEL)]
            if len(nets) != 2 or set(size) != {"w", "l"}:
                raise ValueError(f"line {number} is not a capacitor unit with two plates, w and l: {line.strip()}")
            if nets == [top, bottom]:
                units += 1
                sides.add((float(size["w"]), float(size["l"])))
            elif nets == [bottom, top]:
                raise ValueError(f"line {number} has the plates of {top} and {bottom} swapped")
        elif name.startswith("C"):
            if len(fields) != 4:
                raise ValueError(f"line {number} is not a capacitance of two nets and a value: {line.strip()}")
            try:
                value = float(fields[3]) * 1e15
            except ValueError:
                raise ValueError(f"line {number} has no value in farad: {line.strip()}") from None
            pair = frozenset(fields[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + value
    if units == 0:
        raise ValueError(f"the netlist holds no {MODEL} unit from {top} to {bottom}")
    if len(sides) != 1:
        raise ValueError(f"the units of {top} and {bottom} have more than one size: {sorted(sides)}")
    (w, l), = sides
    device = units * (CAREA * w * l + CPERI * 2 * (w + l))
    plates = wiring.get(frozenset((top, bottom)), 0.0)

    def others(net: str) -> dict[str, float]:
        found = {next(iter(pair - {net})): value for pair, value in wiring.items()
                 if net in pair and len(pair) == 2 and pair != frozenset((top, bottom))}
        return dict(sorted(found.items()))

    return {"units": units, "size_um": (w, l), "device_fF": device, "plates_fF": plates,
            "total_fF": device + plates, "top_to": others(top), "bottom_to": others(bottom)}


def build(out: Path, spec: Array) -> str:
    layout = Layout(spec.cell)
    record = draw(layout, spec)
    layers = {DUMMY_NET: "met4"}
    ports = [(net, "inout", layers.get(net, "met5")) for net in spec.ports]
    cellfiles.write(out, layout, netlist(spec), ports, record)
    return spec.cell


# The amplifier's Miller capacitor, 16 units of 12.3 um (4.99 pF). Its bottom plate, which carries the plate's
# substrate capacitance, is on CB for the low-impedance side (the amplifier's output). The VREF filter is two
# equal halves A and B of 8 units of 17.5 um (5.01 pF each) with their bottom plates on VSS, for the block to
# join at VREF
MILLER = Array("mim_array_miller", 12.3, {"C": ("CT", "CB")}, ("CCCC",) * 4)
FILTER = Array("mim_array_filter", 17.5, {"A": ("TA", DUMMY_NET), "B": ("TB", DUMMY_NET)},
               ("BAAB", "ABBA", "ABBA", "BAAB"))

CELLS = {spec.cell: (lambda out, spec=spec: build(out, spec)) for spec in (MILLER, FILTER)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cliprim.primitives.mim_array",
                                     description="Prints each capacitor of extracted MIM array netlists against "
                                                 "the hand figure from the generator's carea and cperi.")
    parser.add_argument("netlists", nargs="+", type=Path, help="build/extracted/CELL.spice")
    options = parser.parse_args(argv)
    specs = {spec.cell: spec for spec in (MILLER, FILTER)}
    for path in options.netlists:
        try:
            text = path.read_text()
            cell = re.search(r"^\.subckt\s+(\S+)", text, re.M | re.I)
            if not cell or cell[1] not in specs:
                raise ValueError("no subcircuit of a library MIM array")
            spec = specs[cell[1]]
            for role, (top, bottom) in spec.capacitors.items():
                found = extracted_capacitance(text, top, bottom)
                hand = sum(line.count(role) for line in spec.pattern) * unit_capacitance(spec.side)
                print(f"{spec.cell} {role} {top}-{bottom}: {found['units']} units, hand {hand:.1f} fF, "
                      f"devices {found['device_fF']:.1f} fF, between the plates {found['plates_fF']:.1f} fF, "
                      f"total {found['total_fF']:.1f} fF ({100 * (found['total_fF'] / hand - 1):+.1f}%); "
                      f"top to {', '.join(f'{net} {value:.1f}' for net, value in found['top_to'].items())} fF; "
                      f"bottom to {', '.join(f'{net} {value:.1f}' for net, value in found['bottom_to'].items())} fF",
                      flush=True)
        except (OSError, ValueError) as failed:
            print(f"MIM ERROR {path}: {failed}")
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
