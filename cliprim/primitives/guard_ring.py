"""Guard rings."""

from __future__ import annotations

from pathlib import Path

from cliprim import cellfiles
from cliprim.magic import Box, Layout, snap
from cliprim.primitives import pnp_array, res_string
from cliprim.primitives.tap_ring import CONTACT_GAP, LAYERS, TAP_WIDTH, draw_ptap, draw_tap, sides

# Deep n-well ring in um: the PDK's dnwell enclosure of the n-well hole (nwell.6) and n-well overlap
# of the dnwell edge outside it (nwell.5a)
DNW_INSIDE = 1.03
DNW_OUTSIDE = 0.40
DNW_LAYERS = ["dnwell", "nwell", *LAYERS]


def draw_dnw(layout: Layout, inner: Box, net: str = "VDD", port: int | None = None) -> dict:
    """Deep n-well under inner, closed by an n-well ring that carries an n-tap ring (tap, li1, metal1) on net."""
    deep = inner.grown(DNW_INSIDE)
    outer = deep.grown(DNW_OUTSIDE)
    width = snap(DNW_INSIDE + DNW_OUTSIDE)
    layout.comment(f"deep n-well ring on {net}")
    layout.paint("dnwell", deep)
    for side in sides(inner, width):
        layout.paint("nwell", side)

    # Centre the n-tap ring in the n-well ring, whose own n-well it uses
    draw_tap(layout, inner.grown(snap((width - TAP_WIDTH) / 2)), "ntap", net, port, well=False)
    return {
        "kind": "dnw",
        "layers": list(DNW_LAYERS),
        "net": net,
        "closed": True,
        "inner_um": inner.as_list(),
        "outer_um": outer.as_list(),
        "width_um": width,
        "contact_gap_um": CONTACT_GAP,
    }


def build(out: Path, cell: str = "guard_ring_ptap", size: str = "W0p68L0p68") -> str:
    """A p-tap ring around one diode-connected kit PNP, which gives LVS a device to hold the ring to."""
    unit = pnp_array.UNITS[size]
    layout = Layout(cell)
    layout.comment("enclosed PNP unit")
    layout.device(pnp_array.model(size), "Q_0_0", 0.0, 0.0)
    unit.tie(layout, 0.0, 0.0, dummy=False)
    middle = unit.size / 2
    left = sum(unit.collector_li) / 2

    inner = Box(0.0, 0.0, unit.size, unit.size).grown(pnp_array.RING_GAP)
    ring = draw_ptap(layout, inner, "VSS", port=2)
    layout.paint("li", Box(middle - 0.5, inner.y0 - 0.1, middle + 0.5, left))

    # Emitter out on metal2 across the ring
    outer = Box(*ring["outer_um"])
    track = Box(middle - 0.13, outer.y0 - 0.9, middle + 0.13, middle + 0.23)
    layout.paint("m2", track)
    layout.paint("via1", Box(middle - 0.13, middle - 0.13, middle + 0.13, middle + 0.13))
    layout.label("E", "m2", Box(track.x0 + 0.03, track.y0 + 0.05, track.x1 - 0.03, track.y0 + 0.35), port=1)

    record = {"primitive": "guard_ring", "rings": [ring]}
    spice = cellfiles.subcircuit(cell, ["E", "VSS"], [f"XQ VSS VSS E {pnp_array.model(size)}"],
                                 f"p-tap ring around one {pnp_array.model(size)}")
    cellfiles.write(out, layout, spice, [("E", "inout", "met2"), ("VSS", "inout", "met1")], record)
    return cell


# Geometry of the deep n-well cells in um
PWELL_GAP = 0.50
EXIT_LENGTH = 1.20
VIA_PAD = 0.04
TRACK = 0.26


def dnw_cell_name(length: float) -> str:
    return f"guard_ring_dnw_L{length:.2f}".replace(".", "p")


def build_dnw(out: Path, length: float, cell: str | None = None) -> str:
    """A deep n-well ring on VNW around one xhigh poly resistor, whose substrate is the isolated p-well VPW."""
    cell = cell or dnw_cell_name(length)
    model = res_string.MODEL
    height = snap(2 * res_string.HEAD + length - res_string.BODY_TRIM)
    middle = snap(res_string.WIDTH / 2)
    layout = Layout(cell)
    layout.comment("resistor unit in the isolated p-well")
    layout.device(model, "R_0", 0.0, 0.0,
                  {"w": f"{res_string.WIDTH:.2f}", "l": f"{length:.2f}", "guard": 0, "nx": 1}, flatten=True)

    # Tap the isolated p-well with a p-tap ring, then close the deep n-well around it
    well_ring = draw_ptap(layout, Box(0.0, 0.0, res_string.WIDTH, height).grown(res_string.RING_GAP), "VPW", port=3)
    ring = draw_dnw(layout, Box(*well_ring["outer_um"]).grown(PWELL_GAP), "VNW", port=4)
    outer = Box(*ring["outer_um"])

    # Ends out on metal2, R1 south from the bottom head and R2 north from the top head
    layout.comment("resistor ends")
    head = res_string.HEAD_METAL + res_string.HEAD / 2
    for net, y, tip in (("R1", head, outer.y0 - EXIT_LENGTH), ("R2", height - head, outer.y1 + EXIT_LENGTH)):
        pad = Box(middle - TRACK / 2, y - TRACK / 2, middle + TRACK / 2, y + TRACK / 2)
        layout.paint("m1", pad.grown(VIA_PAD))
        layout.paint("m2", pad.grown(VIA_PAD))
        layout.paint("via1", pad)
        layout.paint("m2", Box(middle - TRACK / 2, min(y, tip), middle + TRACK / 2, max(y, tip)))
        inward = 0.05 if tip < y else -0.35
        layout.label(net, "m2", Box(middle - 0.08, tip + inward, middle + 0.08, tip + inward + 0.30),
                     port=1 if net == "R1" else 2)

    record = {"primitive": "guard_ring", "rings": [well_ring, ring]}
    spice = cellfiles.subcircuit(cell, ["R1", "R2", "VPW", "VNW"], [f"XR R1 R2 VPW {model} l={length:.2f}"],
                                 f"deep n-well ring on VNW around one {model} of l={length:.2f} in the isolated p-well VPW")
    cellfiles.write(out, layout, spice, [("R1", "inout", "met2"), ("R2", "inout", "met2"),
                                         ("VPW", "inout", "met1"), ("VNW", "inout", "met1")], record)
    return cell


# Library cells: the p-tap ring, and the deep n-well ring at the core's unit length and a shorter one
DNW_LENGTHS = [5.30, 3.00]

CELLS = {"guard_ring_ptap": lambda out: build(out),
         **{dnw_cell_name(length): (lambda out, length=length: build_dnw(out, length)) for length in DNW_LENGTHS}}
