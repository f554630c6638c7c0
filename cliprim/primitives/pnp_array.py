"""Common-centroid PNP array."""

from __future__ import annotations

import dataclasses
from pathlib import Path

from cliprim import cellfiles
from cliprim.magic import Box, Layout, snap
from cliprim.primitives import tap_ring


@dataclasses.dataclass(frozen=True)
class Unit:
    """A kit PNP cell, in um from its lower left corner."""

    pitch: float
    size: float
    emitter_m1: tuple[float, float]
    emitter_li: tuple[float, float]
    base_li: tuple[float, float]
    collector_li: tuple[float, float]

    def tie(self, layout: Layout, x0: float, y0: float, dummy: bool) -> None:
        """Ties base to collector on li1, and a dummy's emitter to its base as well."""
        middle = y0 + self.size / 2
        collector = x0 + sum(self.collector_li) / 2
        base = x0 + sum(self.base_li) / 2
        layout.paint("li", Box(collector, middle - JUMPER_HALF, base, middle + JUMPER_HALF))
        if dummy:
            layout.paint("li", Box(base, middle - JUMPER_HALF, x0 + self.emitter_li[0] + 0.1, middle + JUMPER_HALF))


# Geometry of the kit's fixed PNP cells, read from their layouts
UNITS = {
    "W3p40L3p40": Unit(6.44, 6.70, (1.825, 4.875), (1.615, 5.085), (0.945, 1.305), (0.130, 0.625)),
    "W0p68L0p68": Unit(3.72, 3.98, (1.575, 2.405), (1.595, 2.385), (0.945, 1.305), (0.130, 0.635)),
}

GRID = 5
RATIO = 8
RING_GAP = 0.75
TRACK = 0.26
TRACK_OFFSET = 0.22
TRACK_END = 0.10
JUMPER_HALF = 0.25
CENTROID_TOLERANCE_UM = 0.01
NETS = {"Q1": "E1", "Q2": "E2", "D": "VSS"}


def model(size: str) -> str:
    return f"sky130_fd_pr__pnp_05v5_{size}"


def roles(grid: int = GRID) -> list[list[str]]:
    """Q1 in the middle, Q2 around it, dummies on the outer ring; rows from the bottom."""
    middle = grid // 2
    plan = []
    for row in range(grid):
        line = []
        for col in range(grid):
            ring = max(abs(row - middle), abs(col - middle))
            line.append("Q1" if ring == 0 else "Q2" if ring == 1 else "D")
        plan.append(line)
    return plan


def cell_name(size: str) -> str:
    return f"pnp_array_{size}"


def _centroid(points: list[tuple[float, float]]) -> list[float]:
    return [snap(sum(p[0] for p in points) / len(points)), snap(sum(p[1] for p in points) / len(points))]


def draw(layout: Layout, size: str, plan: list[list[str]]) -> dict:
    unit = UNITS[size]
    grid = len(plan)
    half = unit.size / 2
    span = (grid - 1) * unit.pitch + unit.size
    centres: dict[tuple[int, int], tuple[float, float]] = {}

    for row in range(grid):
        for col in range(grid):
            centres[row, col] = (snap(col * unit.pitch + half), snap(row * unit.pitch + half))

    # Units through the kit's generator
    layout.comment("PNP units")
    for row, col in sorted(centres):
        layout.device(model(size), f"Q_{row}_{col}", col * unit.pitch, row * unit.pitch)

    # Base to collector in every unit, emitter to base in every dummy
    layout.comment("base and dummy emitter ties")
    for row, col in sorted(centres):
        unit.tie(layout, col * unit.pitch, row * unit.pitch, plan[row][col] == "D")

    # Guard ring, with a strap to the unit collectors on each side
    inner = Box(0, 0, span, span).grown(RING_GAP)
    ring = tap_ring.draw_ptap(layout, inner, "VSS", port=3)
    middle = span / 2
    reach = (unit.collector_li[0] + unit.collector_li[1]) / 2
    for strap in (Box(middle - 0.5, inner.y0 - 0.1, middle + 0.5, reach),
                  Box(middle - 0.5, span - reach, middle + 0.5, inner.y1 + 0.1),
                  Box(inner.x0 - 0.1, middle - 0.5, reach, middle + 0.5),
                  Box(span - reach, middle - 0.5, inner.x1 + 0.1, middle + 0.5)):
        layout.paint("li", strap)

    # Emitter tracks on metal2: E2 leaves north, E1 leaves south
    layout.comment("emitter tracks")
    outer = Box(*ring["outer_um"])
    bus = Box(0, outer.y1 + 0.40, span, outer.y1 + 0.90)
    tracks: dict[str, list[tuple[float, list[float]]]] = {"E1": [], "E2": []}
    for col in range(grid):
        nets = {plan[row][col] for row in range(grid)} - {"D"}
        cx = centres[0, col][0]
        for role in sorted(nets):
            offset = 0.0 if len(nets) == 1 else (-TRACK_OFFSET if role == "Q1" else TRACK_OFFSET)
            rows = [centres[row, col][1] for row in range(grid) if plan[row][col] == role]
            tracks[NETS[role]].append((cx + offset, rows))
    low = outer.y0 - 0.90
    for net, lines in tracks.items():
        for x, rows in lines:
            top = bus.y1 if net == "E2" else max(rows) + TRACK / 2 + TRACK_END
            bottom = low if net == "E1" else min(rows) - TRACK / 2 - TRACK_END
            layout.paint("m2", Box(x - TRACK / 2, bottom, x + TRACK / 2, top))
            for y in rows:
                layout.paint("via1", Box(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))
    east = max(x for x, _ in tracks["E2"]) + TRACK / 2
    west = min(x for x, _ in tracks["E2"]) - TRACK / 2
    layout.paint("m2", Box(west, bus.y0, east, bus.y1))

    # Ports on metal in the top cell
    e1 = tracks["E1"][0][0]
    layout.label("E1", "m2", Box(e1 - 0.1, low + 0.05, e1 + 0.1, low + 0.35), port=1)
    layout.label("E2", "m2", Box(middle - 0.1, bus.y0 + 0.1, middle + 0.1, bus.y1 - 0.1), port=2)

    devices = {}
    for role in ("Q1", "Q2"):
        points = [centres[key] for key in sorted(centres) if plan[key[0]][key[1]] == role]
        devices[role] = {"net": NETS[role], "units": len(points), "centroid_um": _centroid(points)}
    return {
        "primitive": "pnp_array",
        "model": model(size),
        "grid": {"rows": grid, "cols": grid, "pitch_um": unit.pitch, "origin_um": list(centres[0, 0])},
        "units": [{"row": row, "col": col, "device": plan[row][col], "centre_um": list(centres[row, col])}
                  for row, col in sorted(centres)],
        "devices": devices,
        "ratio": {"device": "Q2", "to": "Q1", "value": RATIO},
        "common_centroid": ["Q1", "Q2"],
        "centroid_tolerance_um": CENTROID_TOLERANCE_UM,
        "dummies": {"count": sum(line.count("D") for line in plan), "net": "VSS"},
        "terminals": {"base": "VSS", "collector": "VSS"},
        "rings": [ring],
    }


def netlist(cell: str, size: str, plan: list[list[str]]) -> str:
    lines = []
    for row, line in enumerate(plan):
        for col, role in enumerate(line):
            name = "XQ1" if role == "Q1" else f"X{role}_{row}_{col}"
            lines.append(f"{name} VSS VSS {NETS[role]} {model(size)}")
    return cellfiles.subcircuit(cell, ["E1", "E2", "VSS"], lines,
                                f"{RATIO}:1 PNP array of {model(size)}, Q1 at the centre, dummies on the outer ring")


def build(out: Path, size: str = "W3p40L3p40") -> str:
    if size not in UNITS:
        raise ValueError(f"no kit PNP of size {size}; the kit has {', '.join(UNITS)}")
    cell = cell_name(size)
    plan = roles()
    layout = Layout(cell)
    record = draw(layout, size, plan)
    ports = [("E1", "inout", "met2"), ("E2", "inout", "met2"), ("VSS", "inout", "met1")]
    cellfiles.write(out, layout, netlist(cell, size, plan), ports, record)
    return cell


CELLS = {cell_name(size): (lambda out, size=size: build(out, size)) for size in UNITS}
