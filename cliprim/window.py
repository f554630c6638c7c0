"""Operating-point window."""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cliprim.sizing import PARAMETER_FILE

WINDOW = 0.10
OFFSET_FLOOR = 0.70


class WindowError(RuntimeError):
    """The window cannot be judged: the parameter file or a figure is missing or garbled."""


@dataclass(frozen=True)
class Verdict:
    passed: bool
    ratio: float
    expected: float


def load(path: str | Path = PARAMETER_FILE) -> dict:
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"parameter file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WindowError(f"parameter file {path} is garbled: {error}") from None
    if not isinstance(data.get("expected_ua"), dict) or not data["expected_ua"]:
        raise WindowError(f"parameter file {path} holds no expected_ua tables")
    return data


def expected_current(corner: str, temperature: float, code: int, parameters: dict | None = None) -> float:
    """The sizing value of the branch current in amps."""
    parameters = load() if parameters is None else parameters
    tables = parameters.get("expected_ua", {})
    if corner not in tables:
        raise WindowError(f"no expected current for corner {corner}")
    table = tables[corner]
    temperatures = table.get("temperatures")
    if not isinstance(temperatures, list) or not temperatures:
        raise WindowError(f"corner {corner} lists no temperatures")
    matches = [index for index, value in enumerate(temperatures) if abs(float(value) - float(temperature)) < 1e-6]
    if len(matches) != 1:
        raise WindowError(f"corner {corner} has no expected current at {temperature:g} C")
    if isinstance(code, bool) or not isinstance(code, int):
        raise WindowError(f"trim code {code!r} is not a whole number")
    row = table.get(f"code_{code}")
    if not isinstance(row, list) or len(row) != len(temperatures):
        raise WindowError(f"corner {corner} has no expected current for code {code}")
    value = row[matches[0]]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise WindowError(f"expected current of {corner}, code {code}, {temperature:g} C is garbled: {value!r}")
    return float(value) * 1e-6


def ratio(current: float, expected: float) -> float:
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
        raise WindowError(f"branch current {current!r} is not a number")
    return float(current) / expected


def in_window(corner: str, temperature: float, code: int, current: float, parameters: dict | None = None) -> Verdict:
    """The branch current lies within 10% of the sizing value."""
    expected = expected_current(corner, temperature, code, parameters)
    share = ratio(current, expected)
    return Verdict(abs(share - 1) <= WINDOW, share, expected)


def in_offset_window(corner: str, temperature: float, code: int, current: float,
                     parameters: dict | None = None) -> Verdict:
    """The branch current is at least 70% of the sizing value, for the offset runs."""
    expected = expected_current(corner, temperature, code, parameters)
    share = ratio(current, expected)
    return Verdict(share >= OFFSET_FLOOR, share, expected)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cliprim.window",
                                     description="Holds a bench's branch current to the sizing value.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--current", type=float, required=True, help="branch current in amps")
    parser.add_argument("--offset", action="store_true", help="offset runs: at least 70% of the sizing value")
    parser.add_argument("--parameters", default=str(PARAMETER_FILE))
    arguments = parser.parse_args(argv)
    try:
        parameters = load(arguments.parameters)
        judge = in_offset_window if arguments.offset else in_window
        verdict = judge(arguments.corner, arguments.temp, arguments.code, arguments.current, parameters)
    except WindowError as error:
        print(f"WINDOW ERROR {error}", flush=True)
        return 2
    print(f"op_ratio = {verdict.ratio:.5g}")
    state = "inside" if verdict.passed else "outside"
    print(f"WINDOW {'PASS' if verdict.passed else 'FAIL'} {arguments.corner} {arguments.temp:g} C code {arguments.code}: "
          f"{arguments.current * 1e6:.4g} uA against {verdict.expected * 1e6:.4g} uA, {state}", flush=True)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
