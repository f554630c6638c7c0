"""Builds the library cells."""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from cliprim.magic import MagicError
from cliprim.primitives import guard_ring, pnp_array

CELLS = {
    "pnp_array_W3p40L3p40": lambda out: pnp_array.build(out, "W3p40L3p40"),
    "pnp_array_W0p68L0p68": lambda out: pnp_array.build(out, "W0p68L0p68"),
    "guard_ring_ptap": lambda out: guard_ring.build(out),
}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cliprim.build", description="Draws library cells into a build folder.")
    parser.add_argument("cells", nargs="*", help=f"cells to build (default: all of {', '.join(CELLS)})")
    parser.add_argument("--out", type=Path, default=Path("build"))
    options = parser.parse_args(argv)
    unknown = [cell for cell in options.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    for cell in options.cells or CELLS:
        start = time.monotonic()
        try:
            CELLS[cell](options.out)
        except MagicError as error:
            print(f"build {cell}: {error}", file=sys.stderr)
            return 1
        print(f"built {cell} in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
