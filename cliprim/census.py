"""DC census of the loop opened at G."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

TOLERANCE = 0.10
RESERVED = ("swept", "slope")


class CensusError(RuntimeError):
    """A census run or series is missing, garbled or cannot be decided."""


@dataclass(frozen=True)
class Root:
    swept: float
    index: int
    share: float
    slope: int


@dataclass(frozen=True)
class Verdict:
    verdict: str
    intended: dict | None
    misses: list[dict]
    rows: list[dict]
    reasons: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return self.verdict == "pass"

    def lines(self, current: str = "ibranch", vref: str = "vref") -> list[str]:
        sign = {-1: "-", 0: "0", 1: "+"}
        table = [f"{'swept_v':>10} {'slope':>5} {current + '_ua':>12} {vref + '_v':>10}  role"]
        for row in self.rows:
            table.append(f"{row['swept']:10.6f} {sign[row['slope']]:>5} {row[current] * 1e6:12.6f} "
                         f"{row[vref]:10.6f}  {row['role']}")
        return table + [f"census: {self.verdict}"] + [f"  {reason}" for reason in self.reasons]


# Check a series

def series(name: str, values, length: int | None = None) -> list[float]:
    try:
        values = list(values)
    except TypeError:
        raise CensusError(f"{name} is not a series of numbers") from None
    if length is not None and len(values) != length:
        raise CensusError(f"{name} holds {len(values)} points, the sweep {length}")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CensusError(f"{name} point {index} is {value!r}, not a number")
        if not math.isfinite(value):
            raise CensusError(f"{name} point {index} is {value!r}, not finite")
    return [float(value) for value in values]


def ascending(swept, returned) -> tuple[bool, list[float], list[float]]:
    """Both series in ascending sweep order, and whether the sweep had to be turned round."""
    swept = series("swept", swept)
    if len(swept) < 2:
        raise CensusError(f"sweep holds {len(swept)} points, at least 2 are needed")
    returned = series("returned", returned, len(swept))
    steps = [after - before for before, after in zip(swept, swept[1:])]
    if all(step < 0 for step in steps):
        return True, swept[::-1], returned[::-1]
    if not all(step > 0 for step in steps):
        index = next(i for i, step in enumerate(steps) if (step > 0) != (steps[0] > 0) or step == 0)
        raise CensusError(f"sweep is not strictly monotonic at point {index + 1} ({swept[index + 1]:g})")
    return False, swept, returned


# Find the roots of returned - swept

def roots(swept: list[float], returned: list[float]) -> list[Root]:
    """Roots of returned - swept on an ascending sweep.

    A sample with a zero difference is one root. Its slope sign is 0 when both neighbours have the
    same sign (a touch), and at either end of the sweep it is taken from the one neighbour there.
    Two or more zeros in a row are rejected because the loop then shows a stretch of solutions,
    where neither their count nor the current at them is defined.
    """
    difference = [value - gate for gate, value in zip(swept, returned)]
    last = len(difference) - 1
    found = []
    for index, value in enumerate(difference):
        if value == 0:
            if index < last and difference[index + 1] == 0:
                raise CensusError(f"returned equals swept from {swept[index]:g} to {swept[index + 1]:g}, "
                                  f"a stretch of solutions rather than a point")
            before = difference[index - 1] if index > 0 else None
            after = difference[index + 1] if index < last else None
            if before is None:
                slope = (after > 0) - (after < 0)
            elif after is None:
                slope = (before < 0) - (before > 0)
            else:
                slope = 1 if before < 0 < after else -1 if before > 0 > after else 0
            found.append(Root(swept[index], index, 0.0, slope))
            continue

        # Interpolate a strict change of sign
        if index < last and difference[index + 1] != 0 and (value < 0) != (difference[index + 1] < 0):
            share = value / (value - difference[index + 1])
            position = swept[index] + share * (swept[index + 1] - swept[index])
            found.append(Root(position, index, share, 1 if value < 0 else -1))
    return found


def crossings(swept: list[float], returned: list[float]) -> list[float]:
    """Swept values where returned equals swept, ascending."""
    _, swept, returned = ascending(swept, returned)
    return [root.swept for root in roots(swept, returned)]


def solutions(swept: list[float], returned: list[float], **others) -> list[dict]:
    """Every root with the sign of d(returned - swept)/d(swept) and each other series interpolated there."""
    turned, swept, returned = ascending(swept, returned)
    named = {}
    for name, values in others.items():
        if name in RESERVED:
            raise CensusError(f"series name {name} is reserved")
        values = series(name, values, len(swept))
        named[name] = values[::-1] if turned else values

    found = []
    for root in roots(swept, returned):
        entry = {"swept": root.swept, "slope": root.slope}
        for name, values in named.items():
            low = values[root.index]
            entry[name] = low if root.share == 0 else low + root.share * (values[root.index + 1] - low)
        found.append(entry)
    return found


# Read the sweep

def read_sweep(text: str | None, names: list[str]) -> dict[str, list[float]]:
    """Columns of a wrdata run written with wr_singlescale and wr_vecnames.

    The swept column comes first, under its header name, then each of names in the order given.
    Names are matched without regard to case, as ngspice writes vector names in lower case.
    """
    if not text or not text.strip():
        raise CensusError("census run is empty")
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    _, header = rows[0]
    if all(numeric(word) for word in header):
        raise CensusError("census run does not begin with a header of vector names")
    lowered = [word.lower() for word in header]
    if len(set(lowered)) != len(lowered):
        raise CensusError(f"census run header repeats a name: {' '.join(header)}")

    if len(rows) < 2:
        raise CensusError("census run holds a header and no rows")
    columns = {header[0]: 0}
    for name in names:
        if name.lower() not in lowered:
            raise CensusError(f"census run has no column {name}; its header is {' '.join(header)}")
        if lowered.index(name.lower()) > 0:
            columns.setdefault(name, lowered.index(name.lower()))

    values: dict[str, list[float]] = {name: [] for name in columns}
    for number, row in rows[1:]:
        if len(row) != len(header):
            raise CensusError(f"census run line {number} has {len(row)} columns, the header {len(header)}")
        parsed = [finite(word, f"census run line {number}, column {name}") for word, name in zip(row, header)]
        for name, column in columns.items():
            values[name].append(parsed[column])
    return values


def numeric(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


def finite(word: str, where: str) -> float:
    try:
        value = float(word)
    except ValueError:
        raise CensusError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise CensusError(f"{where}: {word!r} is not finite")
    return value


# Judge the solutions

def judge(found: list[dict], intended: float, threshold: float, tolerance: float = TOLERANCE,
          current: str = "ibranch", vref: str = "vref") -> Verdict:
    """Pass when exactly one solution carries the intended current and every other one is below threshold.

    The intended window is inclusive (abs(i - intended) <= tolerance * intended). Below threshold is
    strict, so a solution exactly at threshold is a miss.
    """
    for name, value in (("intended", intended), ("threshold", threshold), ("tolerance", tolerance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CensusError(f"{name} {value!r} is not a finite number")
    if intended <= 0 or threshold <= 0 or not 0 < tolerance < 1:
        raise CensusError(f"intended {intended:g}, threshold {threshold:g} and tolerance {tolerance:g} "
                          f"must be positive, the tolerance below 1")

    # Refuse a threshold inside the intended window because a solution could then be both
    if threshold >= intended * (1 - tolerance):
        raise CensusError(f"threshold {threshold:g} reaches the intended window from "
                          f"{intended * (1 - tolerance):g}")

    rows = []
    for number, solution in enumerate(found, start=1):
        for name in ("swept", "slope", current, vref):
            if name not in solution:
                raise CensusError(f"solution {number} has no {name}")
        series(f"solution {number}", [solution["swept"], solution[current], solution[vref]])
        rows.append(dict(solution))

    candidates = [row for row in rows if abs(row[current] - intended) <= tolerance * intended]
    reasons = []
    if not candidates:
        reasons.append(f"no solution carries {intended:g} within {tolerance:.0%}")
    elif len(candidates) > 1:
        listed = ", ".join(f"{row[current]:g} at {row['swept']:g}" for row in candidates)
        reasons.append(f"{len(candidates)} solutions carry the intended current: {listed}")
    chosen = candidates[0] if len(candidates) == 1 else None

    misses = []
    for row in rows:
        if row is chosen:
            row["role"] = "intended"
        elif row[current] < threshold:
            row["role"] = "below threshold"
        else:
            candidate = any(row is other for other in candidates)
            row["role"] = "candidate" if candidate else "miss"
            misses.append(row)
            if not candidate:
                reasons.append(f"solution at {row['swept']:g} carries {row[current]:g}, not below "
                               f"threshold {threshold:g}")
    verdict = "pass" if chosen is not None and not misses else "fail"
    return Verdict(verdict, chosen, misses, rows, reasons)
