"""Judge of the matched MOS mirror."""

from __future__ import annotations

import math

from cliprim.matching.layout import Device, Drawn
from cliprim.matching.record import (DUMMY, Finding, MatchError, centroid, compare_centroids, distance, need, point,
                                     tolerance)

# Half the 0.005 um grid, so that one grid step of W or L fails
UNIT_TOLERANCE_UM = 0.0025


def places(record: dict) -> list[tuple[float, float]]:
    row = record["row"]
    x0, y0 = point(row["origin_um"], "record row origin_um")
    return [(x0 + index * float(row["pitch_um"]), y0) for index in range(len(record["order"]))]


def check_record(record: dict) -> None:
    need(record, "model", str)
    tolerance(record)
    unit = need(record, "unit", dict)
    for key in ("w_um", "l_um"):
        if need(unit, key, float, "record unit") <= 0:
            raise MatchError(f"record unit: '{key}' must be positive")
    row = need(record, "row", dict)
    if need(row, "pitch_um", float, "record row") <= 0:
        raise MatchError("record row: 'pitch_um' must be positive")
    point(need(row, "origin_um", list, "record row"), "record row origin_um")

    # Devices and their terminals
    own_gates = need(record, "own_gates", bool)
    terminals = need(record, "terminals", dict)
    for key in ("source", "bulk"):
        need(terminals, key, str, "record terminals")
    if "gate" not in terminals:
        raise MatchError("record terminals has no 'gate'")
    if own_gates and terminals["gate"] is not None:
        raise MatchError("record terminals: a cell of own gates has no common gate, so 'gate' must be null")
    if not own_gates:
        need(terminals, "gate", str, "record terminals")
    devices = need(record, "devices", dict)
    if not devices:
        raise MatchError("record lists no device")
    if DUMMY in devices:
        raise MatchError(f"record device may not be named '{DUMMY}', the name of a dummy")
    for role, device in devices.items():
        where = f"record device {role}"
        need(device, "net", str, where)
        if need(device, "units", int, where) < 1:
            raise MatchError(f"{where}: 'units' must be at least 1")
        if need(device, "ratio", float, where) <= 0:
            raise MatchError(f"{where}: 'ratio' must be positive")
        point(need(device, "centroid_um", list, where), f"{where} centroid_um")
    nets = [device["net"] for device in devices.values()]
    if len(set(nets)) != len(nets) or terminals["source"] in nets:
        raise MatchError("record devices need drain nets of their own, none of them the source net")

    # Order of the units along the row
    order = need(record, "order", list)
    if not order:
        raise MatchError("record order lists no unit")
    for index, role in enumerate(order):
        if not isinstance(role, str) or (role != DUMMY and role not in devices):
            raise MatchError(f"record order: unit {index} is of an unknown device {role!r}")
    for role, device in devices.items():
        if device["units"] != order.count(role):
            raise MatchError(f"record device {role} claims {device['units']} units, its order has {order.count(role)}")
    spots = places(record)
    for role, device in devices.items():
        mean = centroid([spot for spot, name in zip(spots, order) if name == role])
        if distance(mean, point(device["centroid_um"], "record centroid_um")) > 1e-6:
            raise MatchError(f"record device {role}: centroid_um is not the centroid of its places in the order")

    # Reference, diode, common centroid and dummies
    reference = need(record, "reference", str)
    if reference not in devices:
        raise MatchError(f"record reference names an unknown device '{reference}'")
    for role, device in devices.items():
        if not math.isclose(device["units"] / devices[reference]["units"], float(device["ratio"]), rel_tol=1e-6):
            raise MatchError(f"record device {role}: ratio {device['ratio']} differs from its unit count "
                             f"against {reference}")
    if "diode" not in record:
        raise MatchError("record has no 'diode'")
    diode = record["diode"]
    if diode is not None and (not isinstance(diode, str) or diode not in devices):
        raise MatchError(f"record diode names an unknown device {diode!r}")
    if own_gates and diode is not None:
        raise MatchError("record: a cell of own gates names no diode, because every device is one")
    gated = [role for role, device in devices.items() if device["net"] == terminals["gate"]]
    if gated != ([diode] if diode else []):
        raise MatchError("record: only the diode device may have its drain on the gate net")
    for role in need(record, "common_centroid", list):
        if role not in devices:
            raise MatchError(f"record common_centroid names an unknown device {role!r}")
    dummies = need(record, "dummies", dict)
    if need(dummies, "count", int, "record dummies") != order.count(DUMMY):
        raise MatchError("record dummies: count differs from the dummies of its order")
    need(dummies, "net", str, "record dummies")


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    findings = []
    limit = float(record["centroid_tolerance_um"])
    terminals = record["terminals"]
    source = terminals["source"]
    dummy_net = record["dummies"]["net"]
    roles = {device["net"]: role for role, device in record["devices"].items()}
    units = [device for device in drawn.devices if device.model == record["model"]]
    for other in drawn.devices:
        if other.model != record["model"]:
            findings.append(Finding("order", f"a {other.model} at ({other.x:.3f}, {other.y:.3f}) is not of the record's model"))

    def is_dummy(device: Device) -> bool:
        return all(device.nets.get(key) == dummy_net for key in ("gate", "source", "drain"))

    def role_of(device: Device) -> str:
        if is_dummy(device):
            return DUMMY
        drains = sorted(device.ends - {source})
        if len(drains) == 1:
            return roles.get(drains[0], f"unconnected ({drains[0]})")
        if not drains:
            return f"shorted, with its gate on {device.nets.get('gate')}"
        return f"off the source net ({', '.join(drains)})"

    # Order, place by place
    taken = set()
    for index, (want, spot) in enumerate(zip(record["order"], places(record))):
        near = [number for number, device in enumerate(units) if distance((device.x, device.y), spot) <= limit]
        if not near:
            findings.append(Finding("order", f"no unit at place {index} ({spot[0]:.3f}, {spot[1]:.3f})"))
            continue
        if len(near) > 1:
            findings.append(Finding("order", f"{len(near)} units share place {index}"))
        taken.update(near)
        got = role_of(units[near[0]])
        if got != want:
            findings.append(Finding("order", f"place {index} is {want} in the record, but its unit is wired as {got}"))
    for number, device in enumerate(units):
        if number not in taken:
            findings.append(Finding("order", f"a unit at ({device.x:.3f}, {device.y:.3f}) is off the record's row"))

    # Gates, sources and wells
    for device in units:
        where = f"the unit at ({device.x:.3f}, {device.y:.3f})"
        if device.nets.get("bulk") != terminals["bulk"]:
            findings.append(Finding("terminals", f"{where} has its bulk on {device.nets.get('bulk')}, not {terminals['bulk']}"))
        if is_dummy(device):
            continue
        gate = device.nets.get("gate")
        if record["own_gates"]:
            drains = sorted(device.ends - {source})
            if len(drains) != 1 or gate != drains[0]:
                findings.append(Finding("terminals", f"{where} has its gate on {gate}, not on its own drain "
                                                     f"({', '.join(drains) or source})"))
        elif gate != terminals["gate"]:
            findings.append(Finding("terminals", f"{where} has its gate on {gate}, not {terminals['gate']}"))
        if source not in device.ends:
            findings.append(Finding("terminals", f"{where} has neither end on {source}"))

    # Ratio of every device to the reference
    count = {role: sum(role_of(device) == role for device in units) for role in record["devices"]}
    reference = record["reference"]
    for role, device in record["devices"].items():
        if role == reference:
            continue
        if count[reference] == 0 or not math.isclose(count[role] / count[reference], float(device["ratio"])):
            findings.append(Finding("ratio", f"{role}:{reference} is drawn as {count[role]}:{count[reference]}, "
                                             f"the record says {float(device['ratio']):g}:1"))

    # Centroids, against the record and against each other
    wanted = {role: point(device["centroid_um"], "record centroid") for role, device in record["devices"].items()}
    placed = {role: [(device.x, device.y) for device in units if role_of(device) == role] for role in record["devices"]}
    findings += compare_centroids(wanted, placed, record["common_centroid"], limit)

    # Unit size
    want_w, want_l = float(record["unit"]["w_um"]), float(record["unit"]["l_um"])
    for device in units:
        w, l = device.size.get("w"), device.size.get("l")
        where = f"the unit at ({device.x:.3f}, {device.y:.3f})"
        if w is None or l is None:
            findings.append(Finding("unit", f"{where} has no drawn W and L in the extraction"))
        elif abs(w - want_w) > UNIT_TOLERANCE_UM or abs(l - want_l) > UNIT_TOLERANCE_UM:
            findings.append(Finding("unit", f"{where} is W = {w:.3f} um, L = {l:.3f} um; "
                                            f"the record's unit is W = {want_w:g} um, L = {want_l:g} um"))

    # Dummies
    dummies = sum(is_dummy(device) for device in units)
    if dummies != record["dummies"]["count"]:
        findings.append(Finding("dummy count", f"{dummies} dummies with gate, source and drain on {dummy_net}, "
                                               f"the record says {record['dummies']['count']}"))
    return findings
