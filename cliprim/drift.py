"""Box-method drift and trim code search."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

LIMIT_PPM = 30.0
COLUMNS = ("vdd", "code", "temp", "vref")


class DriftError(RuntimeError):
    """A drift could not be computed: the table is missing, incomplete or garbled."""


def box_drift(vref_by_temperature: dict[float, float]) -> float:
    """(max - min) / mean / (Tmax - Tmin) in ppm/K, the mean taken over the table's own points."""
    if len(vref_by_temperature) < 2:
        raise DriftError("a drift needs at least two temperatures")
    temperatures = [float(t) for t in vref_by_temperature]
    values = [float(v) for v in vref_by_temperature.values()]
    if not all(math.isfinite(x) for x in temperatures + values):
        raise DriftError("a temperature or VREF is not finite")
    if len(set(temperatures)) != len(temperatures):
        raise DriftError("a temperature appears twice")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise DriftError(f"mean VREF is not positive: {mean}")
    span = max(temperatures) - min(temperatures)
    return (max(values) - min(values)) / mean / span * 1e6


def within_limit(drift_ppm: float, limit: float = LIMIT_PPM) -> bool:
    if not (math.isfinite(drift_ppm) and math.isfinite(limit)):
        raise DriftError("a drift or its limit is not finite")
    return drift_ppm <= limit


# Read a trim table

def read_table(text: str | None) -> dict[float, dict[int, dict[float, float]]]:
    """VREF by supply, code and temperature from a table with the columns vdd, code, temp and vref."""
    if not text or not text.strip():
        raise DriftError("trim table is empty")
    rows = [line.replace(",", " ").split() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    header = [name.lower() for name in rows[0]]
    if sorted(header) != sorted(COLUMNS):
        raise DriftError(f"trim table header is {' '.join(rows[0])}, expected {' '.join(COLUMNS)}")
    position = {name: header.index(name) for name in COLUMNS}

    table: dict[float, dict[int, dict[float, float]]] = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise DriftError(f"trim table line {number} has {len(row)} columns, expected {len(header)}")
        try:
            vdd = float(row[position["vdd"]])
            code_value = float(row[position["code"]])
            temperature = float(row[position["temp"]])
            vref = float(row[position["vref"]])
        except ValueError:
            raise DriftError(f"trim table line {number} is garbled: {' '.join(row)}") from None
        if not all(math.isfinite(x) for x in (vdd, code_value, temperature, vref)) or code_value != int(code_value):
            raise DriftError(f"trim table line {number} is garbled: {' '.join(row)}")
        codes = table.setdefault(vdd, {})
        points = codes.setdefault(int(code_value), {})
        if temperature in points:
            raise DriftError(f"trim table repeats vdd {vdd:g}, code {int(code_value)}, {temperature:g} C")
        points[temperature] = vref
    check_complete(table)
    return table


def check_complete(table, codes=None) -> None:
    """Every supply holds the same codes and every code the same temperatures."""
    if not table:
        raise DriftError("trim table holds no rows")
    supplies = sorted(table)
    code_sets = {vdd: set(table[vdd]) for vdd in supplies}
    wanted = set(codes) if codes is not None else code_sets[supplies[0]]
    for vdd in supplies:
        if code_sets[vdd] != wanted:
            missing = sorted(wanted - code_sets[vdd])
            extra = sorted(code_sets[vdd] - wanted)
            raise DriftError(f"vdd {vdd:g} lacks codes {missing} or adds codes {extra}")
    temperatures = None
    for vdd in supplies:
        for code in sorted(table[vdd]):
            points = set(table[vdd][code])
            if temperatures is None:
                temperatures = points
            elif points != temperatures:
                missing = sorted(temperatures - points) or sorted(points - temperatures)
                raise DriftError(f"vdd {vdd:g}, code {code} differs in temperatures {missing}")


# Pick one code for all supplies

def choose_code(table, codes=None) -> tuple[int, dict[float, float]]:
    """The code whose worse drift over the supplies is least, with the drift at each supply.

    A tie goes to the lower code.
    """
    check_complete(table, codes)
    best = None
    for code in sorted(next(iter(table.values()))):
        drifts = {vdd: box_drift(table[vdd][code]) for vdd in table}
        worse = max(drifts.values())
        if best is None or worse < best[0]:
            best = (worse, code, drifts)
    return best[1], best[2]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cliprim.drift",
                                     description="Picks the trim code of a corner from a VREF table.")
    parser.add_argument("table", help="table with the columns vdd, code, temp and vref")
    parser.add_argument("--vdd", type=float, help="supply of the row to print")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.table)
        if not path.is_file():
            raise DriftError(f"trim table {path} does not exist")
        table = read_table(path.read_text())
        code, drifts = choose_code(table)
        supplies = [arguments.vdd] if arguments.vdd is not None else sorted(table)
        for vdd in supplies:
            if vdd not in table:
                raise DriftError(f"trim table has no supply {vdd:g}")
    except DriftError as error:
        print(f"DRIFT ERROR {error}", flush=True)
        return 2

    # Print the figures of the chosen code, name = number for the row's supply
    print(f"code = {code}")
    for vdd in supplies:
        if arguments.vdd is None:
            print(f"vdd {vdd:g} V, code {code}:")
        for temperature, vref in sorted(table[vdd][code].items()):
            print(f"vref = {vref:.6g}" if arguments.vdd is not None else f"  {temperature:g} C: {vref:.6g} V")
        print(f"drift_ppm = {drifts[vdd]:.4g}" if arguments.vdd is not None else f"  drift {drifts[vdd]:.4g} ppm/K")
    worse = max(drifts.values())
    return 0 if within_limit(worse) else 1


if __name__ == "__main__":
    sys.exit(main())
