"""Start-up time of bgr."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass

TOLERANCE = 0.01
SCALE = "time"
VREF = "v(vref)"
IOUT = "i(viout)"


class StartupError(RuntimeError):
    """A run is missing or garbled, or a signal does not end at its target."""


@dataclass(frozen=True)
class Transient:
    times: list[float]
    vectors: dict[str, list[float]]

    def __getitem__(self, name: str) -> list[float]:
        matches = [values for key, values in self.vectors.items() if key.lower() == name.lower()]
        if not matches:
            raise StartupError(f"transient holds no vector {name}, only {', '.join(self.vectors)}")
        return matches[0]


def finite(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StartupError(f"{name} {value!r} is not a finite number")
    return float(value)


def series(times: Sequence, values: Sequence) -> tuple[list[float], list[float]]:
    """Both columns as floats, the times strictly rising."""
    if len(times) != len(values):
        raise StartupError(f"{len(times)} times against {len(values)} values")
    times = [finite(value, f"time {index}") for index, value in enumerate(times)]
    values = [finite(value, f"value {index}") for index, value in enumerate(values)]
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise StartupError(f"time {index} ({times[index]:.12g} s) does not rise past {times[index - 1]:.12g} s")
    return times, values


def interpolated(times: list[float], values: list[float], instant: float) -> float:
    index = next(index for index, time in enumerate(times) if time >= instant)
    if times[index] == instant:
        return values[index]
    share = (instant - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


# Settle time of one signal

def settle_time(times: Sequence, values: Sequence, target: float, start: float,
                tolerance: float = TOLERANCE) -> float:
    """Seconds from start until the signal enters the band round target for the last time.

    The band is tolerance * abs(target) either side. The entry lies on the straight line between the last
    sample outside the band and the first one inside it. A signal inside from start on gives 0.
    """
    times, values = series(times, values)
    target = finite(target, "target")
    if target == 0:
        raise StartupError("target is 0, so the band has no width")
    tolerance = finite(tolerance, "tolerance")
    if not 0 < tolerance < 1:
        raise StartupError(f"tolerance {tolerance:g} is not between 0 and 1")
    start = finite(start, "start")
    if not times or not times[0] <= start <= times[-1]:
        span = f"{times[0]:.6g} to {times[-1]:.6g} s" if times else "no time at all"
        raise StartupError(f"start {start:.6g} s lies outside the run, which spans {span}")
    if sum(time >= start for time in times) < 2:
        raise StartupError(f"fewer than 2 samples from start {start:.6g} s on")

    band = tolerance * abs(target)
    outside = [abs(value - target) > band for value in values]
    if outside[-1]:
        raise StartupError(f"signal ends at {values[-1]:.6g}, {values[-1] / target:.4%} of target {target:.6g}, "
                           f"outside the {tolerance:.2%} band")
    last = max((index for index, flag in enumerate(outside) if flag), default=None)
    if last is None or times[last + 1] <= start:
        return 0.0

    # Interpolate the entry on the side the signal comes from
    edge = target + band if values[last] > target else target - band
    share = (edge - values[last]) / (values[last + 1] - values[last])
    entry = times[last] + min(max(share, 0.0), 1.0) * (times[last + 1] - times[last])
    return max(entry - start, 0.0)


# Mean at the end of a run

def final_value(times: Sequence, values: Sequence, span: float) -> float:
    """Time average over the last span seconds of the run, by the trapezoid rule."""
    times, values = series(times, values)
    span = finite(span, "span")
    if span <= 0:
        raise StartupError(f"span {span:g} s is not positive")
    if not times or span > times[-1] - times[0]:
        raise StartupError(f"span {span:g} s is longer than the run")
    begin = times[-1] - span
    if sum(time >= begin for time in times) < 2:
        raise StartupError(f"the last {span:g} s hold fewer than 2 samples")

    points = [(begin, interpolated(times, values, begin))]
    points += [(time, value) for time, value in zip(times, values) if time > begin]
    area = sum((right[0] - left[0]) * (left[1] + right[1]) / 2 for left, right in zip(points, points[1:]))
    return area / span


# Read the runs

def rows_of(text: str | None, kind: str) -> list[list[str]]:
    if not text or not text.strip():
        raise StartupError(f"{kind} run is empty")
    rows = [line.split() for line in text.splitlines() if line.strip()]
    try:
        float(rows[0][0])
    except ValueError:
        pass
    else:
        raise StartupError(f"{kind} run has no header, its first line is {' '.join(rows[0])}")
    header = [name.lower() for name in rows[0]]
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise StartupError(f"{kind} run header repeats {', '.join(repeated)}, so the deck may lack wr_singlescale")
    return rows


def columns(header: list[str], names: Sequence[str], kind: str) -> list[int]:
    lowered = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in lowered]
    if missing:
        raise StartupError(f"{kind} run has no column {', '.join(missing)}; its header is {' '.join(header)}")
    return [lowered.index(name.lower()) for name in names]


def fields_of(row: list[str], width: int, line: int, kind: str) -> list[float]:
    if len(row) != width:
        raise StartupError(f"{kind} run line {line} has {len(row)} columns, expected {width}")
    values = []
    for field in row:
        try:
            value = float(field)
        except ValueError:
            raise StartupError(f"{kind} run line {line}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise StartupError(f"{kind} run line {line}: {field!r} is not finite")
        values.append(value)
    return values


def read_transient(text: str | None, names: Sequence[str] = (VREF, IOUT)) -> Transient:
    """The named vectors of a wrdata file of a transient, written with wr_singlescale and wr_vecnames.

    Vector names match without regard to case, as ngspice keeps the case the deck wrote.
    """
    rows = rows_of(text, "transient")
    header = rows[0]
    if header[0].lower() != SCALE:
        raise StartupError(f"transient run begins with column {header[0]}, expected {SCALE}")
    indices = columns(header[1:], names, "transient")
    table = [fields_of(row, len(header), line, "transient") for line, row in enumerate(rows[1:], start=2)]
    if len(table) < 2:
        raise StartupError(f"transient run holds {len(table)} samples, fewer than 2")
    times = [row[0] for row in table]
    for line in range(1, len(times)):
        if times[line] <= times[line - 1]:
            raise StartupError(f"transient run line {line + 2}: time {times[line]:.12g} s does not rise; "
                               "ngspice prints eight decimals unless the deck sets numdgt")
    return Transient(times, {name: [row[1 + index] for row in table] for name, index in zip(names, indices)})


def read_point(text: str | None, names: Sequence[str] = (VREF, IOUT)) -> dict[str, float]:
    """The named vectors of a wrdata file of an operating point, which holds exactly one row.

    ngspice writes the first vector of the plot as the scale of an operating point, so the first
    column is passed over.
    """
    rows = rows_of(text, "operating-point")
    indices = columns(rows[0][1:], names, "operating-point")
    if len(rows) != 2:
        raise StartupError(f"operating-point run holds {len(rows) - 1} rows, expected 1")
    values = fields_of(rows[1], len(rows[0]), 2, "operating-point")
    return {name: values[1 + index] for name, index in zip(names, indices)}


# Figures of one run

def startup_figures(transient: Transient, vref_target: float, iout_target: float, ramp_end: float,
                    vref: str = VREF, iout: str = IOUT, tolerance: float = TOLERANCE) -> dict:
    """Settle times of VREF and IOUT after the ramp, in microseconds, and the later of the two as tstart_us.

    The targets must be the operating point of the same run that passed the operating-point window.
    The transient's own last values would read a hung reference as a fast start.
    """
    times = {"vref": settle_time(transient.times, transient[vref], vref_target, ramp_end, tolerance),
             "iout": settle_time(transient.times, transient[iout], iout_target, ramp_end, tolerance)}
    slower = "vref" if times["vref"] >= times["iout"] else "iout"
    return {"tstart_us": times[slower] * 1e6, "vref_us": times["vref"] * 1e6, "iout_us": times["iout"] * 1e6,
            "slower": slower}
