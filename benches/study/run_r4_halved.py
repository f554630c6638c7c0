"""Trim search of bgr with its curvature resistors halved."""

from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cliprim import bgr_bench, sizing, startpoint, window  # noqa: E402
from cliprim.bgr_bench import CODES, SUPPLIES, TEMPERATURES  # noqa: E402

WORK = ROOT / "build" / "study" / "r4_halved"
RESULT = STUDY / "r4_halved.json"
COMMAND = "python3 benches/study/run_r4_halved.py"
DECK = ROOT / "benches" / "trim.sp"
NETLIST = ROOT / "netlist" / "bgr.spice"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
WORKERS = 3

# The kit's compatibility mode, as signoff runs the trim bench
SPICEINIT = sizing.SPICEINIT

# A second R4 string across the first halves R4a, or R4a and R4b, with unused ends on E3
R4_LINE = "XR4 E3 A E3 B E3 E3 VSS res_string_R4_L5p30"
VARIANTS = {"both": "XR4H E3 A E3 B E3 E3 VSS res_string_R4_L5p30",
            "r4a": "XR4H E3 A E3 E3 E3 E3 VSS res_string_R4_L5p30"}


def netlist(variant: str) -> Path:
    text = NETLIST.read_text()
    if text.count(R4_LINE) != 1:
        raise bgr_bench.BenchError(f"{NETLIST.name} has no single line {R4_LINE}")
    path = WORK / f"bgr_{variant}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* Written by {COMMAND}: bgr with {VARIANTS[variant]} added\n"
                    + text.replace(R4_LINE, f"{R4_LINE}\n{VARIANTS[variant]}"))
    return path


def deck(variant: str, corner: str) -> list[str]:
    """The trim bench's deck on the changed netlist, with the corner's models, supply and start."""
    setting = sizing.CORNERS[corner]
    body = DECK.read_text().splitlines()
    cells = [ROOT / "build" / f"{cell}.spice" for cell in sorted(cells_of_bgr())]
    missing = [str(path.relative_to(ROOT)) for path in cells if not path.is_file()]
    if missing:
        raise bgr_bench.BenchError(f"missing {', '.join(missing)}; run make first")
    mirror, pair, load = startpoint.SHIFTS[setting.process] if corner in ("sf_cold", "fs_hot") else (0.0, 0.0, 0.0)
    lines = [f"* bgr with R4 halved ({variant}) at {corner}, every code at both supplies", f"* Written by {COMMAND}"]
    lines += sizing.corner_header(sizing.library_path(), setting)
    lines += [f".temp {setting.temperature:g}", f".param vdd={setting.vdd}"]
    lines += [f".include {path}" for path in cells] + [f".include {netlist(variant)}"]
    lines += [line for line in body[1:] if line.strip() != ".end"]
    lines += [f".param start_mirror={mirror} start_pair={pair} start_load={load}", ".end"]
    return lines


def cells_of_bgr() -> set[str]:
    """Every library cell that the netlist of bgr instantiates."""
    names = set()
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1] not in ("bgr_core", "amp"):
            names.add(fields[-1])
    return names


def study(variant: str, corner: str) -> dict:
    name = f"trim_{variant}_{corner}"
    try:
        texts = sizing.run_deck(name, deck(variant, corner), [bgr_bench.TRIM_DATA], work=WORK, spiceinit=SPICEINIT)
    except sizing.SizingError as error:
        raise bgr_bench.BenchError(str(error)) from None
    points = bgr_bench.read_trim(texts[bgr_bench.TRIM_DATA])
    parameters = window.load()
    ratios = [values["ibranch"] / window.expected_current(corner, celsius, code, parameters)
              for (_, celsius, code), values in points.items()]
    balance = max(abs(values["va"] - values["vb"]) for values in points.values())
    figures = bgr_bench.trim_figures(points, SUPPLIES[0])
    vrefs = [points[(supply, celsius, figures["code"])]["vref"] for supply in SUPPLIES for celsius in TEMPERATURES]
    result = {"run": name, "command": f"cd {(WORK / name).relative_to(ROOT)} && ngspice -b {name}.sp",
              "corner": corner, "code": figures["code"],
              "drift_ppm": {f"{supply:g}": round(drift_ppm, 3) for supply, drift_ppm in figures["drifts"].items()},
              "vref_min_mv": round(min(vrefs) * 1e3, 3), "vref_max_mv": round(max(vrefs) * 1e3, 3),
              "current_ratio": [round(min(ratios), 4), round(max(ratios), 4)],
              "largest_a_minus_b_mv": round(balance * 1e3, 4)}
    print(f"{name}: code {result['code']}, drift {result['drift_ppm']} ppm/K, VREF {result['vref_min_mv']} to "
          f"{result['vref_max_mv']} mV, branch current {result['current_ratio'][0]} to {result['current_ratio'][1]} "
          f"of the sizing value", flush=True)
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Trim search of bgr with R4 halved, five corners.")
    parser.add_argument("--variants", nargs="*", default=list(VARIANTS), choices=list(VARIANTS))
    parser.add_argument("--no-record", action="store_true", help="leave the recorded results alone")
    options = parser.parse_args(argv)
    started = time.monotonic()
    jobs = [(variant, corner) for variant in options.variants for corner in CORNERS]
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            rows = list(pool.map(lambda job: study(*job), jobs))
    except (bgr_bench.BenchError, sizing.SizingError, window.WindowError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2
    result = {"generator": COMMAND, "variants": VARIANTS, "codes": len(CODES), "temperatures": len(TEMPERATURES),
              "runs": {f"{row['run']}": row for row in rows}, "wall_s": round(time.monotonic() - started, 1)}
    for variant in options.variants:
        worst = max(max(row["drift_ppm"].values()) for row in rows if row["run"].startswith(f"trim_{variant}_"))
        print(f"{variant}: worst drift after the trim search {worst} ppm/K", flush=True)
    if not options.no_record:
        RESULT.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{result['wall_s']} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
