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
BALANCE_V = 0.010
MODEL_SETS = {"combined": "expected_ua", "older": "expected_ua_older"}


class WindowError(RuntimeError):
    """The window cannot be judged: the parameter file or a figure is missing or garbled."""


@dataclass(frozen=True)
class Verdict:
    passed: bool
    ratio: float
    expected: float
    a_minus_b: float
    reason: str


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


def expected_current(corner: str, temperature: float, code: int, parameters: dict | None = None,
                     models: str = "combined") -> float:
    """The sizing value of the branch current in amps, for the model set that the bench runs."""
    if models not in MODEL_SETS:
        raise WindowError(f"unknown model set {models!r}, expected one of {', '.join(MODEL_SETS)}")
    parameters = load() if parameters is None else parameters
    tables = parameters.get(MODEL_SETS[models])
    if not isinstance(tables, dict) or not tables:
        raise WindowError(f"parameter file holds no {MODEL_SETS[models]} tables for the {models} models")
    if corner not in tables:
        raise WindowError(f"no expected current for corner {corner} with the {models} models")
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


def number(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WindowError(f"{name} {value!r} is not a number")
    return float(value)


def ratio(current: float, expected: float) -> float:
    return number(current, "branch current") / expected


def judged(share: float, expected: float, a_minus_b: float, current_held: bool, rule: str) -> Verdict:
    """The current rule and the balance of A and B, which an unregulated point can miss."""
    balance = number(a_minus_b, "A - B")
    balanced = abs(balance) <= BALANCE_V
    if not current_held:
        reason = f"branch current {share:.4g} of the sizing value, {rule}"
    elif not balanced:
        reason = f"A - B is {balance * 1e3:.4g} mV, over {BALANCE_V * 1e3:g} mV, so the loop does not regulate"
    else:
        reason = f"branch current {share:.4g} of the sizing value and A - B {balance * 1e3:.4g} mV"
    return Verdict(current_held and balanced, share, expected, balance, reason)


def in_window(corner: str, temperature: float, code: int, current: float, a_minus_b: float,
              parameters: dict | None = None, models: str = "combined") -> Verdict:
    """The branch current lies within 10% of the sizing value, and A equals B within 10 mV."""
    expected = expected_current(corner, temperature, code, parameters, models)
    share = ratio(current, expected)
    return judged(share, expected, a_minus_b, abs(share - 1) <= WINDOW, f"outside {WINDOW:.0%}")


def in_offset_window(corner: str, temperature: float, code: int, current: float, a_minus_b: float,
                     parameters: dict | None = None, models: str = "combined") -> Verdict:
    """The branch current is at least 70% of the sizing value, for the offset runs, and A equals B within 10 mV."""
    expected = expected_current(corner, temperature, code, parameters, models)
    share = ratio(current, expected)
    return judged(share, expected, a_minus_b, share >= OFFSET_FLOOR, f"under {OFFSET_FLOOR:.0%}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cliprim.window",
                                     description="Holds a bench's branch current to the sizing value.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--current", type=float, required=True, help="branch current in amps")
    parser.add_argument("--a-minus-b", dest="a_minus_b", type=float, required=True, help="V(A) - V(B) in volts")
    parser.add_argument("--models", default="combined", help=f"model set: {', '.join(MODEL_SETS)}")
    parser.add_argument("--offset", action="store_true", help="offset runs: at least 70% of the sizing value")
    parser.add_argument("--parameters", default=str(PARAMETER_FILE))
    arguments = parser.parse_args(argv)
    try:
        parameters = load(arguments.parameters)
        judge = in_offset_window if arguments.offset else in_window
        verdict = judge(arguments.corner, arguments.temp, arguments.code, arguments.current, arguments.a_minus_b,
                        parameters, arguments.models)
    except WindowError as error:
        print(f"WINDOW ERROR {error}", flush=True)
        return 2
    print(f"op_ratio = {verdict.ratio:.5g}")
    print(f"WINDOW {'PASS' if verdict.passed else 'FAIL'} {arguments.corner} {arguments.temp:g} C code {arguments.code}, "
          f"{arguments.models} models: {arguments.current * 1e6:.4g} uA against {verdict.expected * 1e6:.4g} uA, "
          f"{verdict.reason}", flush=True)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
