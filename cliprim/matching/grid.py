"""Units on a grid of places, shared by the array judges."""

from __future__ import annotations

import math
from typing import Callable

from cliprim.matching.layout import Device, Drawn
from cliprim.matching.record import DUMMY, Finding, MatchError, distance, need, point

# Allow less than one step of Magic's 0.005 um grid in a drawn W or L
SIZE_TOLERANCE_UM = 0.001


def check_units(record: dict, devices: dict) -> list[dict]:
    """Checks the record's grid and its unit list against the devices; the pitch is one number or [x, y]."""
    grid = need(record, "grid", dict)
    for key in ("rows", "cols"):
        if need(grid, key, int, "record grid") < 1:
            raise MatchError(f"record grid: '{key}' must be at least 1")
    if isinstance(grid.get("pitch_um"), list):
        pitch = point(grid["pitch_um"], "record grid pitch_um")
    else:
        pitch = (need(grid, "pitch_um", float, "record grid"),) * 2
    if min(pitch) <= 0:
        raise MatchError("record grid: pitch_um must be positive")
    origin = point(need(grid, "origin_um", list, "record grid"), "record grid origin_um")

    units = need(record, "units", list)
    if not units:
        raise MatchError("record lists no unit")
    if len(units) != grid["rows"] * grid["cols"]:
        raise MatchError(f"record lists {len(units)} units for a {grid['rows']} by {grid['cols']} grid")
    places = set()
    for index, unit in enumerate(units):
        where = f"record unit {index}"
        role = need(unit, "device", str, where)
        if role != DUMMY and role not in devices:
            raise MatchError(f"{where} is of an unknown device '{role}'")
        row, col = need(unit, "row", int, where), need(unit, "col", int, where)
        if not (0 <= row < grid["rows"] and 0 <= col < grid["cols"]) or (row, col) in places:
            raise MatchError(f"{where} at row {row} col {col} is outside the grid or on a taken place")
        places.add((row, col))
        place = (origin[0] + col * pitch[0], origin[1] + row * pitch[1])
        if distance(place, point(need(unit, "centre_um", list, where), f"{where} centre_um")) > 1e-6:
            raise MatchError(f"record unit at row {row} col {col} is not on the record's grid")
    for role, device in devices.items():
        if need(device, "units", int, f"record device {role}") != sum(unit["device"] == role for unit in units):
            raise MatchError(f"record device {role} claims {device['units']} units, its unit list has another count")
    return units


def check_unit_size(record: dict) -> None:
    """The record's unit must have a positive W and L."""
    size = need(record, "unit", dict)
    for key in ("w_um", "l_um"):
        if need(size, key, float, "record unit") <= 0:
            raise MatchError(f"record unit: '{key}' must be positive")


def check_tolerance_in_pitch(record: dict, limit: float) -> None:
    """A tolerance of half a pitch or more would let a unit stand for its neighbour; the pitch is [x, y]."""
    pitch = point(record["grid"]["pitch_um"], "record grid pitch_um")
    if limit >= min(pitch) / 2:
        raise MatchError("record: centroid_tolerance_um must be less than half the pitch")


def check_dummies(record: dict, count: int) -> None:
    """The record's dummies must be as many as its unit list holds, on a named net."""
    dummies = need(record, "dummies", dict)
    if need(dummies, "count", int, "record dummies") != count:
        raise MatchError("record dummies: count differs from the dummies of its unit list")
    need(dummies, "net", str, "record dummies")


def role_by(terminal: str, roles: dict[str, str], dummy_net: str) -> Callable[[Device], str]:
    """Tells a unit's device by the net on one of its terminals."""
    def role_of(device: Device) -> str:
        net = device.nets.get(terminal, "")
        if net in roles:
            return roles[net]
        return DUMMY if net == dummy_net else f"unconnected ({net})"
    return role_of


def units_of(drawn: Drawn, model: str) -> tuple[list[Device], list[Finding]]:
    """The drawn devices of the record's model, and a finding for every other device."""
    units = [device for device in drawn.devices if device.model == model]
    strays = [Finding("grid", f"a {other.model} at ({other.x:.3f}, {other.y:.3f}) is not of the record's model")
              for other in drawn.devices if other.model != model]
    return units, strays


def place(record_units: list[dict], units: list[Device], role_of: Callable[[Device], str],
          limit: float) -> tuple[list[Finding], dict[int, tuple[int, int]]]:
    """Finds the drawn unit at each place of the record; returns the findings and the place of every unit found."""
    findings = []
    taken: dict[int, tuple[int, int]] = {}
    for unit in record_units:
        want = point(unit["centre_um"], "record unit")
        near = [index for index, device in enumerate(units) if distance((device.x, device.y), want) <= limit]
        where = f"row {unit['row']} col {unit['col']}"
        if not near:
            findings.append(Finding("grid", f"no unit at {where} ({want[0]:.3f}, {want[1]:.3f})"))
            continue
        if len(near) > 1:
            findings.append(Finding("grid", f"{len(near)} units share {where}"))
        for index in near:
            taken[index] = (unit["row"], unit["col"])
        got = role_of(units[near[0]])
        if got != unit["device"]:
            findings.append(Finding("grid", f"the unit at {where} is {unit['device']} in the record but is wired as {got}"))
    for index, device in enumerate(units):
        if index not in taken:
            findings.append(Finding("grid", f"a unit at ({device.x:.3f}, {device.y:.3f}) is not on the record's grid"))
    return findings, taken


def unit_counts(units: list[Device], role_of: Callable[[Device], str], devices: dict) -> list[Finding]:
    """A finding for every device whose drawn unit count differs from the record's."""
    findings = []
    for role, device in devices.items():
        count = sum(role_of(unit) == role for unit in units)
        if count != device["units"]:
            findings.append(Finding("grid", f"{role} has {count} units, the record says {device['units']}"))
    return findings


def unit_sizes(units: list[Device], size: dict) -> list[Finding]:
    """A finding for every unit whose drawn W or L is off the record's unit by a grid step."""
    findings = []
    want_w, want_l = float(size["w_um"]), float(size["l_um"])
    for device in units:
        w, l = device.size.get("w"), device.size.get("l")
        if (w is None or l is None or not math.isclose(w, want_w, abs_tol=SIZE_TOLERANCE_UM)
                or not math.isclose(l, want_l, abs_tol=SIZE_TOLERANCE_UM)):
            findings.append(Finding("unit", f"the unit at ({device.x:.3f}, {device.y:.3f}) is drawn W {w} L {l}, "
                                            f"the record says W {want_w:g} L {want_l:g}"))
    return findings
