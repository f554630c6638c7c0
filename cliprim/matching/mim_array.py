"""Judge of the MIM capacitor array."""

from __future__ import annotations

import math

from cliprim.matching import grid
from cliprim.matching.layout import TERMINALS, Device, Drawn
from cliprim.matching.record import (DUMMY, Finding, MatchError, compare_centroids, distance, need, point,
                                     tolerance)

# Allow less than one step of Magic's 0.005 um grid in the drawn side
SIZE_TOLERANCE_UM = 0.001


def check_record(record: dict) -> None:
    need(record, "model", str)
    limit = tolerance(record)
    size = need(record, "unit", dict)
    for key in ("w_um", "l_um"):
        if need(size, key, float, "record unit") <= 0:
            raise MatchError(f"record unit: '{key}' must be positive")
    grid = need(record, "grid", dict)
    for key in ("rows", "cols"):
        if need(grid, key, int, "record grid") < 1:
            raise MatchError(f"record grid: '{key}' must be at least 1")
    pitch = point(need(grid, "pitch_um", list, "record grid"), "record grid pitch_um")
    if min(pitch) <= 0:
        raise MatchError("record grid: pitch_um must be positive")
    origin = point(need(grid, "origin_um", list, "record grid"), "record grid origin_um")
    dummies = need(record, "dummies", dict)
    dummy_net = need(dummies, "net", str, "record dummies")

    capacitors = need(record, "capacitors", dict)
    if not capacitors:
        raise MatchError("record lists no capacitor")
    for role, capacitor in capacitors.items():
        where = f"record capacitor {role}"
        if role == DUMMY:
            raise MatchError(f"record capacitor '{role}' has the dummies' name")
        if need(capacitor, "top", str, where) == dummy_net:
            raise MatchError(f"{where} has its top plate on the dummy net {dummy_net}")
        need(capacitor, "bottom", str, where)
        need(capacitor, "units", int, where)
        point(need(capacitor, "centroid_um", list, where), f"{where} centroid_um")
    tops = [capacitor["top"] for capacitor in capacitors.values()]
    if len(set(tops)) != len(tops):
        raise MatchError("record capacitors share a top plate net, so the check cannot tell them apart")

    units = need(record, "units", list)
    if len(units) != grid["rows"] * grid["cols"]:
        raise MatchError(f"record lists {len(units)} units for a {grid['rows']} by {grid['cols']} grid")
    places = set()
    for index, unit in enumerate(units):
        where = f"record unit {index}"
        role = need(unit, "device", str, where)
        if role != DUMMY and role not in capacitors:
            raise MatchError(f"{where} is of an unknown capacitor '{role}'")
        row, col = need(unit, "row", int, where), need(unit, "col", int, where)
        if not (0 <= row < grid["rows"] and 0 <= col < grid["cols"]) or (row, col) in places:
            raise MatchError(f"{where} at row {row} col {col} is outside the grid or on a taken place")
        places.add((row, col))
        place = (origin[0] + col * pitch[0], origin[1] + row * pitch[1])
        if distance(place, point(need(unit, "centre_um", list, where), f"{where} centre_um")) > 1e-6:
            raise MatchError(f"record unit at row {row} col {col} is not on the record's grid")
    for role, capacitor in capacitors.items():
        if capacitor["units"] != sum(unit["device"] == role for unit in units):
            raise MatchError(f"record capacitor {role} claims {capacitor['units']} units, "
                             f"its unit list has another count")

    shared = need(record, "common_centroid", list)
    if not shared or any(role not in capacitors for role in shared) or len(set(shared)) != len(shared):
        raise MatchError("record common_centroid must name capacitors of the record, each once")
    if need(dummies, "count", int, "record dummies") != sum(unit["device"] == DUMMY for unit in units):
        raise MatchError("record dummies: count differs from the dummies of its unit list")
    if limit >= min(pitch) / 2:
        raise MatchError("record: centroid_tolerance_um must be less than half the pitch")


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    limit = float(record["centroid_tolerance_um"])
    capacitors = record["capacitors"]
    roles = {capacitor["top"]: role for role, capacitor in capacitors.items()}
    dummy_net = record["dummies"]["net"]
    units, findings = grid.units_of(drawn, record["model"])

    def role_of(device: Device) -> str:
        top = device.nets.get("top", "")
        if top in roles:
            return roles[top]
        return DUMMY if top == dummy_net else f"unconnected ({top})"

    # Hold each unit to its grid place, by its top plate, and to its capacitor's bottom plate
    placed, taken = grid.place(record["units"], units, role_of, limit)
    findings += placed
    for index, (row, col) in sorted(taken.items(), key=lambda item: item[1]):
        got = role_of(units[index])
        bottom = units[index].nets.get("bottom")
        if got in capacitors and bottom != capacitors[got]["bottom"]:
            findings.append(Finding("grid", f"the {got} unit at row {row} col {col} has its bottom plate on {bottom}, "
                                            f"not {capacitors[got]['bottom']}"))
    count = {role: sum(role_of(device) == role for device in units) for role in capacitors}
    for role, capacitor in capacitors.items():
        if count[role] != capacitor["units"]:
            findings.append(Finding("grid", f"{role} has {count[role]} units, the record says {capacitor['units']}"))

    # Compare the centroids
    wanted = {role: point(capacitor["centroid_um"], "record centroid") for role, capacitor in capacitors.items()}
    points = {role: [(device.x, device.y) for device in units if role_of(device) == role] for role in capacitors}
    findings += compare_centroids(wanted, points, record["common_centroid"], limit)

    # Check the unit size
    want_w, want_l = float(record["unit"]["w_um"]), float(record["unit"]["l_um"])
    for device in units:
        w, l = device.size.get("w"), device.size.get("l")
        if (w is None or l is None or not math.isclose(w, want_w, abs_tol=SIZE_TOLERANCE_UM)
                or not math.isclose(l, want_l, abs_tol=SIZE_TOLERANCE_UM)):
            findings.append(Finding("unit", f"the unit at ({device.x:.3f}, {device.y:.3f}) is drawn W {w} L {l}, "
                                            f"the record says W {want_w:g} L {want_l:g}"))

    # Count the dummies
    dummies = sum(all(device.nets.get(key) == dummy_net for key in TERMINALS["capacitor"]) for device in units)
    if dummies != record["dummies"]["count"]:
        findings.append(Finding("dummy count", f"{dummies} dummies with both plates on {dummy_net}, "
                                               f"the record says {record['dummies']['count']}"))
    return findings
