"""Guard rings: layers, closure and the net label."""

from __future__ import annotations

import klayout.db as db

from cliprim.matching.layout import SHAPES, Drawn, touches
from cliprim.matching.record import Finding, MatchError, box, need

# Contacts that tie neighbouring ring layers together
CONTACTS = {("tap", "li1"): "licon", ("li1", "met1"): "mcon"}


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
    return findings
