"""Common-centroid input pair."""

from __future__ import annotations

import dataclasses
from pathlib import Path

from cliprim import cellfiles
from cliprim.magic import Box, Layout, snap
from cliprim.primitives import tap_ring

MODEL = "sky130_fd_pr__pfet_01v8_lvt"
L_MIN = 0.35
W_MIN = 0.42

# Refuse smaller units, although the kit allows them: the gate via stack needs L of 0.7 um between the
# drain and source lines, and narrower units break the metal1 area rule
DRAWN_L_MIN = 0.7
DRAWN_W_MIN = 1.0

# Refuse wider units too, whose diffusion lies more than 15 um from the ring or the strip (LU.3). A pair of
# W 13.5 um passed DRC and one of W 14.5 um failed
DRAWN_W_MAX = 13.5

# One group of the inner rows from the bottom, repeated along each row inside a ring of dummies
PATTERN = ["BAAB", "ABBA"]

GAP_X = 0.50
# Widen every row gap, not only the one that holds the n-tap strip, so that the rows keep one pitch. With a
# gap of 0.6 um the strip's metal1 fails the metal1 spacing to the gate contacts, and 0.7 um passed
GAP_Y = 0.80
RING_GAP = 0.60
TRACK = 0.30
VIA1 = 0.26
GATE_TRACK = 0.34
ROUTE = 0.34
CENTROID_TOLERANCE_UM = 0.01
NETS = {"A": {"gate": "INP", "drain": "DA"}, "B": {"gate": "INN", "drain": "DB"}}
SOURCE = "S"
WELL = "W"
PORTS = ["INP", "INN", "DA", "DB", SOURCE, WELL]


@dataclasses.dataclass(frozen=True)
class Unit:
    """One kit pfet of one finger, without its own guard ring, in um from its lower left corner.

    The offsets are those of the kit generator's drawing: the drain contact on the left, the
    source contact on the right, and a poly contact strip with metal1 along the top and bottom."""

    w: float
    l: float

    @property
    def width(self) -> float:
        return snap(self.l + 0.94)

    @property
    def height(self) -> float:
        return snap(self.w + 1.0)

    @property
    def drain_x(self) -> float:
        return 0.325

    @property
    def source_x(self) -> float:
        return snap(self.l + 0.615)

    @property
    def strip(self) -> tuple[float, float]:
        """Bottom and top of the source and drain metal1."""
        return 0.5, snap(self.w + 0.5)

    @property
    def gate_y(self) -> tuple[float, float]:
        """Centres of the bottom and top gate strips."""
        return 0.18, snap(self.height - 0.18)

    @property
    def pitch(self) -> tuple[float, float]:
        return snap(self.width + GAP_X), snap(self.height + GAP_Y)


def roles(groups: int = 1) -> list[list[str]]:
    """Device of every grid place, rows from the bottom: ABBA over BAAB, groups times along each row,
    inside a ring of dummies."""
    if groups < 1:
        raise ValueError(f"the pair needs at least one group of four units a row, not {groups}")
    inner = [line * groups for line in PATTERN]
    plan = [["D"] * (len(inner[0]) + 2) for _ in range(len(inner) + 2)]
    for row, line in enumerate(inner, 1):
        for col, role in enumerate(line, 1):
            plan[row][col] = role
    return plan


def cell_name(kind: str) -> str:
    return f"input_pair_lvt_{kind}"


def _centroid(points: list[tuple[float, float]]) -> list[float]:
    return [snap(sum(p[0] for p in points) / len(points)), snap(sum(p[1] for p in points) / len(points))]


def _via_stack(layout: Layout, x: float, y: float) -> None:
    layout.paint("m1", Box(x - 0.2, y - 0.16, x + 0.2, y + 0.16))
    layout.paint("m2", Box(x - 0.2, y - 0.14, x + 0.2, y + 0.14))
    layout.paint("via1", Box(x - 0.13, y - 0.13, x + 0.13, y + 0.13))
    layout.paint("via2", Box(x - 0.14, y - 0.14, x + 0.14, y + 0.14))


def _track_via2(layout: Layout, x: float, y: float) -> None:
    layout.paint("via2", Box(x - 0.14, y - 0.14, x + 0.14, y + 0.14))


def _dummy_ties(layout: Layout, unit: Unit, x0: float, y0: float, side: str) -> None:
    """Shorts gate, drain and source of a dummy on metal1 and straps it to the ring on one side."""
    left, right = x0 + unit.drain_x - 0.115, x0 + unit.source_x + 0.115
    bottom, top = y0 + 0.065, y0 + unit.height - 0.065
    layout.paint("m1", Box(left, bottom, right, bottom + 0.23))
    layout.paint("m1", Box(left, top - 0.23, right, top))
    layout.paint("m1", Box(left, bottom, left + 0.23, top))
    layout.paint("m1", Box(right - 0.23, bottom, right, top))
    middle_x, middle_y = x0 + unit.width / 2, y0 + unit.height / 2
    reach = RING_GAP + 0.1
    strap = {
        "south": Box(middle_x - 0.2, y0 - reach, middle_x + 0.2, bottom + 0.1),
        "north": Box(middle_x - 0.2, top - 0.1, middle_x + 0.2, y0 + unit.height + reach),
        "west": Box(x0 - reach, middle_y - 0.2, left + 0.1, middle_y + 0.2),
        "east": Box(right - 0.1, middle_y - 0.2, x0 + unit.width + reach, middle_y + 0.2),
    }[side]
    layout.paint("m1", strap)


def _tap_strip(layout: Layout, inner: Box, y: float, net: str) -> dict:
    """Draws an n-tap strip (tap, li1, metal1) across the ring's inside at height y, butted to the ring at both ends."""
    half = tap_ring.TAP_WIDTH / 2
    strip = Box(inner.x0, snap(y - half), inner.x1, snap(y + half))
    diffusion, contact = tap_ring.TAPS["ntap"]
    cut = tap_ring.CONTACT_WIDTH / 2
    layout.comment(f"n-tap strip on {net}")
    layout.paint(diffusion, strip)
    layout.paint(contact, Box(strip.x0 + tap_ring.CONTACT_CORNER, y - cut, strip.x1 - tap_ring.CONTACT_CORNER, y + cut))
    layout.paint("li", Box(strip.x0 - tap_ring.LI_INSET, strip.y0 + tap_ring.LI_INSET,
                           strip.x1 + tap_ring.LI_INSET, strip.y1 - tap_ring.LI_INSET))
    layout.paint("mcon", Box(strip.x0 + tap_ring.MCON_CORNER, y - cut, strip.x1 - tap_ring.MCON_CORNER, y + cut))
    layout.paint("m1", strip)
    return {"kind": "ntap", "layers": list(tap_ring.LAYERS), "net": net, "box_um": strip.as_list()}


def draw(layout: Layout, w: float, l: float, plan: list[list[str]]) -> dict:
    unit = Unit(w, l)
    rows, cols = len(plan), len(plan[0])
    pitch_x, pitch_y = unit.pitch
    span = Box(0, 0, (cols - 1) * pitch_x + unit.width, (rows - 1) * pitch_y + unit.height)
    corner = {(row, col): (snap(col * pitch_x), snap(row * pitch_y)) for row in range(rows) for col in range(cols)}
    centres = {key: (snap(x + unit.width / 2), snap(y + unit.height / 2)) for key, (x, y) in corner.items()}
    active = sorted(key for key in corner if plan[key[0]][key[1]] != "D")

    # Draw ring and well first, so that the units are painted over the well
    inner = span.grown(RING_GAP)
    ring = tap_ring.draw_ntap(layout, inner, WELL, port=PORTS.index(WELL) + 1)
    outer = Box(*ring["outer_um"])

    # Run a tap strip through the gap between the active rows, which the ring alone leaves more than 15 um
    # from the middle of a wide pair (LU.3)
    active_rows = sorted({row for row, line in enumerate(plan) if any(role != "D" for role in line)})
    if len(active_rows) != 2:
        raise ValueError(f"the pair is drawn for two active rows, not {len(active_rows)}")
    low_row = active_rows[0]
    strips = [_tap_strip(layout, inner, snap(low_row * pitch_y + unit.height + GAP_Y / 2), WELL)]

    # Place the units through the kit's generator
    layout.comment("pfet units")
    params = {"w": w, "l": l, "nf": 1, "m": 1, "guard": 0}
    for row, col in sorted(corner):
        layout.device(MODEL, f"M_{row}_{col}", *corner[row, col], params=params, flatten=True)

    # Tie the dummies to the ring
    layout.comment("dummy ties")
    for (row, col), (x0, y0) in sorted(corner.items()):
        if plan[row][col] != "D":
            continue
        side = "south" if row == 0 else "north" if row == rows - 1 else "west" if col == 0 else "east"
        _dummy_ties(layout, unit, x0, y0, side)

    # Set the route levels outside the ring
    north = [snap(outer.y1 + 0.6), snap(outer.y1 + 1.4)]
    south = [snap(outer.y0 - 0.6), snap(outer.y0 - 1.4), snap(outer.y0 - 2.2)]
    west = [snap(outer.x0 - 0.6), snap(outer.x0 - 1.5)]
    east = [snap(outer.x1 + 0.6), snap(outer.x1 + 1.5)]
    top_row = max(row for row, _ in active)
    drain_end = {("B", "north"): north[0], ("A", "north"): north[1], ("A", "south"): south[0], ("B", "south"): south[1]}

    # Take the drains out on metal2, the upper row northwards and the lower row southwards
    layout.comment("drain lines")
    strip_low, strip_high = unit.strip
    drain_ends: dict[str, list[tuple[float, float]]] = {"A": [], "B": []}
    for row, col in active:
        role = plan[row][col]
        x0, y0 = corner[row, col]
        x = x0 + unit.drain_x
        layout.paint("via1", Box(x - VIA1 / 2, y0 + strip_low + 0.1, x + VIA1 / 2, y0 + strip_high - 0.1))
        heading = "north" if row == top_row else "south"
        end = drain_end[role, heading]
        if heading == "north":
            layout.paint("m2", Box(x - TRACK / 2, y0 + strip_low, x + TRACK / 2, end + 0.2))
        else:
            layout.paint("m2", Box(x - TRACK / 2, end - 0.2, x + TRACK / 2, y0 + strip_high))
        _track_via2(layout, x, end)
        drain_ends[role].append((x, end))

    # Join the drains on metal3 routes and verticals beside the ring
    layout.comment("drain routes")
    for role, vertical, low, high in (("A", east[1], south[0], north[1]), ("B", west[1], south[1], north[0])):
        for level in sorted({end for _, end in drain_ends[role]}):
            xs = [x for x, end in drain_ends[role] if end == level] + [vertical]
            layout.paint("m3", Box(min(xs) - ROUTE / 2, level - ROUTE / 2, max(xs) + ROUTE / 2, level + ROUTE / 2))
        layout.paint("m3", Box(vertical - ROUTE / 2, low - ROUTE / 2, vertical + ROUTE / 2, high + ROUTE / 2))
        net = NETS[role]["drain"]
        middle = (low + high) / 2
        layout.label(net, "m3", Box(vertical - 0.1, middle - 0.1, vertical + 0.1, middle + 0.1), port=PORTS.index(net) + 1)

    # Run the sources on metal2 down to a bus below the ring
    layout.comment("source lines")
    source_columns = sorted({col for _, col in active})
    for col in source_columns:
        rows_here = [row for row, other in active if other == col]
        x = corner[0, col][0] + unit.source_x
        for row in rows_here:
            y0 = corner[row, col][1]
            layout.paint("via1", Box(x - VIA1 / 2, y0 + strip_low + 0.1, x + VIA1 / 2, y0 + strip_high - 0.1))
        top = corner[max(rows_here), col][1] + strip_high
        layout.paint("m2", Box(x - TRACK / 2, south[2] - TRACK / 2, x + TRACK / 2, top))
    first = corner[0, source_columns[0]][0] + unit.source_x
    last = corner[0, source_columns[-1]][0] + unit.source_x
    layout.paint("m2", Box(first - TRACK / 2, south[2] - TRACK / 2, last + TRACK / 2, south[2] + TRACK / 2))
    layout.label(SOURCE, "m2", Box(span.width / 2 - 0.1, south[2] - 0.08, span.width / 2 + 0.1, south[2] + 0.08),
                 port=PORTS.index(SOURCE) + 1)

    # Join the gates on metal3 along each row, A from the top strips to the west and B from the bottom strips to the east
    layout.comment("gate tracks")
    port_top = north[1] + 0.8
    for role, strip, vertical in (("A", 1, west[0]), ("B", 0, east[0])):
        levels = []
        for row in sorted({row for row, _ in active}):
            xs = [corner[row, col][0] + unit.width / 2 for other, col in active if other == row and plan[row][col] == role]
            if not xs:
                continue
            y = corner[row, 0][1] + unit.gate_y[strip]
            for x in xs:
                _via_stack(layout, x, y)
            xs.append(vertical)
            layout.paint("m3", Box(min(xs) - 0.2, y - GATE_TRACK / 2, max(xs) + 0.2, y + GATE_TRACK / 2))
            _track_via2(layout, vertical, y)
            levels.append(y)
        layout.paint("m2", Box(vertical - 0.15, min(levels) - 0.2, vertical + 0.15, port_top))
        net = NETS[role]["gate"]
        layout.label(net, "m2", Box(vertical - 0.1, port_top - 0.35, vertical + 0.1, port_top - 0.05),
                     port=PORTS.index(net) + 1)

    devices = {}
    for role in NETS:
        points = [centres[key] for key in active if plan[key[0]][key[1]] == role]
        devices[role] = {**NETS[role], "units": len(points), "centroid_um": _centroid(points)}
    return {
        "primitive": "input_pair",
        "model": MODEL,
        "unit": {"w_um": w, "l_um": l},
        "grid": {"rows": rows, "cols": cols, "pitch_um": [pitch_x, pitch_y], "origin_um": list(centres[0, 0])},
        "units": [{"row": row, "col": col, "device": plan[row][col], "centre_um": list(centres[row, col])}
                  for row, col in sorted(centres)],
        "devices": devices,
        "common_centroid": list(NETS),
        "centroid_tolerance_um": CENTROID_TOLERANCE_UM,
        "dummies": {"count": sum(line.count("D") for line in plan), "net": WELL},
        "terminals": {"source": SOURCE, "bulk": WELL},
        "tap_strips": strips,
        "rings": [ring],
    }


def netlist(cell: str, w: float, l: float, plan: list[list[str]]) -> str:
    upper = "".join(role for role in plan[-2] if role != "D")
    lower = "".join(role for role in plan[1] if role != "D")
    lines = []
    for row, line in enumerate(plan):
        for col, role in enumerate(line):
            if role == "D":
                nets = [WELL] * 4
            else:
                nets = [NETS[role]["drain"], NETS[role]["gate"], SOURCE, WELL]
            lines.append(f"XM{role}_{row}_{col} {' '.join(nets)} {MODEL} w={w:g} l={l:g}")
    return cellfiles.subcircuit(cell, PORTS, lines,
                                f"common-centroid pair of {MODEL}, W {w:g} um, L {l:g} um, "
                                f"{upper} over {lower} inside a ring of dummies")


def build(out: Path, cell: str, w: float, l: float, groups: int = 1) -> str:
    if l < L_MIN or w < W_MIN:
        raise ValueError(f"{MODEL} needs W of at least {W_MIN} um and L of at least {L_MIN} um, not W {w} L {l}")
    if l < DRAWN_L_MIN or w < DRAWN_W_MIN:
        raise ValueError(f"the pair is drawn for units of at least W {DRAWN_W_MIN} um and L {DRAWN_L_MIN} um, "
                         f"not W {w} L {l}")
    if w > DRAWN_W_MAX:
        raise ValueError(f"the pair is drawn for units of at most W {DRAWN_W_MAX} um, not W {w}")
    plan = roles(groups)
    layout = Layout(cell)
    record = draw(layout, w, l, plan)
    ports = [("INP", "input", "met2"), ("INN", "input", "met2"), ("DA", "inout", "met3"), ("DB", "inout", "met3"),
             (SOURCE, "inout", "met2"), (WELL, "inout", "met1")]
    cellfiles.write(out, layout, netlist(cell, w, l, plan), ports, record)
    return cell


# Unit W and L in um, and groups a row. The pair of 8 units a device of W 10 um and L 4 um is the one that the
# mismatch study chose; the amplifier takes twice that area, because the error gain of bgr is 13, not 9
SIZES = {"amp": (10.0, 4.0, 2), "small": (2.0, 1.0, 1), "large": (10.0, 4.0, 4)}

CELLS = {cell_name(kind): (lambda out, kind=kind: build(out, cell_name(kind), *SIZES[kind])) for kind in SIZES}
