"""Deck parts shared by the studies of bgr and its amplifier."""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cliprim import sizing, startpoint, symbols, window  # noqa: E402

STUDY = Path(__file__).resolve().parent
if str(STUDY) not in sys.path:
    sys.path.insert(0, str(STUDY))

import run_trim_ideal as ideal  # noqa: E402

BUILD = ROOT / "build"
NETLISTS = {"bgr": ROOT / "netlist" / "bgr.spice", "amp": ROOT / "netlist" / "amp.spice"}
SPICEINIT = ideal.SPICEINIT
CORNERS = ideal.STUDY_CORNERS
SUPPLIES = ideal.SUPPLIES

# Testbench of bgr: supply, trim code and the M5 output into a copy of VREF, whose current is
# the branch current that the sizing window judges. Ideal sources here belong to the bench only.
HARNESS = ["Xbgr vref iout trim0 trim1 trim2 trim3 trim4 vdd 0 bgr",
           "Vdd vdd 0 1.8",
           *[f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)],
           "Ecopy icopy 0 vref 0 1",
           "Viout iout icopy 0"]

NODES = startpoint.NODES


class DeckError(RuntimeError):
    """A netlist or cell view is missing, or a run failed or left the sizing window."""


def cells(block: str = "bgr") -> list[str]:
    amp = set(symbols.AMP_CELLS)
    if block == "amp":
        return sorted(amp)
    return sorted(amp | {cell for _, cell, _ in symbols.core_instances()} | set(symbols.STARTUP_CELLS)
                  | set(symbols.FILTER_CELLS))


def includes(block: str = "bgr") -> list[str]:
    """Cell views and the block's netlist; every file must exist."""
    paths = [BUILD / f"{cell}.spice" for cell in cells(block)] + [NETLISTS[block]]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        raise DeckError(f"missing {', '.join(missing)}; run make first")
    return [f".include {path}" for path in paths]


def header(corner: str, models: str = "combined") -> list[str]:
    try:
        return ideal.header(corner, models)
    except (ideal.StudyError, sizing.SizingError) as error:
        raise DeckError(str(error)) from None


def corner_of(corner: str) -> sizing.Corner:
    try:
        return ideal.corner_of(corner)
    except ideal.StudyError as error:
        raise DeckError(str(error)) from None


def estimate(corner: str, celsius: float, vdd: float | None = None) -> dict[str, float]:
    """Rough node voltages at the intended point, good enough to start Newton there."""
    vdd = corner_of(corner).vdd if vdd is None else vdd
    return startpoint.estimate(corner_of(corner).process, celsius, vdd)


def nodeset(corner: str, celsius: float, vdd: float | None = None, prefix: str = "xbgr.") -> str:
    """A .nodeset at the intended point, with every trim tap at its share of A."""
    vdd = corner_of(corner).vdd if vdd is None else vdd
    return startpoint.nodeset(corner_of(corner).process, celsius, vdd, prefix)


def code_alters(code: int, vdd: float) -> list[str]:
    return ideal.code_alters(code, vdd)


def supply_alters(code: int, vdd: float) -> list[str]:
    return [f"alter vdd dc = {vdd}", *code_alters(code, vdd)]


def nominal_code() -> int:
    try:
        return ideal.nominal_code()
    except ideal.StudyError as error:
        raise DeckError(str(error)) from None


def bgr_deck(title: str, corner: str, celsius: float, control: list[str], vdd: float | None = None,
             code: int | None = None, extra: list[str] | None = None, models: str = "combined") -> list[str]:
    """A deck of bgr in its testbench at one corner and temperature, started at the intended point."""
    vdd = corner_of(corner).vdd if vdd is None else vdd
    code = nominal_code() if code is None else code
    lines = [f"* {title}"] + header(corner, models) + includes("bgr") + HARNESS + list(extra or [])
    lines += [f".temp {celsius}", ".options reltol=1e-6", nodeset(corner, celsius, vdd),
              ".control", "set wr_singlescale", "set wr_vecnames", *supply_alters(code, vdd), *control,
              ".endc", ".end"]
    return lines


def run(name: str, lines: list[str], outputs: list[str], work: Path) -> dict[str, str]:
    """One deck in its own folder, one thread, through the sizing script's runner."""
    try:
        return sizing.run_deck(name, lines, outputs, work=work, spiceinit=SPICEINIT)
    except sizing.SizingError as error:
        raise DeckError(str(error)) from None


def read_columns(text: str, names: list[str]) -> dict[str, list[float]]:
    try:
        return sizing.read_columns(text, names)
    except sizing.SizingError as error:
        raise DeckError(str(error)) from None


def hold_window(corner: str, celsius: float, code: int, ibranch: float, a_minus_b: float,
                models: str = "combined") -> None:
    """A point outside the sizing window is a false state, and the bench fails."""
    try:
        verdict = window.in_window(corner, celsius, code, ibranch, a_minus_b, models=models)
    except window.WindowError as error:
        raise DeckError(f"{corner} {celsius:g} C code {code}: {error}") from None
    if not verdict.passed:
        raise DeckError(f"{corner} {celsius:g} C code {code}: false state, branch current {ibranch * 1e6:.4g} uA "
                        f"against {verdict.expected * 1e6:.4g} uA, {verdict.reason}")


# Testbench of the amplifier alone: INP at the common mode, and INN driven by a servo that holds
# OUT at the target through a 1e9 s low-pass, so the loop is closed at DC and open at any AC
# frequency. The input offset is V(INN) - V(INP) at the DC point. At a servo gain of 1 the output
# settles one offset away from the target, which moves the offset by that over the amplifier gain.
AMP_HARNESS = ["Xamp inp inn out vdd vdd 0 amp",
               "Vdd vdd 0 {vdd}",
               "Vcm inp 0 {vcm}",
               "Bservo servo 0 V = {vcm} + {servo_gain} * (V(out) - {target})",
               "Rservo servo inn 1e9",
               "Cservo inn 0 1"]
SERVO_GAIN = 1.0


def amp_deck(title: str, corner: str, celsius: float, vcm: float, target: float, control: list[str],
             vdd: float | None = None, section: str | None = None, extra: list[str] | None = None) -> list[str]:
    """A deck of the amplifier alone, its output held near target by the servo.

    section names a section of the kit's combined library (tt_mm for mismatch) in place of the
    corner's own model lines; the corner still gives the supply.
    """
    vdd = corner_of(corner).vdd if vdd is None else vdd
    models = [f".lib {sizing.library_path()} {section}"] if section else header(corner)
    guess = estimate(corner, celsius, vdd)
    lines = [f"* {title}"] + models + includes("amp")
    lines += [f".param vdd={vdd} vcm={vcm} target={target} servo_gain={SERVO_GAIN}"] + AMP_HARNESS + list(extra or [])
    lines += [f".temp {celsius}", ".options reltol=1e-6",
              f".nodeset v(out)={target:.4f} v(inn)={vcm:.4f} v(xamp.s)={guess['s'] - guess['a'] + vcm:.4f} "
              f"v(xamp.da)={guess['da']:.4f} v(xamp.db)={guess['db']:.4f} v(xamp.x)={target:.4f}",
              ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return lines
