"""Reading a matching record, and the findings of a check."""

from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

import klayout.db as db

DUMMY = "D"
KINDS = {int: "a whole number", str: "a string", list: "a list", dict: "a table"}


class MatchError(RuntimeError):
    """The check could not run: a record or layout is missing or unreadable, or Magic failed."""


@dataclasses.dataclass(frozen=True)
class Finding:
    property: str
    message: str

    def __str__(self) -> str:
        return f"{self.property}: {self.message}"


def need(record: dict, key: str, kind, where: str = "record"):
    """The value under key, which must be of kind; float takes any finite number."""
    if not isinstance(record, dict) or key not in record:
        raise MatchError(f"{where} has no '{key}'")
    value = record[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MatchError(f"{where}: '{key}' is not a number")
        return float(value)
    if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
        raise MatchError(f"{where}: '{key}' is not {KINDS.get(kind, kind.__name__)}")
    return value


def point(value, where: str) -> tuple[float, float]:
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise MatchError(f"{where} is not a point [x, y]")
    return float(value[0]), float(value[1])


def box(value, where: str) -> db.DBox:
    if (not isinstance(value, list) or len(value) != 4
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise MatchError(f"{where} is not a box [x0, y0, x1, y1]")
    if value[2] <= value[0] or value[3] <= value[1]:
        raise MatchError(f"{where} has no area")
    return db.DBox(*value)


def tolerance(record: dict) -> float:
    value = need(record, "centroid_tolerance_um", float)
    if value <= 0:
        raise MatchError("record: centroid_tolerance_um must be positive")
    return value


def load(path: Path) -> dict:
    if not path.is_file():
        raise MatchError(f"no matching record {path}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as failed:
        raise MatchError(f"matching record {path} is not JSON: {failed}") from failed


def distance(a: tuple[float, float], b: tuple[float, float]) -> float:
    return math.hypot(a[0] - b[0], a[1] - b[1])


def centroid(points: list[tuple[float, float]]) -> tuple[float, float]:
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def compare_centroids(wanted: dict[str, tuple[float, float]], drawn: dict[str, list[tuple[float, float]]],
                      shared: list[str], limit: float) -> list[Finding]:
    """Each device's drawn centroid against the record's, then every pair of the shared group."""
    findings = []
    got = {}
    for role, want in wanted.items():
        points = drawn.get(role, [])
        if not points:
            findings.append(Finding("centroid", f"{role} has no unit, so it has no centroid"))
            continue
        got[role] = centroid(points)
        off = distance(got[role], want)
        if off > limit:
            findings.append(Finding("centroid", f"{role} lies at ({got[role][0]:.3f}, {got[role][1]:.3f}), "
                                                f"{off:.3f} um from the record's ({want[0]:.3f}, {want[1]:.3f}); "
                                                f"tolerance {limit:g} um"))
    present = [role for role in shared if role in got]
    for index, first in enumerate(present):
        for second in present[index + 1:]:
            apart = distance(got[first], got[second])
            if apart > limit:
                findings.append(Finding("centroid", f"{first} and {second} centroids are {apart:.3f} um apart; "
                                                    f"tolerance {limit:g} um"))
    return findings
