"""Builds the library cells."""

from __future__ import annotations

import argparse
import importlib
import pkgutil
import sys
import time
from pathlib import Path

from cliprim import primitives
from cliprim.magic import MagicError


def library() -> dict:
    """Every library cell, from the CELLS table of each primitive module."""
    cells = {}
    for info in sorted(pkgutil.iter_modules(primitives.__path__), key=lambda info: info.name):
        module = importlib.import_module(f"{primitives.__name__}.{info.name}")
        for cell, builder in getattr(module, "CELLS", {}).items():
            if cell in cells:
                raise ValueError(f"cell {cell} is defined twice")
            cells[cell] = builder
    return cells


def main(argv: list[str] | None = None) -> int:
    cells = library()
    parser = argparse.ArgumentParser(prog="python -m cliprim.build", description="Draws library cells into a build folder.")
    parser.add_argument("cells", nargs="*", help=f"cells to build (default: all of {', '.join(cells)})")
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--list", action="store_true", help="print the library's cells and stop")
    options = parser.parse_args(argv)
    if options.list:
        print(" ".join(cells))
        return 0
    unknown = [cell for cell in options.cells if cell not in cells]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    for cell in options.cells or cells:
        start = time.monotonic()
        try:
            cells[cell](options.out)
        except MagicError as error:
            print(f"build {cell}: {error}", file=sys.stderr)
            return 1
        print(f"built {cell} in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
