"""Resistor strings of the reference core."""

from __future__ import annotations

import dataclasses
import tomllib
from pathlib import Path

from cliprim.primitives import res_string

ROOT = Path(__file__).resolve().parents[2]
PARAMETER_FILE = ROOT / "sizing" / "bgr.toml"
SEGMENTS = (1, 2, 4, 8, 16)


class SizingFileError(RuntimeError):
    """The sizing parameter file is missing or lacks a unit count."""


@dataclasses.dataclass(frozen=True)
class String:
    """One resistor string of the core: its cell, resistor names and the core resistors they hold."""

    cell: str
    resistors: dict[str, str]
    trimmed: tuple[str, ...] = ()
    matched: bool = False


STRINGS = [
    String("res_string_R2_L5p30", {"A": "R2a", "B": "R2b"}, trimmed=("A", "B"), matched=True),
    String("res_string_R4_L5p30", {"A": "R4a", "B": "R4b"}, matched=True),
    String("res_string_R1R3_L5p30", {"A": "R1", "B": "R3"}),
]


def read_units(path: Path | None = None) -> dict[str, int]:
    """Unit counts of R1, the fixed part of R2, R3 and R4, from the sizing parameter file."""
    path = Path(path or PARAMETER_FILE)
    if not path.is_file():
        raise SizingFileError(f"sizing parameter file {path} does not exist; run python3 -m cliprim.sizing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingFileError(f"sizing parameter file {path} is garbled: {error}") from None
    section = data.get("units")
    if not isinstance(section, dict):
        raise SizingFileError(f"sizing parameter file {path} has no [units] table")
    units = {}
    for key in ("r1", "r2_fixed", "r3", "r4"):
        value = section.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise SizingFileError(f"sizing parameter file {path}: units.{key} must be a whole number of at least 1")
        units[key] = value
    return units


def core_units(units: dict[str, int]) -> dict[str, int]:
    """Units of every core resistor, R2a and R2b with all five trim segments open."""
    r2 = units["r2_fixed"] + sum(SEGMENTS)
    return {"R1": units["r1"], "R2a": r2, "R2b": r2, "R3": units["r3"], "R4a": units["r4"], "R4b": units["r4"]}


@dataclasses.dataclass(frozen=True)
class Plan:
    """What res_string draws for one string: unit counts, taps, and spare units."""

    cell: str
    units: dict[str, int]
    taps: list[tuple[str, int]]
    spare: tuple[str, ...]
    resistors: dict[str, str]

    def segment_taps(self, name: str) -> list[str]:
        """Tap ports at the segment boundaries, from the VSS end upwards."""
        return [res_string.tap_port(resistor, after) for resistor, after in self.taps
                if resistor == name and (name not in self.spare or after > 1)]


def plan(string: String, units: dict[str, int]) -> Plan:
    """Counts and taps of a string.

    res_string can centre only one odd resistor a string. An odd matched pair therefore gets one
    spare unit at the first end of both resistors, and in another string every odd resistor after
    the first gets one. A tap follows the spare unit, and the core ties it to the resistor's first
    port, which shorts the spare unit.
    """
    counts = core_units(units)
    drawn = {}
    spare = []
    odd_seen = False
    for name, role in string.resistors.items():
        count = counts[role]
        if count % 2:
            if odd_seen or string.matched:
                count += 1
                spare.append(name)
            odd_seen = True
        drawn[name] = count
    taps = []
    for name in string.resistors:
        offset = 1 if name in spare else 0
        if offset:
            taps.append((name, 1))
        if name in string.trimmed:
            after = offset
            for segment in SEGMENTS:
                after += segment
                taps.append((name, after))
    return Plan(string.cell, drawn, taps, tuple(spare), dict(string.resistors))


def plans(units: dict[str, int] | None = None) -> dict[str, Plan]:
    units = units or read_units()
    return {string.cell: plan(string, units) for string in STRINGS}


def build_string(out: Path, string: String) -> str:
    drawn = plan(string, read_units())
    return res_string.build(out, drawn.units, res_string.CORE_LENGTH, drawn.taps, cell=drawn.cell)


# R_F of the VREF filter: 44 units of 0.35 by 98.60 um give 32 Mohm at tt, 27 C in about 5,200 um2
RF_UNITS = 44
RF_LENGTH = 98.60

# Always-on resistor of the start-up, in the core's width. Long units keep the element count of
# every simulation of bgr low; 16 of them at 42.40 um give about 1.1 Mohm.
RS_UNITS = 16
RS_LENGTH = 42.40

# Single-resistor cells
SINGLES = {
    "res_string_RF_W0p35": (RF_UNITS, RF_LENGTH, res_string.NARROW),
    "res_string_RS_L42p40": (RS_UNITS, RS_LENGTH, res_string.WIDTH),
}


def build_single(out: Path, cell: str) -> str:
    count, length, width = SINGLES[cell]
    return res_string.build(out, {"A": count}, length, cell=cell, width=width)


CELLS = {string.cell: (lambda out, string=string: build_string(out, string)) for string in STRINGS}
CELLS.update({cell: (lambda out, cell=cell: build_single(out, cell)) for cell in SINGLES})
