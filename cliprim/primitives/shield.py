"""Shielded signal line."""

from __future__ import annotations

import math
from pathlib import Path

from cliprim import cellfiles
from cliprim.magic import Box, Layout, snap

MODEL = "sky130_fd_pr__res_generic_m2"
SHIELD_NET = "VSS"
PORTS = ("IN", "OUT")

# Cross-section in um, from the line's centre outwards
LINE_WIDTH = 0.30
GAP = 0.30
SHIELD_WIDTH = 0.30
PLATE_WIDTH = LINE_WIDTH + 2 * GAP + 2 * SHIELD_WIDTH

# Vias from each side line down to the plate
VIA = 0.26
VIA_PITCH = 2.00
VIA_MARGIN = 0.40

# The metal2 resistor segment that gives LVS a device
RESISTOR_START = 1.00
RESISTOR_LENGTH = 1.00
LABEL = 0.20
LENGTH_TOLERANCE_UM = 0.01


def check_path(path: list[tuple[float, float]]) -> None:
    """Raises ValueError unless path is a chain of axis-parallel segments with right-angle bends."""
    if len(path) < 2:
        raise ValueError("a path needs at least two points")
    for index, (start, end) in enumerate(zip(path, path[1:])):
        if (start[0] == end[0]) == (start[1] == end[1]):
            raise ValueError(f"segment {index} from {start} to {end} is not axis-parallel or has no length")
        if index and direction(path[index - 1], start) in (direction(start, end), direction(end, start)):
            raise ValueError(f"the path does not bend at {start}; join the two segments")
    for start, end in zip(path, path[1:]):
        if length_of([start, end]) < PLATE_WIDTH:
            raise ValueError(f"segment from {start} to {end} is shorter than the plate width {PLATE_WIDTH} um")


def direction(start: tuple[float, float], end: tuple[float, float]) -> tuple[int, int]:
    return (int(math.copysign(1, end[0] - start[0])) if end[0] != start[0] else 0,
            int(math.copysign(1, end[1] - start[1])) if end[1] != start[1] else 0)


def length_of(path: list[tuple[float, float]]) -> float:
    return sum(abs(end[0] - start[0]) + abs(end[1] - start[1]) for start, end in zip(path, path[1:]))


def offset(path: list[tuple[float, float]], distance: float) -> list[tuple[float, float]]:
    """The path moved sideways by distance, to the left of its direction for a positive distance."""
    normals = []
    for start, end in zip(path, path[1:]):
        dx, dy = direction(start, end)
        normals.append((-dy, dx))
    points = []
    for index, (x, y) in enumerate(path):
        near = [normals[i] for i in (index - 1, index) if 0 <= i < len(normals)]
        points.append((snap(x + distance * sum(n[0] for n in near)), snap(y + distance * sum(n[1] for n in near))))
    return points


def strip(path: list[tuple[float, float]], width: float) -> list[Box]:
    """Boxes of the given width along path, square at every bend and flush at both ends."""
    half = width / 2
    boxes = []
    last = len(path) - 2
    for index, (start, end) in enumerate(zip(path, path[1:])):
        dx, dy = direction(start, end)
        back = half if index > 0 else 0.0
        ahead = half if index < last else 0.0
        x0, y0 = start[0] - dx * back, start[1] - dy * back
        x1, y1 = end[0] + dx * ahead, end[1] + dy * ahead
        if dx:
            boxes.append(Box(min(x0, x1), y0 - half, max(x0, x1), y0 + half))
        else:
            boxes.append(Box(x0 - half, min(y0, y1), x0 + half, max(y0, y1)))
    return boxes


def point_along(path: list[tuple[float, float]], distance: float) -> tuple[float, float]:
    for start, end in zip(path, path[1:]):
        span = length_of([start, end])
        if distance <= span:
            dx, dy = direction(start, end)
            return start[0] + dx * distance, start[1] + dy * distance
        distance -= span
    return path[-1]


def via_centres(line: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Evenly spaced vias on every segment of a side line, clear of its bends and ends."""
    centres = []
    for start, end in zip(line, line[1:]):
        span = length_of([start, end]) - 2 * VIA_MARGIN
        if span < 0:
            continue
        count = int(span // VIA_PITCH) + 1
        step = span / (count - 1) if count > 1 else 0.0
        dx, dy = direction(start, end)
        for index in range(count):
            along = VIA_MARGIN + (index * step if count > 1 else span / 2)
            centres.append((snap(start[0] + dx * along), snap(start[1] + dy * along)))
    return centres


def square(centre: tuple[float, float], size: float) -> Box:
    return Box(centre[0] - size / 2, centre[1] - size / 2, centre[0] + size / 2, centre[1] + size / 2)


def draw(layout: Layout, path: list[tuple[float, float]]) -> dict:
    path = [(snap(x), snap(y)) for x, y in path]
    check_path(path)
    if length_of(path[:2]) < RESISTOR_START + RESISTOR_LENGTH + LABEL + 0.5:
        raise ValueError("the first segment is too short to hold the resistor segment and the IN label")
    side = LINE_WIDTH / 2 + GAP + SHIELD_WIDTH / 2
    sides = {"left": offset(path, side), "right": offset(path, -side)}

    # Lay the plate under the whole line
    layout.comment("metal1 plate")
    for box in strip(path, PLATE_WIDTH):
        layout.paint("m1", box)

    # Draw the line and its side lines
    layout.comment("signal line")
    for box in strip(path, LINE_WIDTH):
        layout.paint("m2", box)
    layout.comment("side lines")
    for line in sides.values():
        for box in strip(line, SHIELD_WIDTH):
            layout.paint("m2", box)

    # Tie each side line to the plate
    vias = {name: via_centres(line) for name, line in sides.items()}
    for centres in vias.values():
        for centre in centres:
            layout.paint("via1", square(centre, VIA))

    # Turn a short piece of the line into a metal2 resistor
    layout.comment("metal2 resistor segment")
    body = strip([point_along(path, RESISTOR_START), point_along(path, RESISTOR_START + RESISTOR_LENGTH)], LINE_WIDTH)[0]
    layout.paint("rm2", body)

    # Label the ports, VSS on the plate beside the line
    start, end = path[0], path[-1]
    first, final = direction(path[0], path[1]), direction(path[-2], path[-1])
    near_in = (start[0] + first[0] * LABEL, start[1] + first[1] * LABEL)
    near_out = (end[0] - final[0] * LABEL, end[1] - final[1] * LABEL)
    layout.label(PORTS[0], "m2", square(near_in, LINE_WIDTH - 0.1), port=1)
    layout.label(PORTS[1], "m2", square(near_out, LINE_WIDTH - 0.1), port=2)
    under = offset(path, LINE_WIDTH / 2 + GAP / 2)[0]
    layout.label(SHIELD_NET, "m1", square((under[0] + first[0] * LABEL, under[1] + first[1] * LABEL), GAP - 0.1), port=3)

    return {
        "primitive": "shield",
        "path_um": [list(point) for point in path],
        "length_um": snap(length_of(path)),
        "length_tolerance_um": LENGTH_TOLERANCE_UM,
        "signal": {"nets": list(PORTS), "layer": "met2", "width_um": LINE_WIDTH},
        "shield_nets": {"left": SHIELD_NET, "right": SHIELD_NET, "plate": SHIELD_NET},
        "shield": {"layer": "met2", "gap_um": GAP, "width_um": SHIELD_WIDTH,
                   "plate_layer": "met1", "plate_width_um": PLATE_WIDTH,
                   "vias": {name: len(centres) for name, centres in vias.items()}},
        "resistor": {"model": MODEL, "w_um": LINE_WIDTH, "l_um": RESISTOR_LENGTH,
                     "box_um": body.as_list()},
        "rings": [],
    }


def netlist(cell: str) -> str:
    line = f"R1 {PORTS[0]} {PORTS[1]} {MODEL} w={LINE_WIDTH:g} l={RESISTOR_LENGTH:g}"
    return cellfiles.subcircuit(cell, [*PORTS, SHIELD_NET], [line],
                                f"metal2 line between {SHIELD_NET} side lines over a {SHIELD_NET} metal1 plate")


def build(out: Path, cell: str, path: list[tuple[float, float]]) -> str:
    layout = Layout(cell)
    record = draw(layout, path)
    ports = [(PORTS[0], "inout", "met2"), (PORTS[1], "inout", "met2"), (SHIELD_NET, "inout", "met1")]
    cellfiles.write(out, layout, netlist(cell), ports, record)
    return cell


# Library paths, one straight and one stepping sideways through two bends
PATHS = {
    "shield_line_L40": [(0.0, 0.0), (40.0, 0.0)],
    "shield_line_L50_B2": [(0.0, 0.0), (20.0, 0.0), (20.0, 10.0), (40.0, 10.0)],
}

CELLS = {cell: (lambda out, cell=cell: build(out, cell, PATHS[cell])) for cell in PATHS}
