"""Guard rings: layers, closure and the net label."""

from __future__ import annotations

import klayout.db as db

from cliprim.matching import contacts
from cliprim.matching.contacts import CONTACTS
from cliprim.matching.layout import SHAPES, Drawn, touches
from cliprim.matching.record import Finding, MatchError, box, need


def check_record(record: dict) -> None:
    for index, ring in enumerate(need(record, "rings", list)):
        where = f"record ring {index}"
        layers = need(ring, "layers", list, where)
        unknown = [layer for layer in layers if layer not in SHAPES]
        if not layers or unknown:
            raise MatchError(f"{where}: unknown ring layers {unknown or layers}")
        need(ring, "net", str, where)
        inner = box(need(ring, "inner_um", list, where), f"{where} inner_um")
        outer = box(need(ring, "outer_um", list, where), f"{where} outer_um")
        if not (outer.contains(inner.p1) and outer.contains(inner.p2)) or outer == inner:
            raise MatchError(f"{where}: outer_um does not enclose inner_um")
        contacts.check_record(ring, where)
        if "dnwell" in layers or ring.get("kind") == "dnw":
            check_dnw(ring, where)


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
    return findings


# Layers of a deep n-well ring: the well plate and its n-well ring, then the n-tap ring
DNW_LAYERS = ("dnwell", "nwell", "tap", "li1", "met1")


def check_dnw(ring: dict, where: str) -> None:
    """A ring with deep n-well must say so and name every layer of one."""
    if need(ring, "kind", str, where) != "dnw":
        raise MatchError(f"{where}: a ring with dnwell is of kind 'dnw', not '{ring['kind']}'")
    missing = [layer for layer in DNW_LAYERS if layer not in ring["layers"]]
    if missing:
        raise MatchError(f"{where}: a deep n-well ring lacks the layers {missing}")
    if need(ring, "closed", bool, where) is not True:
        raise MatchError(f"{where}: a deep n-well ring must be closed")


def dnwell_cover(ring: dict, inner: db.Box, drawn: Drawn, dbu: float) -> list[Finding]:
    """The deep n-well must lie under the whole enclosed box."""
    bare = db.Region(inner) - drawn.regions.get("dnwell", db.Region())
    if bare.is_empty():
        return []
    hole = bare.bbox()
    where = [round(value * dbu, 3) for value in (hole.left, hole.bottom, hole.right, hole.top)]
    return [Finding("ring", f"the dnwell of the {ring['net']} ring leaves {where} of the enclosed box "
                            f"{ring['inner_um']} bare")]
