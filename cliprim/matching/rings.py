"""Guard rings: layers, closure and the net label."""

from __future__ import annotations

import klayout.db as db

from cliprim.matching import contacts
from cliprim.matching.contacts import CONTACTS
from cliprim.matching.layout import SHAPES, Drawn, touches
from cliprim.matching.record import Finding, MatchError, box, need

# Layers of each kind of ring. A deep n-well ring is the well plate, its n-well ring and the n-tap ring on it
TAP_LAYERS = ("tap", "li1", "met1")
KIND_LAYERS = {"ptap": TAP_LAYERS, "ntap": TAP_LAYERS, "dnw": ("dnwell", "nwell", *TAP_LAYERS)}
FIELDS = ("kind", "layers", "net", "closed", "inner_um", "outer_um", "width_um", "contact_gap_um")

# Record boxes are written to the 0.005 um grid, so a width that differs by more than rounding is garbled
WIDTH_TOLERANCE_UM = 1e-6


def check_record(record: dict) -> None:
    for index, ring in enumerate(need(record, "rings", list)):
        check_ring(ring, f"record ring {index}")


def check_ring(ring: dict, where: str) -> None:
    """A ring must carry all of FIELDS and lie on the layers of its kind."""
    if not isinstance(ring, dict):
        raise MatchError(f"{where} is not a table")
    missing = [field for field in FIELDS if field not in ring]
    if missing:
        raise MatchError(f"{where} has no {', '.join(missing)}")
    kind = need(ring, "kind", str, where)
    if kind not in KIND_LAYERS:
        raise MatchError(f"{where}: unknown ring kind '{kind}', not one of {sorted(KIND_LAYERS)}")
    layers = need(ring, "layers", list, where)
    unknown = [layer for layer in layers if not isinstance(layer, str) or layer not in SHAPES]
    if not layers or unknown:
        raise MatchError(f"{where}: unknown ring layers {unknown or layers}")
    if sorted(layers) != sorted(KIND_LAYERS[kind]):
        raise MatchError(f"{where}: a {kind} ring has the layers {list(KIND_LAYERS[kind])}, not {layers}")
    if not need(ring, "net", str, where):
        raise MatchError(f"{where}: net is empty")
    if need(ring, "closed", bool, where) is not True:
        raise MatchError(f"{where}: a ring must be closed")

    # Hold the band between the boxes to the ring's width on all four sides
    inner = box(need(ring, "inner_um", list, where), f"{where} inner_um")
    outer = box(need(ring, "outer_um", list, where), f"{where} outer_um")
    if not (outer.contains(inner.p1) and outer.contains(inner.p2)) or outer == inner:
        raise MatchError(f"{where}: outer_um does not enclose inner_um")
    width = need(ring, "width_um", float, where)
    bands = (inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)
    if not all(abs(band - width) <= WIDTH_TOLERANCE_UM for band in bands):
        raise MatchError(f"{where}: width_um {width:g} differs from the band between outer_um and inner_um "
                         f"{[round(band, 6) for band in bands]}")
    contacts.check_record(ring, where)


def judge(record: dict, drawn: Drawn, dbu: float = 0.001) -> list[Finding]:
    findings = []
    to_dbu = db.CplxTrans(dbu).inverted()
    for ring in record["rings"]:
        inner = to_dbu * box(ring["inner_um"], "record ring inner_um")
        outer = to_dbu * box(ring["outer_um"], "record ring outer_um")
        band = db.Region(outer) - db.Region(inner)
        for (lower, upper), contact in CONTACTS.items():
            if lower in ring["layers"] and upper in ring["layers"] and (drawn.regions.get(contact, db.Region()) & band).is_empty():
                findings.append(Finding("ring", f"no {contact} joins {lower} and {upper} in the {ring['net']} ring"))
        for layer in ring["layers"]:
            part = (drawn.regions.get(layer, db.Region()) & band).merged()
            if part.is_empty():
                findings.append(Finding("ring", f"no {layer} in the {ring['net']} ring's band; the ring is missing"))
                continue
            closed = [polygon for polygon in part.each()
                      if polygon.holes() > 0 and (db.Region(inner) - db.Region(polygon.bbox())).is_empty()]
            if not closed:
                findings.append(Finding("ring", f"the {layer} ring around {ring['inner_um']} is open"))
                continue
            if layer == "met1":
                metal = db.Region(closed[0])
                tied = any(label.text == ring["net"] and label.layer == "met1" and touches(metal, label, dbu)
                           for label in drawn.labels)
                if not tied:
                    findings.append(Finding("ring", f"the met1 ring carries no {ring['net']} label"))
        if "dnwell" in ring["layers"]:
            findings += dnwell_cover(ring, inner, drawn, dbu)
        findings += contacts.judge(ring, drawn, dbu)
    return findings + stray_dnwell(record, drawn, dbu)


def dnwell_cover(ring: dict, inner: db.Box, drawn: Drawn, dbu: float) -> list[Finding]:
    """The deep n-well must lie under the whole enclosed box."""
    bare = db.Region(inner) - drawn.regions.get("dnwell", db.Region())
    if bare.is_empty():
        return []
    hole = bare.bbox()
    where = [round(value * dbu, 3) for value in (hole.left, hole.bottom, hole.right, hole.top)]
    return [Finding("ring", f"the dnwell of the {ring['net']} ring leaves {where} of the enclosed box "
                            f"{ring['inner_um']} bare")]


def stray_dnwell(record: dict, drawn: Drawn, dbu: float) -> list[Finding]:
    """Deep n-well outside the record's deep n-well rings is held by no ring check, so it fails."""
    to_dbu = db.CplxTrans(dbu).inverted()
    rings = db.Region()
    for ring in record["rings"]:
        if ring["kind"] == "dnw":
            rings.insert(to_dbu * box(ring["outer_um"], "record ring outer_um"))
    stray = drawn.regions.get("dnwell", db.Region()) - rings
    if stray.is_empty():
        return []
    extent = stray.bbox()
    where = [round(value * dbu, 3) for value in (extent.left, extent.bottom, extent.right, extent.top)]
    return [Finding("ring", f"the dnwell at {where} lies in no deep n-well ring of the record")]
