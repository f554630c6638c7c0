"""Layout matching check."""

from __future__ import annotations

import argparse
import importlib
import pkgutil
import sys
from pathlib import Path

from cliprim.matching import rings
from cliprim.matching.layout import Device, Drawn, Label, parse_ext, read_layout
from cliprim.matching.record import Finding, MatchError, need

__all__ = ["Device", "Drawn", "Finding", "Label", "MatchError", "check", "check_record", "judge", "load_record",
           "main", "parse_ext", "read_layout"]

# Modules of this package that are not the judge of a primitive
SHARED = {"contacts", "grid", "layout", "record", "rings"}


def judge_module(primitive: str):
    """The module that judges a primitive, named as the primitive."""
    judges = {info.name for info in pkgutil.iter_modules(__path__)} - SHARED
    if primitive not in judges:
        raise MatchError(f"record is of an unknown primitive '{primitive}'")
    return importlib.import_module(f"{__name__}.{primitive}")


def check_record(record) -> None:
    """Raises MatchError where the record lacks what its primitive needs."""
    primitive = need(record, "primitive", str)
    rings.check_record(record)
    judge_module(primitive).check_record(record)


def load_record(path: Path) -> dict:
    from cliprim.matching import record as records

    loaded = records.load(path)
    check_record(loaded)
    return loaded


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    check_record(record)
    return judge_module(record["primitive"]).judge(record, drawn) + rings.judge(record, drawn)


def check(base: Path) -> list[Finding]:
    """Checks build/CELL: the record CELL.match.json against the layout CELL.mag."""
    record = load_record(base.with_name(base.name + ".match.json"))
    drawn = read_layout(base.with_name(base.name + ".mag"), base.parent / "run" / "match" / base.name)
    return judge(record, drawn)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cliprim.matching", description="Holds a primitive's layout to its matching record.")
    parser.add_argument("cells", nargs="+", type=Path, help="build/CELL, without a suffix")
    options = parser.parse_args(argv)
    failed = 0
    for base in options.cells:
        print(f"matching {base.name}", flush=True)
        try:
            findings = check(base)
        except MatchError as error:
            print(f"MATCH ERROR {base.name}: {error}")
            failed = max(failed, 2)
            continue
        for finding in findings:
            print(f"  fail {finding}")
        if findings:
            print(f"MATCH FAIL {base.name}: {', '.join(dict.fromkeys(finding.property for finding in findings))}")
            failed = max(failed, 1)
        else:
            print(f"MATCH PASS {base.name}")
    return failed
