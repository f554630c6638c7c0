"""Tap rings."""

from __future__ import annotations

from cliprim.magic import Box, Layout

# Ring geometry in um
TAP_WIDTH = 0.41
LI_INSET = 0.04
CONTACT_WIDTH = 0.17
CONTACT_CORNER = 0.30
MCON_CORNER = 0.50
LAYERS = ["tap", "li1", "met1"]

# Longest stretch of a ring side without licon or mcon: the contact strips stop up to 0.68 um short of
# an inner corner, and one missing square inside a strip leaves 0.51 um
CONTACT_GAP = 0.70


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


def draw_tap(layout: Layout, inner: Box, kind: str, net: str, port: int | None = None, well: bool = True) -> dict:
    """Draws a closed tap ring (tap, li1, metal1) of the given kind around inner and returns its record."""
    diffusion, contact = TAPS[kind]
    outer = inner.grown(TAP_WIDTH)
    layout.comment(f"{kind} ring on {net}")

    # Put an n-tap ring and everything inside it in one n-well, unless the caller draws the well
    if kind == "ntap" and well:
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
        "contact_gap_um": CONTACT_GAP,
    }


def draw_ptap(layout: Layout, inner: Box, net: str = "VSS", port: int | None = None) -> dict:
    """A closed p-tap ring around inner."""
    return draw_tap(layout, inner, "ptap", net, port)


def draw_ntap(layout: Layout, inner: Box, net: str = "VDD", port: int | None = None) -> dict:
    """A closed n-tap ring around inner, in an n-well that covers the ring and everything inside it."""
    return draw_tap(layout, inner, "ntap", net, port)
