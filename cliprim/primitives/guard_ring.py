"""Guard rings."""

from __future__ import annotations

from pathlib import Path

from cliprim.magic import Box, Layout
from cliprim import cellfiles

# Ring geometry in um, as drawn by draw_ptap
TAP_WIDTH = 0.41
LI_INSET = 0.04
CONTACT_WIDTH = 0.17
CONTACT_CORNER = 0.30
MCON_CORNER = 0.50
LAYERS = ["tap", "li1", "met1"]


def sides(inner: Box, width: float) -> list[Box]:
    """The four sides of a ring of the given width around inner; bottom and top run the whole width."""
    outer = inner.grown(width)
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def _centre_strip(side: Box, width: float, corner: float, horizontal: bool) -> Box:
    if horizontal:
        middle = (side.y0 + side.y1) / 2
        return Box(side.x0 + corner, middle - width / 2, side.x1 - corner, middle + width / 2)
    middle = (side.x0 + side.x1) / 2
    return Box(middle - width / 2, side.y0 + corner, middle + width / 2, side.y1 - corner)


# Diffusion and contact of each kind of tap ring, as Magic names them
TAPS = {"ptap": ("psd", "psc"), "ntap": ("nsd", "nsc")}
NWELL_ENCLOSURE = 0.18


def draw_tap(layout: Layout, inner: Box, kind: str, net: str, port: int | None = None) -> dict:
    """Draws a closed tap ring (tap, li1, metal1) of the given kind around inner and returns its record."""
    diffusion, contact = TAPS[kind]
    outer = inner.grown(TAP_WIDTH)
    layout.comment(f"{kind} ring on {net}")

    # Put an n-tap ring and everything inside it in one n-well
    if kind == "ntap":
        layout.paint("nwell", outer.grown(NWELL_ENCLOSURE))
    for index, side in enumerate(sides(inner, TAP_WIDTH)):
        layout.paint(diffusion, side)
        layout.paint(contact, _centre_strip(side, CONTACT_WIDTH, CONTACT_CORNER, index < 2))
    for side in sides(inner.grown(-LI_INSET), TAP_WIDTH - 2 * LI_INSET):
        layout.paint("li", side)
    for index, side in enumerate(sides(inner, TAP_WIDTH)):
        layout.paint("mcon", _centre_strip(side, CONTACT_WIDTH, MCON_CORNER, index < 2))
        layout.paint("m1", side)

    # Label the bottom side at its middle
    bottom = sides(inner, TAP_WIDTH)[0]
    x, _ = bottom.centre
    layout.label(net, "m1", Box(x - 0.1, bottom.y0 + 0.05, x + 0.1, bottom.y1 - 0.05), port)
    return {
        "kind": kind,
        "layers": list(LAYERS),
        "net": net,
        "closed": True,
        "inner_um": inner.as_list(),
        "outer_um": outer.as_list(),
        "width_um": TAP_WIDTH,
    }


def draw_ptap(layout: Layout, inner: Box, net: str = "VSS", port: int | None = None) -> dict:
    """A closed p-tap ring around inner."""
    return draw_tap(layout, inner, "ptap", net, port)


def draw_ntap(layout: Layout, inner: Box, net: str = "VDD", port: int | None = None) -> dict:
    """A closed n-tap ring around inner, in an n-well that covers the ring and everything inside it."""
    return draw_tap(layout, inner, "ntap", net, port)


def build(out: Path, cell: str = "guard_ring_ptap", size: str = "W0p68L0p68") -> str:
    """A p-tap ring around one diode-connected kit PNP, which gives LVS a device to hold the ring to."""
    from cliprim.primitives import pnp_array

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


CELLS = {"guard_ring_ptap": lambda out: build(out)}
