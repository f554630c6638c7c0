"""Contacts along every side of a tap ring."""

from __future__ import annotations

import klayout.db as db

from cliprim.matching.layout import Drawn
from cliprim.matching.record import Finding, MatchError, box, need

# Contacts that tie neighbouring ring layers together
CONTACTS = {("tap", "li1"): "licon", ("li1", "met1"): "mcon"}


def sides(inner: db.Box, outer: db.Box) -> dict[str, tuple[db.Box, int]]:
    """Each side of the band between inner and outer, over the length of the inner box, with its long axis."""
    return {
        "south": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), 0),
        "north": (db.Box(inner.left, inner.top, inner.right, outer.top), 0),
        "west": (db.Box(outer.left, inner.bottom, inner.left, inner.top), 1),
        "east": (db.Box(inner.right, inner.bottom, outer.right, inner.top), 1),
    }


def widest_gap(contacts: db.Region, side: db.Box, axis: int) -> tuple[int, int]:
    """The longest stretch of the side, along its axis, that no contact covers, as (start, end)."""
    low, high = (side.left, side.right) if axis == 0 else (side.bottom, side.top)
    spans = sorted((shape.left, shape.right) if axis == 0 else (shape.bottom, shape.top)
                   for shape in (contacts & db.Region(side)).each() for shape in [shape.bbox()])
    widest, reached = (low, low), low
    for start, end in spans:
        if start - reached > widest[1] - widest[0]:
            widest = (reached, start)
        reached = max(reached, end)
    if high - reached > widest[1] - widest[0]:
        widest = (reached, high)
    return widest


def check_record(ring: dict, where: str) -> float:
    """The longest stretch of a side that may go without a contact."""
    gap = need(ring, "contact_gap_um", float, where)
    if gap <= 0:
        raise MatchError(f"{where}: contact_gap_um must be positive")
    return gap


def judge(ring: dict, drawn: Drawn, dbu: float = 0.001) -> list[Finding]:
    """A contact layer of the ring fails where a stretch of one side longer than the record allows has no contact."""
    findings = []
    to_dbu = db.CplxTrans(dbu).inverted()
    inner = to_dbu * box(ring["inner_um"], "record ring inner_um")
    outer = to_dbu * box(ring["outer_um"], "record ring outer_um")
    allowed = float(ring["contact_gap_um"])
    for (lower, upper), contact in CONTACTS.items():
        if lower not in ring["layers"] or upper not in ring["layers"]:
            continue
        region = drawn.regions.get(contact, db.Region())
        for name, (side, axis) in sides(inner, outer).items():
            start, end = widest_gap(region, side, axis)
            if (end - start) * dbu > allowed + 1e-9:
                findings.append(Finding("ring contacts", f"the {ring['net']} ring's {name} side has no {contact} over "
                                                         f"{(end - start) * dbu:.3f} um (from {start * dbu:.3f} to "
                                                         f"{end * dbu:.3f} um); the record allows {allowed:g} um"))
    return findings
