"""Units on a grid of places, shared by the array judges."""

from __future__ import annotations

from typing import Callable

from cliprim.matching.layout import Device, Drawn
from cliprim.matching.record import Finding, distance, point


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
