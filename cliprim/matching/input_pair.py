"""Judge of the common-centroid input pair."""

from __future__ import annotations

import klayout.db as db

from cliprim.matching import grid
from cliprim.matching.layout import SHAPES, TERMINALS, Device, Drawn, touches
from cliprim.matching.record import (DUMMY, Finding, MatchError, box, centroid, compare_centroids, need,
                                     point, tolerance)
from cliprim.matching.rings import CONTACTS


def check_record(record: dict) -> None:
    need(record, "model", str)
    limit = tolerance(record)
    grid.check_unit_size(record)

    devices = need(record, "devices", dict)
    if len(devices) != 2:
        raise MatchError(f"record lists {len(devices)} devices, a pair has 2")
    for role, device in devices.items():
        where = f"record device {role}"
        if role == DUMMY:
            raise MatchError(f"record device '{role}' has the dummies' name")
        need(device, "gate", str, where)
        need(device, "drain", str, where)
        need(device, "units", int, where)
        point(need(device, "centroid_um", list, where), f"{where} centroid_um")
    gates = [device["gate"] for device in devices.values()]
    if len(set(gates)) != len(gates):
        raise MatchError("record devices share a gate net, so the check cannot tell them apart")

    units = grid.check_units(record, devices)

    shared = need(record, "common_centroid", list)
    if sorted(shared) != sorted(devices):
        raise MatchError("record common_centroid must name both devices of the pair")
    grid.check_dummies(record, sum(unit["device"] == DUMMY for unit in units))
    terminals = need(record, "terminals", dict)
    for key in ("source", "bulk"):
        need(terminals, key, str, "record terminals")
    strips = need(record, "tap_strips", list)
    if not strips:
        raise MatchError("record lists no tap strip, and the pair needs one between its active rows")
    for index, strip in enumerate(strips):
        where = f"record tap strip {index}"
        if need(strip, "net", str, where) != terminals["bulk"]:
            raise MatchError(f"{where} is on {strip['net']}, a well tap of the pair is on the bulk {terminals['bulk']}")
        box(need(strip, "box_um", list, where), f"{where} box_um")
        layers = need(strip, "layers", list, where)
        if "tap" not in layers or any(layer not in SHAPES for layer in layers):
            raise MatchError(f"{where}: layers {layers} must hold tap and only layers the check reads")
    grid.check_tolerance_in_pitch(record, limit)


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    limit = float(record["centroid_tolerance_um"])
    devices = record["devices"]
    roles = {device["gate"]: role for role, device in devices.items()}
    dummy_net = record["dummies"]["net"]
    source = record["terminals"]["source"]
    bulk = record["terminals"]["bulk"]
    units, findings = grid.units_of(drawn, record["model"])

    role_of = grid.role_by("gate", roles, dummy_net)

    # Hold each unit to its grid place and its device's drain
    placed, taken = grid.place(record["units"], units, role_of, limit)
    findings += placed
    for index, (row, col) in taken.items():
        got = role_of(units[index])
        if got in devices and devices[got]["drain"] not in units[index].ends:
            findings.append(Finding("grid", f"the {got} unit at row {row} col {col} has no end on its drain "
                                            f"{devices[got]['drain']}"))
    findings += grid.unit_counts(units, role_of, devices)

    # Check the sources on the tail node and every bulk in the well
    for device in units:
        where = f"({device.x:.3f}, {device.y:.3f})"
        role = role_of(device)
        if role in devices and source not in device.ends:
            findings.append(Finding("terminals", f"the {role} unit at {where} has its ends on "
                                                 f"{', '.join(sorted(device.ends))}, none of them on {source}"))
        if device.nets.get("bulk") != bulk:
            findings.append(Finding("terminals", f"the unit at {where} has its bulk on {device.nets.get('bulk')}, not {bulk}"))

    # Compare the centroids of the pair
    wanted = {role: point(device["centroid_um"], "record centroid") for role, device in devices.items()}
    placed = {role: [(device.x, device.y) for device in units if role_of(device) == role] for role in devices}
    findings += compare_centroids(wanted, placed, record["common_centroid"], limit)

    # Check the pattern row by row and column by column
    findings += pattern(record, {taken[index]: (role_of(device), device) for index, device in enumerate(units)
                                 if index in taken}, limit)

    # Check the unit size
    findings += grid.unit_sizes(units, record["unit"])

    # Count the dummies
    dummies = sum(all(device.nets.get(key) == dummy_net for key in TERMINALS["mos"]) for device in units)
    if dummies != record["dummies"]["count"]:
        findings.append(Finding("dummy count", f"{dummies} dummies with every terminal on {dummy_net}, "
                                               f"the record says {record['dummies']['count']}"))
    return findings + well_taps(record, drawn)


def well_taps(record: dict, drawn: Drawn, dbu: float = 0.001) -> list[Finding]:
    """Every tap strip of the record fills its box with tap, has its contacts and metal there,
    and its metal1 carries the strip's net and no other."""
    findings = []
    to_dbu = db.CplxTrans(dbu).inverted()
    for strip in record["tap_strips"]:
        net, corners = strip["net"], strip["box_um"]
        area = db.Region(to_dbu * box(corners, "record tap strip box_um"))
        here = {layer: drawn.regions.get(layer, db.Region()).merged() & area
                for layer in set(strip["layers"]) | set(CONTACTS.values())}

        # Hold the tap to the whole box, so that a strip cut short or moved fails
        if here["tap"].is_empty():
            findings.append(Finding("well tap", f"no tap in the {net} strip's box {corners}; the strip is missing"))
            continue
        if not (area - here["tap"]).is_empty():
            findings.append(Finding("well tap", f"the tap of the {net} strip does not fill its box {corners}"))

        # Look for the layers and contacts of the stack
        for layer in strip["layers"]:
            if layer != "tap" and here[layer].is_empty():
                findings.append(Finding("well tap", f"no {layer} in the {net} strip's box {corners}"))
        for (lower, upper), contact in CONTACTS.items():
            if lower in strip["layers"] and upper in strip["layers"] and here[contact].is_empty():
                findings.append(Finding("well tap", f"no {contact} joins {lower} and {upper} in the {net} strip"))

        # Follow the strip's metal1 to its labels
        if "met1" not in strip["layers"] or here["met1"].is_empty():
            continue
        metal = drawn.regions.get("met1", db.Region()).merged().overlapping(area)
        names = {label.text for label in drawn.labels if label.layer == "met1" and touches(metal, label, dbu)}
        if net not in names:
            findings.append(Finding("well tap", f"the metal1 of the {net} strip carries no {net} label"))
        for other in sorted(names - {net}):
            findings.append(Finding("well tap", f"the metal1 of the {net} strip carries a label of {other}"))
    return findings


def pattern(record: dict, places: dict[tuple[int, int], tuple[str, Device]], limit: float) -> list[Finding]:
    """Every row and every column that holds units of the pair holds as many of one device as of the other,
    and in every row the two devices share a centroid."""
    findings = []
    first, second = record["common_centroid"]
    for axis, name in ((0, "row"), (1, "col")):
        for line in sorted({key[axis] for key, (role, _) in places.items() if role in (first, second)}):
            here = {role: [device for key, (other, device) in places.items() if key[axis] == line and other == role]
                    for role in (first, second)}
            if len(here[first]) != len(here[second]):
                findings.append(Finding("pattern", f"{name} {line} holds {len(here[first])} {first} and "
                                                   f"{len(here[second])} {second} units"))
                continue
            if axis == 1:
                continue
            middle = {role: centroid([(device.x, device.y) for device in here[role]])[0] for role in here}
            if abs(middle[first] - middle[second]) > limit:
                findings.append(Finding("pattern", f"in row {line} the {first} units centre at x {middle[first]:.3f} "
                                                   f"and the {second} units at x {middle[second]:.3f}; "
                                                   f"tolerance {limit:g} um"))
    return findings
