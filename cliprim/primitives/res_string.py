"""Interdigitated resistor string."""

from __future__ import annotations

import dataclasses
from pathlib import Path

from cliprim import cellfiles
from cliprim.magic import Box, Layout, snap
from cliprim.primitives import tap_ring

MODEL = "sky130_fd_pr__res_xhigh_po_1p41"
DUMMY = "D"
DUMMY_NET = "VSS"

# Unit geometry in um, as the kit's generator draws it with its guard ring off
WIDTH = 1.41
HEAD = 2.16
BODY_TRIM = 0.16
HEAD_METAL = 0.03
PITCH = 2.00
NARROW = 0.35

# Wiring above and below the row
TRACK = 0.26
TRACK_START = 0.60
TRACK_PITCH = 0.60
TRACK_SPACE = 0.30
VIA_PAD = 0.04
EXIT_LENGTH = 1.20
RING_GAP = 0.75
CENTROID_TOLERANCE_UM = 0.01

# The core's unit: 2000 ohm/sq over 5.30 um by 1.41 um, plus two heads, is about 7.9 kohm
CORE_LENGTH = 5.30


@dataclasses.dataclass(frozen=True)
class Unit:
    """One unit width and the geometry that the kit's generator draws for it."""

    width: float
    head: float
    body_trim: float
    head_metal: float
    pitch: float

    @property
    def model(self) -> str:
        return model_name(self.width)


def model_name(width: float) -> str:
    """The width-specific model, which Magic extracts and netgen keeps apart from the generic one."""
    return f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")


# The kit steps the narrow unit at 0.83 um. A tap stub half a pitch from a column needs 0.96 um to keep
# metal1 spacing to the via pads, so the narrow string uses 1.00 um.
UNITS = {
    WIDTH: Unit(WIDTH, HEAD, BODY_TRIM, HEAD_METAL, PITCH),
    NARROW: Unit(NARROW, 2.16, 0.16, 0.03, 1.00),
}


@dataclasses.dataclass(frozen=True)
class Link:
    """One series connection, or one port stub, at one end of the row."""

    side: str
    left: float
    right: float
    net: str


def order(units: dict[str, int]) -> list[str]:
    """A palindromic order of the resistors' units, with one dummy at each end."""
    if not units:
        raise ValueError("a resistor string needs at least one resistor")
    for name, count in units.items():
        if not name.isalpha() or not name.isupper() or name == DUMMY:
            raise ValueError(f"resistor name {name!r} must be capital letters and not {DUMMY}")
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"resistor {name} needs a whole number of units, at least 1")
    odd = [name for name, count in units.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"resistors {', '.join(odd)} have odd unit counts; only one resistor can take the "
                         "centre unit, so these resistors cannot share a centroid")

    # Spread each resistor's half over the half row, the odd unit at the centre
    keys = []
    for index, (name, count) in enumerate(units.items()):
        half = count // 2
        keys += [((step + 0.5) / half, index, name) for step in range(half)]
    half_row = [name for _, _, name in sorted(keys)]
    return [DUMMY, *half_row, *odd, *reversed(half_row), DUMMY]


def cell_name(units: dict[str, int], length: float, width: float = WIDTH) -> str:
    counts = "".join(f"{name}{count}" for name, count in units.items())
    narrow = "" if width == WIDTH else f"_W{width:.2f}"
    return f"res_string_{counts}_L{length:.2f}{narrow}".replace(".", "p")


def end_ports(name: str) -> tuple[str, str]:
    return f"R{name}1", f"R{name}2"


def tap_port(name: str, after: int) -> str:
    return f"T{name}{after}"


def _chains(plan: list[str]) -> dict[str, list[int]]:
    chains: dict[str, list[int]] = {}
    for position, role in enumerate(plan):
        if role != DUMMY:
            chains.setdefault(role, []).append(position)
    return dict(sorted(chains.items()))


def _levels(links: list[Link]) -> dict[Link, int]:
    """Track levels of one side, greedy over the links sorted by their left end."""
    ends: list[float] = []
    levels = {}
    for link in sorted(links, key=lambda link: (link.left, link.right)):
        for level, end in enumerate(ends):
            if end + TRACK_SPACE + TRACK < link.left:
                ends[level] = link.right
                levels[link] = level
                break
        else:
            levels[link] = len(ends)
            ends.append(link.right)
    return levels


def _via(layout: Layout, x: float, y: float) -> None:
    """A via1 with metal around it, so that the cut is enclosed 0.085 um on every side."""
    pad = Box(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
    layout.paint("m1", pad.grown(VIA_PAD))
    layout.paint("m2", pad.grown(VIA_PAD))
    layout.paint("via1", pad)


def draw(layout: Layout, plan: list[str], length: float, taps: list[tuple[str, int]], unit: Unit = UNITS[WIDTH]) -> dict:
    body = snap(length - unit.body_trim)
    height = snap(2 * unit.head + body)
    top_metal = height - unit.head_metal - unit.head / 2
    bottom_metal = unit.head_metal + unit.head / 2
    column = {position: snap(position * unit.pitch + unit.width / 2) for position in range(len(plan))}
    chains = _chains(plan)

    # Units through the kit's generator, every resistor before any metal
    layout.comment("resistor units")
    for position in range(len(plan)):
        layout.device(unit.model, f"R_{position}", position * unit.pitch, 0.0,
                      {"w": f"{unit.width:.2f}", "l": f"{length:.2f}", "guard": 0, "nx": 1}, flatten=True)

    # Series links: link k joins chain units k and k+1, on top for even k
    links: list[Link] = []
    stubs: dict[Link, list[float]] = {}
    exits: list[tuple[Link, float, str]] = []
    nodes: dict[str, list[str]] = {}
    tap_at = {(name, after): tap_port(name, after) for name, after in taps}
    for name, chain in chains.items():
        first, last = end_ports(name)
        nets = [first] + [tap_at.get((name, step), f"{name}_{step}") for step in range(1, len(chain))] + [last]
        nodes[name] = nets
        for step in range(len(chain) - 1):
            left, right = sorted((column[chain[step]], column[chain[step + 1]]))
            link = Link("top" if step % 2 == 0 else "bottom", left, right, nets[step + 1])
            links.append(link)
            stubs[link] = [column[chain[step]], column[chain[step + 1]]]
            if (name, step + 1) in tap_at:
                exits.append((link, snap(left + unit.pitch / 2), link.net))

        # The free head of the last unit is on top after an even number of links
        end_side = "bottom" if len(chain) % 2 == 0 else "top"
        for side, position, net in (("bottom", chain[0], first), (end_side, chain[-1], last)):
            link = Link(side, column[position], column[position], net)
            stubs[link] = [column[position]]
            exits.append((link, column[position], net))
    levels = {side: _levels([link for link in links if link.side == side]) for side in ("top", "bottom")}
    count = {side: max(levels[side].values(), default=-1) + 1 for side in levels}
    reach = {side: TRACK_START + count[side] * TRACK_PITCH for side in levels}

    def level_y(side: str, level: float) -> float:
        if side == "top":
            return snap(height + TRACK_START + level * TRACK_PITCH)
        return snap(-TRACK_START - level * TRACK_PITCH)

    def exit_y(side: str) -> float:
        return snap(height + reach[side]) if side == "top" else snap(-reach[side])

    # Tracks on metal2, stubs from the heads on metal1
    layout.comment("series tracks")
    for link in links:
        y = level_y(link.side, levels[link.side][link])
        layout.paint("m2", Box(link.left - TRACK / 2, y - TRACK / 2, link.right + TRACK / 2, y + TRACK / 2))
        for x in stubs[link]:
            head = top_metal if link.side == "top" else bottom_metal
            layout.paint("m1", Box(x - TRACK / 2, min(head, y), x + TRACK / 2, max(head, y)))
            _via(layout, x, y)

    # Ends and taps leave on metal1 to the outer edge, then on metal2 across the ring
    outer_y = {"top": exit_y("top"), "bottom": exit_y("bottom")}
    span = Box(0.0, outer_y["bottom"] - TRACK / 2, column[len(plan) - 1] + unit.width / 2, outer_y["top"] + TRACK / 2)
    inner = span.grown(RING_GAP)
    ring_outer = inner.grown(tap_ring.TAP_WIDTH)
    layout.comment("end and tap stubs")
    ports: list[tuple[str, str, str]] = []
    exit_of: dict[str, tuple[float, float]] = {}
    for link, x, net in exits:
        side = link.side
        if link in levels[side]:
            start = level_y(side, levels[side][link])
        else:
            start = top_metal if side == "top" else bottom_metal
        end = outer_y[side]
        layout.paint("m1", Box(x - TRACK / 2, min(start, end), x + TRACK / 2, max(start, end)))
        if link in levels[side]:
            _via(layout, x, start)
        _via(layout, x, end)
        tip = ring_outer.y1 + EXIT_LENGTH if side == "top" else ring_outer.y0 - EXIT_LENGTH
        layout.paint("m2", Box(x - TRACK / 2, min(end, tip), x + TRACK / 2, max(end, tip)))
        exit_of[net] = (x, tip)

    # Dummy heads straight to the ring's metal1
    layout.comment("dummy ties")
    for position, role in enumerate(plan):
        if role == DUMMY:
            x = column[position]
            layout.paint("m1", Box(x - TRACK / 2, inner.y0 - 0.10, x + TRACK / 2, bottom_metal))
            layout.paint("m1", Box(x - TRACK / 2, top_metal, x + TRACK / 2, inner.y1 + 0.10))

    # Ports: both ends of each resistor, then the taps, then VSS on the ring
    names = [net for name in chains for net in end_ports(name)] + [tap_port(name, after) for name, after in taps]
    for number, net in enumerate(names, 1):
        x, tip = exit_of[net]
        inward = -0.35 if tip > 0 else 0.05
        layout.label(net, "m2", Box(x - 0.08, tip + inward, x + 0.08, tip + inward + 0.30), port=number)
        ports.append((net, "inout", "met2"))
    ring = tap_ring.draw_ptap(layout, inner, DUMMY_NET, port=len(names) + 1)
    ports.append((DUMMY_NET, "inout", "met1"))

    centre_y = snap(unit.head + body / 2)
    centres = {position: (column[position], centre_y) for position in range(len(plan))}
    resistors = {}
    for name, chain in chains.items():
        points = [centres[position] for position in chain]
        resistors[name] = {"units": len(chain), "ports": list(end_ports(name)),
                           "centroid_um": [snap(sum(x for x, _ in points) / len(points)),
                                           snap(sum(y for _, y in points) / len(points))]}
    record = {
        "primitive": "res_string",
        "model": unit.model,
        "unit": {"w_um": unit.width, "l_um": snap(length), "body_um": body},
        "row": {"pitch_um": unit.pitch, "origin_um": list(centres[0]), "count": len(plan)},
        "order": list(plan),
        "units": [{"position": position, "device": role, "centre_um": list(centres[position])}
                  for position, role in enumerate(plan)],
        "resistors": resistors,
        "common_centroid": list(chains) if len(chains) > 1 else [],
        "centroid_tolerance_um": CENTROID_TOLERANCE_UM,
        "dummies": {"count": plan.count(DUMMY), "net": DUMMY_NET},
        "taps": [{"net": tap_port(name, after), "resistor": name, "after_unit": after,
                  "between": [chains[name][after - 1], chains[name][after]],
                  "boundary_um": snap((column[chains[name][after - 1]] + column[chains[name][after]]) / 2)}
                 for name, after in taps],
        "rings": [ring],
    }
    return {"record": record, "ports": ports, "nodes": nodes}


def netlist(cell: str, plan: list[str], length: float, nodes: dict[str, list[str]], ports: list[str],
            model: str = MODEL) -> str:
    lines = []
    dummies = 0
    for name, nets in nodes.items():
        for step in range(len(nets) - 1):
            lines.append(f"X{name}{step + 1} {nets[step]} {nets[step + 1]} {DUMMY_NET} {model} l={length:.2f}")
    for role in plan:
        if role == DUMMY:
            dummies += 1
            lines.append(f"XD{dummies} {DUMMY_NET} {DUMMY_NET} {DUMMY_NET} {model} l={length:.2f}")
    counts = ", ".join(f"{name} {len(nets) - 1}" for name, nets in nodes.items())
    kind = "interdigitated string" if len(nodes) > 1 else "string"
    return cellfiles.subcircuit(cell, ports, lines,
                                f"{kind} of {model} units of l={length:.2f} ({counts}), a dummy at each end")


def build(out: Path, units: dict[str, int], length: float = CORE_LENGTH, taps: list[tuple[str, int]] = (),
          cell: str | None = None, width: float = WIDTH) -> str:
    if width not in UNITS:
        raise ValueError(f"no unit of width {width} um; the string draws {', '.join(f'{known:.2f}' for known in UNITS)} um")
    plan = order(units)
    if length < 0.50:
        raise ValueError(f"unit length {length} um is under the kit's 0.50 um")
    taps = list(taps)
    for name, after in taps:
        if name not in units or not 1 <= after < units[name]:
            raise ValueError(f"tap {name}{after} is not a boundary between two units of a resistor")
    if len(set(taps)) != len(taps):
        raise ValueError("a tap is listed twice")
    cell = cell or cell_name(units, length, width)
    layout = Layout(cell)
    drawn = draw(layout, plan, length, taps, UNITS[width])
    spice = netlist(cell, plan, length, drawn["nodes"], [name for name, _, _ in drawn["ports"]], UNITS[width].model)
    cellfiles.write(out, layout, spice, drawn["ports"], drawn["record"])
    return cell


# Library cells: the core's two-resistor unit string, and a shorter three-resistor string
LIBRARY = [
    ({"A": 2, "B": 4}, CORE_LENGTH, [("A", 1), ("B", 2)]),
    ({"A": 4, "B": 2, "C": 1}, 3.00, [("A", 2), ("B", 1)]),
]

CELLS = {cell_name(units, length): (lambda out, units=units, length=length, taps=taps: build(out, units, length, taps))
         for units, length, taps in LIBRARY}
