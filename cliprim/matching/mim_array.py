"""Judge of the MIM capacitor array."""

from __future__ import annotations

from cliprim.matching import grid
from cliprim.matching.layout import TERMINALS, Drawn
from cliprim.matching.record import (DUMMY, Finding, MatchError, compare_centroids, need, point,
                                     tolerance)


def check_record(record: dict) -> None:
    need(record, "model", str)
    limit = tolerance(record)
    grid.check_unit_size(record)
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

    units = grid.check_units(record, capacitors)

    shared = need(record, "common_centroid", list)
    if not shared or any(role not in capacitors for role in shared) or len(set(shared)) != len(shared):
        raise MatchError("record common_centroid must name capacitors of the record, each once")
    grid.check_dummies(record, sum(unit["device"] == DUMMY for unit in units))
    grid.check_tolerance_in_pitch(record, limit)


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    limit = float(record["centroid_tolerance_um"])
    capacitors = record["capacitors"]
    roles = {capacitor["top"]: role for role, capacitor in capacitors.items()}
    dummy_net = record["dummies"]["net"]
    units, findings = grid.units_of(drawn, record["model"])

    role_of = grid.role_by("top", roles, dummy_net)

    # Hold each unit to its grid place, by its top plate, and to its capacitor's bottom plate
    placed, taken = grid.place(record["units"], units, role_of, limit)
    findings += placed
    for index, (row, col) in sorted(taken.items(), key=lambda item: item[1]):
        got = role_of(units[index])
        bottom = units[index].nets.get("bottom")
        if got in capacitors and bottom != capacitors[got]["bottom"]:
            findings.append(Finding("grid", f"the {got} unit at row {row} col {col} has its bottom plate on {bottom}, "
                                            f"not {capacitors[got]['bottom']}"))
    findings += grid.unit_counts(units, role_of, capacitors)

    # Compare the centroids
    wanted = {role: point(capacitor["centroid_um"], "record centroid") for role, capacitor in capacitors.items()}
    points = {role: [(device.x, device.y) for device in units if role_of(device) == role] for role in capacitors}
    findings += compare_centroids(wanted, points, record["common_centroid"], limit)

    # Check the unit size
    findings += grid.unit_sizes(units, record["unit"])

    # Count the dummies
    dummies = sum(all(device.nets.get(key) == dummy_net for key in TERMINALS["capacitor"]) for device in units)
    if dummies != record["dummies"]["count"]:
        findings.append(Finding("dummy count", f"{dummies} dummies with both plates on {dummy_net}, "
                                               f"the record says {record['dummies']['count']}"))
    return findings
