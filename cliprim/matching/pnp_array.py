"""Judge of the common-centroid PNP array."""

from __future__ import annotations

import math

from cliprim.matching import grid
from cliprim.matching.layout import TERMINALS, Device, Drawn
from cliprim.matching.record import (DUMMY, Finding, MatchError, compare_centroids, distance, need, point,
                                     tolerance)


def check_record(record: dict) -> None:
    need(record, "model", str)
    tolerance(record)
    grid = need(record, "grid", dict)
    for key in ("rows", "cols"):
        if need(grid, key, int, "record grid") < 1:
            raise MatchError(f"record grid: '{key}' must be at least 1")
    pitch = need(grid, "pitch_um", float, "record grid")
    devices = need(record, "devices", dict)
    if not devices:
        raise MatchError("record lists no device")
    for role, device in devices.items():
        need(device, "net", str, f"record device {role}")
        need(device, "units", int, f"record device {role}")
        point(need(device, "centroid_um", list, f"record device {role}"), f"record device {role} centroid_um")
    units = need(record, "units", list)
    if not units:
        raise MatchError("record lists no unit")
    for index, unit in enumerate(units):
        role = need(unit, "device", str, f"record unit {index}")
        if role != DUMMY and role not in devices:
            raise MatchError(f"record unit {index} is of an unknown device '{role}'")
        need(unit, "row", int, f"record unit {index}")
        need(unit, "col", int, f"record unit {index}")
        point(need(unit, "centre_um", list, f"record unit {index}"), f"record unit {index} centre_um")
    origin = point(need(grid, "origin_um", list, "record grid"), "record grid origin_um")
    if len(units) != grid["rows"] * grid["cols"]:
        raise MatchError(f"record lists {len(units)} units for a {grid['rows']} by {grid['cols']} grid")
    for unit in units:
        place = (origin[0] + unit["col"] * pitch, origin[1] + unit["row"] * pitch)
        if distance(place, point(unit["centre_um"], "record unit centre_um")) > 1e-6:
            raise MatchError(f"record unit at row {unit['row']} col {unit['col']} is not on the record's grid")
    for role, device in devices.items():
        if device["units"] != sum(unit["device"] == role for unit in units):
            raise MatchError(f"record device {role} claims {device['units']} units, its unit list has another count")
    ratio = need(record, "ratio", dict)
    for key in ("device", "to"):
        if need(ratio, key, str, "record ratio") not in devices:
            raise MatchError(f"record ratio names an unknown device '{ratio[key]}'")
    if need(ratio, "value", float, "record ratio") <= 0:
        raise MatchError("record ratio must be positive")
    for role in need(record, "common_centroid", list):
        if role not in devices:
            raise MatchError(f"record common_centroid names an unknown device '{role}'")
    dummies = need(record, "dummies", dict)
    if need(dummies, "count", int, "record dummies") != sum(unit["device"] == DUMMY for unit in units):
        raise MatchError("record dummies: count differs from the dummies of its unit list")
    need(dummies, "net", str, "record dummies")
    terminals = need(record, "terminals", dict)
    for key in ("base", "collector"):
        need(terminals, key, str, "record terminals")


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    limit = float(record["centroid_tolerance_um"])
    roles = {device["net"]: role for role, device in record["devices"].items()}
    dummy_net = record["dummies"]["net"]
    terminals = record["terminals"]
    units, findings = grid.units_of(drawn, record["model"])

    def role_of(device: Device) -> str:
        emitter = device.nets.get("emitter", "")
        if emitter in roles:
            return roles[emitter]
        return DUMMY if emitter == dummy_net else f"unconnected ({emitter})"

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
