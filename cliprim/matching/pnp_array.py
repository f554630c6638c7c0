"""Judge of the common-centroid PNP array."""

from __future__ import annotations

import math

from cliprim.matching import grid
from cliprim.matching.layout import TERMINALS, Drawn
from cliprim.matching.record import (DUMMY, Finding, MatchError, compare_centroids, need, point,
                                     tolerance)


def check_record(record: dict) -> None:
    need(record, "model", str)
    tolerance(record)
    devices = need(record, "devices", dict)
    if not devices:
        raise MatchError("record lists no device")
    for role, device in devices.items():
        need(device, "net", str, f"record device {role}")
        point(need(device, "centroid_um", list, f"record device {role}"), f"record device {role} centroid_um")
    units = grid.check_units(record, devices)
    ratio = need(record, "ratio", dict)
    for key in ("device", "to"):
        if need(ratio, key, str, "record ratio") not in devices:
            raise MatchError(f"record ratio names an unknown device '{ratio[key]}'")
    if need(ratio, "value", float, "record ratio") <= 0:
        raise MatchError("record ratio must be positive")
    for role in need(record, "common_centroid", list):
        if role not in devices:
            raise MatchError(f"record common_centroid names an unknown device '{role}'")
    grid.check_dummies(record, sum(unit["device"] == DUMMY for unit in units))
    terminals = need(record, "terminals", dict)
    for key in ("base", "collector"):
        need(terminals, key, str, "record terminals")


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    limit = float(record["centroid_tolerance_um"])
    roles = {device["net"]: role for role, device in record["devices"].items()}
    dummy_net = record["dummies"]["net"]
    terminals = record["terminals"]
    units, findings = grid.units_of(drawn, record["model"])

    role_of = grid.role_by("emitter", roles, dummy_net)

    # Grid, unit by unit
    placed, _ = grid.place(record["units"], units, role_of, limit)
    findings += placed

    # Ratio
    count = {role: sum(role_of(device) == role for device in units) for role in record["devices"]}
    for role, device in record["devices"].items():
        if count[role] != device["units"]:
            findings.append(Finding("grid", f"{role} has {count[role]} units, the record says {device['units']}"))
    ratio = record["ratio"]
    numerator, denominator = count[ratio["device"]], count[ratio["to"]]
    if denominator == 0 or not math.isclose(numerator / denominator, float(ratio["value"])):
        findings.append(Finding("ratio", f"{ratio['device']}:{ratio['to']} is drawn as {numerator}:{denominator}, "
                                         f"the record says {ratio['value']:g}:1"))

    # Centroids, against the record and against each other
    wanted = {role: point(device["centroid_um"], "record centroid") for role, device in record["devices"].items()}
    placed = {role: [(unit.x, unit.y) for unit in units if role_of(unit) == role] for role in record["devices"]}
    findings += compare_centroids(wanted, placed, record["common_centroid"], limit)

    # Dummies and the terminals that the core ties down
    dummies = sum(all(unit.nets.get(key) == dummy_net for key in TERMINALS["pnp"]) for unit in units)
    if dummies != record["dummies"]["count"]:
        findings.append(Finding("dummy count", f"{dummies} dummies with every terminal on {dummy_net}, "
                                               f"the record says {record['dummies']['count']}"))
    for unit in units:
        for key in ("base", "collector"):
            if unit.nets.get(key) != terminals[key]:
                findings.append(Finding("terminals", f"the unit at ({unit.x:.3f}, {unit.y:.3f}) has its {key} on "
                                                     f"{unit.nets.get(key)}, not {terminals[key]}"))
    return findings
