"""Loop gain and stability margins from a Tian probe."""

from __future__ import annotations

import argparse
import cmath
import math
import sys
from dataclasses import dataclass
from pathlib import Path

PM_LIMIT_DEG = 45.0
T0_FLOOR_DB = 40.0
PROBE_VECTORS = ["vdrive", "vload", "iprobe"]
BREAK_VECTORS = ["vdrive", "vload"]


class LoopError(RuntimeError):
    """A probe run is missing, garbled or does not match its partner run."""


@dataclass(frozen=True)
class Response:
    frequency: list[float]
    vectors: dict[str, list[complex]]


@dataclass(frozen=True)
class Figures:
    frequency: list[float]
    gain: list[complex]
    phase_deg: list[float]
    dc_gain_db: float
    dc_frequency_hz: float
    t0_sign: int
    crossings_hz: list[float]
    ugf_hz: float | None
    phase_crossing_deg: float | None
    phase_margin_deg: float | None
    gain_margin_db: float | None
    gain_margin_hz: float | None
    verdict: str
    reason: str

    def as_record(self) -> dict:
        def khz(value):
            return None if value is None else round(value / 1e3, 4)

        def fixed(value, digits=3):
            return None if value is None else round(value, digits)

        return {"dc_gain_db": round(self.dc_gain_db, 3), "dc_frequency_hz": self.dc_frequency_hz,
                "t0_sign": self.t0_sign, "phase_lowest_deg": fixed(self.phase_deg[0], 2),
                "phase_top_deg": fixed(self.phase_deg[-1], 2), "ugf_khz": khz(self.ugf_hz),
                "phase_crossing_deg": fixed(self.phase_crossing_deg, 2),
                "phase_margin_deg": fixed(self.phase_margin_deg, 2),
                "gain_margin_db": fixed(self.gain_margin_db, 2), "gain_margin_khz": khz(self.gain_margin_hz),
                "crossings_khz": [khz(value) for value in self.crossings_hz],
                "verdict": self.verdict, "reason": self.reason}


def decibels(value: float) -> float:
    return 20 * math.log10(value) if value > 0 else -math.inf


# Read one AC run

def read_run(text: str | None, names: list[str] = PROBE_VECTORS) -> Response:
    """Frequency and complex vectors of a wrdata file, each vector as a real and an imaginary column."""
    if not text or not text.strip():
        raise LoopError("AC run is empty")
    rows = [line.split() for line in text.splitlines() if line.strip()]
    header = [name.lower() for name in rows[0]]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise LoopError(f"AC run header is {' '.join(rows[0])}, expected {' '.join(expected)}")
    frequency: list[float] = []
    vectors: dict[str, list[complex]] = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise LoopError(f"AC run line {number} has {len(row)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise LoopError(f"AC run line {number} is garbled: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"AC run line {number} is not finite: {' '.join(row)}")
        if values[0] <= 0 or (frequency and values[0] <= frequency[-1]):
            raise LoopError(f"AC run line {number}: frequency {values[0]:g} does not rise")
        frequency.append(values[0])
        for index, name in enumerate(names):
            vectors[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if len(frequency) < 2:
        raise LoopError("AC run holds fewer than two frequencies")
    return Response(frequency, vectors)


# Combine the probe runs

def tian(voltage: Response, current: Response) -> list[complex]:
    """Loop gain from the voltage and the current injection.

    In the voltage run the probe source sets V(drive) - V(load). In the current run 1 A is injected
    into the drive side, and iprobe flows from the drive side to the load side. With
    Tv = -V(drive)/V(load) and Ti = (1 - iprobe)/iprobe, T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    if len(voltage.frequency) != len(current.frequency) or any(
            abs(a - b) > 1e-9 * a for a, b in zip(voltage.frequency, current.frequency)):
        raise LoopError("voltage and current runs differ in frequency")
    gain = []
    for index, frequency in enumerate(voltage.frequency):
        load = voltage.vectors["vload"][index]
        through = current.vectors["iprobe"][index]
        if load == 0 or through == 0:
            raise LoopError(f"probe run is zero at {frequency:g} Hz")
        by_voltage = -voltage.vectors["vdrive"][index] / load
        by_current = (1 - through) / through
        denominator = by_voltage + by_current + 2
        if denominator == 0:
            raise LoopError(f"probe runs give no loop gain at {frequency:g} Hz")
        gain.append((by_voltage * by_current - 1) / denominator)
    return gain


def broken(response: Response) -> list[complex]:
    """Loop gain of a loop opened at AC, driven on its load side: T = -V(drive)/V(load)."""
    gain = []
    for frequency, drive, load in zip(response.frequency, response.vectors["vdrive"], response.vectors["vload"]):
        if load == 0:
            raise LoopError(f"load side is zero at {frequency:g} Hz")
        gain.append(-drive / load)
    return gain


# Find the phase and the margins

def unwrap(values: list[complex]) -> list[float]:
    """Phase in degrees from the first point on, each step on the branch nearest the previous point."""
    phase = [math.degrees(cmath.phase(values[0]))]
    for value in values[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        phase.append(phase[-1] + step - 360 * round(step / 360))
    return phase


def loop_phase(gain: list[complex], sign: int) -> list[float]:
    """Phase of T in degrees, unwrapped from the highest frequency down, on the branch that puts the
    lowest frequency nearest 0 deg for positive T(0) and nearest -180 deg for negative T(0).

    Fix the multiple of 360 deg at the bottom of the sweep, never at the top. At the top it counts
    the right-half-plane zeros, which the sweep cannot show: bgr lags about 530 deg by 1 GHz, where
    abs(T) levels out near -41 dB, so a branch in (-360, 0] there reads it 360 deg high. At the bottom
    it follows from the sign of T(0) and the open-loop poles in the right half plane, taken as none
    for a positive T(0) and one for a negative T(0), the case in which such a loop can be stable.
    A latch, which has none, then reads near -270 deg at its crossing and fails.
    """
    phase = [math.degrees(cmath.phase(gain[-1]))]
    for value in reversed(gain[:-1]):
        step = math.degrees(cmath.phase(value)) - phase[-1]
        phase.append(phase[-1] + step - 360 * round(step / 360))
    phase.reverse()
    expected = -180.0 if sign < 0 else 0.0
    turns = round((phase[0] - expected) / 360)
    return [value - 360 * turns for value in phase]


def log_cross(f1: float, f2: float, y1: float, y2: float, level: float) -> float:
    share = (level - y1) / (y2 - y1)
    return 10 ** (math.log10(f1) + share * (math.log10(f2) - math.log10(f1)))


def log_at(frequency: list[float], values: list[float], target: float) -> float:
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        if f1 <= target <= f2:
            share = (math.log10(target) - math.log10(f1)) / (math.log10(f2) - math.log10(f1))
            return values[index] + share * (values[index + 1] - values[index])
    raise LoopError(f"{target:g} Hz lies outside the sweep")


def margins(frequency: list[float], gain: list[complex], limit: float = PM_LIMIT_DEG,
            floor_db: float = T0_FLOOR_DB) -> Figures:
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise LoopError("loop gain needs one value at each of at least two frequencies")
    if any(value == 0 for value in gain):
        raise LoopError("loop gain is zero at some frequency")
    level = [decibels(abs(value)) for value in gain]
    sign = (gain[0].real > 0) - (gain[0].real < 0)
    phase = loop_phase(gain, sign)
    faults = []

    # Find the unity-gain crossings, either way
    crossings = [log_cross(frequency[i], frequency[i + 1], level[i], level[i + 1], 0.0)
                 for i in range(len(frequency) - 1) if (level[i] >= 0) != (level[i + 1] >= 0)]
    ugf = at_crossing = margin = None
    if not crossings:
        faults.append(f"gain never crosses 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")
    elif len(crossings) > 1:
        listed = ", ".join(f"{value:.4g} Hz" for value in crossings)
        faults.append(f"gain crosses 1 {len(crossings)} times, at {listed}")
    else:
        ugf = crossings[0]
        at_crossing = log_at(frequency, phase, ugf)
        margin = 180 + at_crossing
        if not -180 < at_crossing < 0:
            faults.append(f"phase {at_crossing:.2f} deg at the crossing lies outside -180 to 0 deg")
        elif margin < limit:
            faults.append(f"phase margin {margin:.2f} deg under {limit:g} deg")

    if sign == 0:
        faults.append(f"T is imaginary at {frequency[0]:g} Hz, so the sign of T(0) is undecided")
    if level[0] < floor_db:
        faults.append(f"abs(T(0)) {level[0]:.2f} dB under {floor_db:g} dB")

    # Read the gain margin where the phase first falls through -180 deg above the crossing. It tells
    # how far the loop gain can rise, for either sign. A loop with negative T(0) also fails when its
    # gain falls until abs(T(0)) reaches 1, and the floor on abs(T(0)) keeps that side.
    gain_margin = gain_margin_hz = None
    if ugf is not None:
        for i in range(len(frequency) - 1):
            if frequency[i + 1] > ugf and phase[i] > -180 >= phase[i + 1]:
                found = log_cross(frequency[i], frequency[i + 1], phase[i], phase[i + 1], -180.0)
                if found > ugf:
                    gain_margin_hz = found
                    gain_margin = -log_at(frequency, level, found)
                    break

    if faults:
        verdict, reason = "fail", ", ".join(faults)
    else:
        verdict, reason = "pass", (f"phase margin {margin:.2f} deg at least {limit:g} deg, "
                                   f"abs(T(0)) {level[0]:.2f} dB at least {floor_db:g} dB")
    return Figures(frequency, gain, phase, level[0], frequency[0], sign, crossings, ugf, at_crossing, margin,
                   gain_margin, gain_margin_hz, verdict, reason)


def measure(voltage: Response, current: Response, limit: float = PM_LIMIT_DEG) -> Figures:
    return margins(voltage.frequency, tian(voltage, current), limit)


def measure_break(response: Response, limit: float = PM_LIMIT_DEG) -> Figures:
    return margins(response.frequency, broken(response), limit)


def interpolate_complex(response: Response, name: str, target: float) -> complex:
    """A vector at one frequency, magnitude on log-log and phase on log frequency."""
    values = response.vectors[name]
    magnitude = log_at(response.frequency, [math.log10(abs(value)) for value in values], target)
    phase = log_at(response.frequency, unwrap(values), target)
    return cmath.rect(10 ** magnitude, math.radians(phase))


def summary(figures: Figures) -> str:
    text = (f"T(0) {'positive' if figures.t0_sign > 0 else 'negative' if figures.t0_sign < 0 else 'undecided'}, "
            f"abs(T(0)) {figures.dc_gain_db:.2f} dB at {figures.dc_frequency_hz:g} Hz")
    if figures.ugf_hz is not None:
        text += f", unity gain at {figures.ugf_hz / 1e3:.4g} kHz, phase margin {figures.phase_margin_deg:.2f} deg"
    if figures.gain_margin_db is not None:
        text += f", gain margin {figures.gain_margin_db:.2f} dB at {figures.gain_margin_hz / 1e3:.4g} kHz"
    elif figures.ugf_hz is not None and -180 < figures.phase_crossing_deg < 0:
        text += ", phase stays above -180 deg above the crossing"
    return f"{text}, {figures.verdict}: {figures.reason}"


def least_margin(records: list[dict]) -> dict:
    """The record with the least phase margin. A record without a margin counts as least."""
    if not records:
        raise LoopError("no loop records to compare")
    for record in records:
        if "phase_margin_deg" not in record or "run" not in record:
            raise LoopError(f"loop record without a run or a phase margin: {record!r}")
    return min(records, key=lambda record: (record["phase_margin_deg"] is not None,
                                            record["phase_margin_deg"] or 0.0, record["run"]))


def load(path: str | Path, names: list[str]) -> Response:
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"AC run {path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise LoopError(f"AC run {path} is not text") from None
    return read_run(text, names)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cliprim.loop",
                                     description="Loop gain, unity-gain frequency and margins from probe runs.")
    parser.add_argument("voltage", help="voltage-injection run (frequency, vdrive, vload, iprobe)")
    parser.add_argument("current", nargs="?", help="current-injection run with the same vectors")
    parser.add_argument("--break", dest="opened", action="store_true",
                        help="read one run of a loop opened at AC (frequency, vdrive, vload)")
    parser.add_argument("--limit", type=float, default=PM_LIMIT_DEG, help="least phase margin in degrees")
    arguments = parser.parse_args(argv)
    try:
        if arguments.opened:
            if arguments.current:
                raise LoopError("an opened loop takes one run")
            figures = measure_break(load(arguments.voltage, BREAK_VECTORS), arguments.limit)
        else:
            if not arguments.current:
                raise LoopError("the probe needs the current-injection run as well")
            figures = measure(load(arguments.voltage, PROBE_VECTORS), load(arguments.current, PROBE_VECTORS),
                              arguments.limit)
    except LoopError as error:
        print(f"LOOP ERROR {error}", flush=True)
        return 2

    # Print one figure a line, name = number, none where the loop gives none
    print(f"dc_gain_db = {figures.dc_gain_db:.4g}")
    print(f"t0_sign = {figures.t0_sign:+d}")
    for name, value, scale in (("ugf_hz", figures.ugf_hz, 1), ("pm_deg", figures.phase_margin_deg, 1),
                               ("gm_db", figures.gain_margin_db, 1), ("gm_hz", figures.gain_margin_hz, 1)):
        print(f"{name} = {'none' if value is None else f'{value * scale:.6g}'}")
    print(f"LOOP {figures.verdict.upper()} {figures.reason}", flush=True)
    return 0 if figures.verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
