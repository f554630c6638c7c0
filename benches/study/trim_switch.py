"""Trim switch on-resistance against the trim step."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from cliprim import mismatch  # noqa: E402
from cliprim.primitives import mos  # noqa: E402

SWITCH = mos.TRIM_SWITCH
ISWITCH = 1.5e-6

# Take the switch at ss, 125 C and the lowest supply, and sweep its source past the highest voltage that it
# sees, which is 31 steps of 1.5 uA at the res high step of 9.03 kohm, or 0.42 V
SWITCH_CORNER = ("ss", 125.0, 1.62)
SOURCE_VOLTAGES = [0.0, 0.1, 0.2, 0.3, 0.42, 0.45]
HAND_POINT = 0.42

# Smallest step, one core unit at the res low corner and 125 C
STEP_CORNER = ("ll", 125.0)
STEP_LENGTH = 5.3
STEP_WIDTH = 1.41
STEP_CURRENT = 1e-6
RES_LOW_SHEET = 1700.0

# Closed switches change by up to four between neighbouring codes
SWITCHES_CHANGED = 4
LIMIT = 0.05

EPSILON_0 = 8.854e-12
MODEL_NAMES = ("u0", "ute", "toxe", "tnom", "epsrox")
FINGER = f"m.xunit.m{mos.NFET}"


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"


def point_tag(volts: float) -> str:
    return f"vs{volts:g}".replace(".", "p")


def switch_deck(path: Path) -> list[str]:
    """Writes the switch deck; returns the names that it echoes."""
    section, temperature, gate = SWITCH_CORNER
    names = []
    lines = [f"* Trim switch on-resistance at {section}, {temperature:g} C, gate at {gate:g} V",
             "* Written by benches/study/trim_switch.py",
             f".param vg={gate:g} iswitch={ISWITCH:g} wf={SWITCH.w:g} lf={SWITCH.l:g}",
             f".lib {kit_library() / 'sky130.lib.spice'} {section}", f".temp {temperature:g}",
             *mos.netlist(SWITCH).splitlines(), f".include {HERE / 'trim_switch.cir'}",
             "", ".control", "set num_threads=1"]
    for volts in SOURCE_VOLTAGES:
        tag = point_tag(volts)
        lines += [f"alter vsrc dc = {volts:g}", "op",
                  f"let ron_{tag} = (v(d) - v(s)) / {ISWITCH:g}", f"echo {mismatch.MARK} ron_{tag} $&ron_{tag}",
                  f"let unit_{tag} = (v(du) - v(s)) / {ISWITCH:g}", f"echo {mismatch.MARK} unit_{tag} $&unit_{tag}"]
        names += [f"ron_{tag}", f"unit_{tag}"]
        if volts == HAND_POINT:
            lines += [f"let vth = @{FINGER}[vth]", f"echo {mismatch.MARK} vth $&vth",
                      f"showmod {FINGER} : {' '.join(MODEL_NAMES)}"]
            names.append("vth")
    lines += [".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return names


def step_deck(path: Path) -> list[str]:
    section, temperature = STEP_CORNER
    lines = [f"* Trim step, one res_xhigh_po_1p41 unit, at {section}, {temperature:g} C",
             "* Written by benches/study/trim_switch.py",
             f".param lstep={STEP_LENGTH:g} istep={STEP_CURRENT:g}",
             f".lib {kit_library() / 'sky130.lib.spice'} {section}", f".temp {temperature:g}",
             f".include {HERE / 'trim_step.cir'}",
             "", ".control", "set num_threads=1", "op",
             f"let step = v(a) / {STEP_CURRENT:g}", f"echo {mismatch.MARK} step $&step", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return ["step"]


def read_model(text: str | None, names=MODEL_NAMES) -> dict[str, float]:
    """Model parameters as ngspice's showmod prints them, one 'name value' line each."""
    if not text:
        raise mismatch.MeasurementError("ngspice output is empty")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s+(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise mismatch.MeasurementError(f"model parameter {name} is printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise mismatch.MeasurementError(f"model parameter {name} is not a number: {found[0]}") from None
        if not math.isfinite(values[name]):
            raise mismatch.MeasurementError(f"model parameter {name} is not finite")
    return values


def hand_on_resistance(w: float, l: float, vgs: float, vth: float, model: dict[str, float],
                       temperature: float) -> float:
    """Square-law triode resistance L / (W mu Cox (VGS - VT)), mobility scaled from tnom by (T/tnom)^ute."""
    overdrive = vgs - vth
    if overdrive <= 0 or w <= 0 or l <= 0:
        raise mismatch.MeasurementError(f"no triode channel at VGS {vgs:g} V and VT {vth:g} V")
    kelvin = temperature + 273.15
    mobility = model["u0"] * (kelvin / model["tnom"]) ** model["ute"]
    oxide = model["epsrox"] * EPSILON_0 / model["toxe"]
    return l / (w * mobility * oxide * overdrive)


def jump_share(on_resistance: float, step: float, switches: int = SWITCHES_CHANGED) -> float:
    """The series resistance jump of that many switches as a share of one trim step."""
    if step <= 0 or on_resistance < 0:
        raise mismatch.MeasurementError("step must be positive and on-resistance not negative")
    return switches * on_resistance / step


def summarise(switch: dict[str, float], model: dict[str, float], step: float) -> dict:
    switch_points = {name: value for name, value in switch.items() if name.startswith("ron_")}
    worst_point, worst = mismatch.worst(switch_points)
    share = jump_share(worst, step)
    model_step = mismatch.xhigh_po_resistance(STEP_LENGTH, STEP_WIDTH, STEP_CORNER[1], rs=RES_LOW_SHEET)
    gate = SWITCH_CORNER[2]
    hand = hand_on_resistance(SWITCH.w, SWITCH.l, gate - HAND_POINT, switch["vth"], model, SWITCH_CORNER[1])
    unit = switch[f"unit_{point_tag(HAND_POINT)}"]
    return {
        "switch": {"model": SWITCH.model, "w_um": SWITCH.w, "l_um": SWITCH.l, "fingers": SWITCH.fingers},
        "on_resistance_ohm": {point: round(value, 2) for point, value in switch_points.items()},
        "worst": {"point": worst_point, "ohm": round(worst, 2)},
        "jump_ohm": round(SWITCHES_CHANGED * worst, 1),
        "step_ohm": round(step, 1),
        "jump_share_of_step": round(share, 4),
        "limit_share": LIMIT,
        "within_limit": mismatch.within(share, LIMIT),
        "step_model_tc_ohm": round(model_step, 1),
        "jump_share_of_model_tc_step": round(jump_share(worst, model_step), 4),
        "hand_point": {"source_v": HAND_POINT, "vgs": round(gate - HAND_POINT, 3), "vth": round(switch["vth"], 4),
                       **model, "finger_simulated_ohm": round(unit, 1), "finger_hand_ohm": round(hand, 1),
                       "simulated_over_hand": round(unit / hand, 3)},
    }


def run(job: dict) -> tuple[str, str]:
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # Run in the deck's folder, where ngspice leaves its model check file
    deck = Path(job["deck"])
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, capture_output=True,
                          text=True)
    output = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(output)
    if done.returncode != 0:
        raise mismatch.MeasurementError(f"{job['run']}: ngspice exit {done.returncode}")
    print(f"  {job['run']} done", flush=True)
    return job["run"], output


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--results", default=str(HERE / "results"))
    options = parser.parse_args(argv)
    out = (ROOT / options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Write both decks and run them side by side, one thread each
    jobs = [{"run": "trim_switch_ss125", "deck": out / "trim_switch_ss125.sp"},
            {"run": "trim_step_ll125", "deck": out / "trim_step_ll125.sp"}]
    jobs[0]["names"] = switch_deck(jobs[0]["deck"])
    jobs[1]["names"] = step_deck(jobs[1]["deck"])
    print(f"trim switch: {len(jobs)} ngspice runs", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = dict(pool.map(run, jobs))

    # Read the figures and judge the jump
    switch = mismatch.read_output(outputs["trim_switch_ss125"], jobs[0]["names"])
    model = read_model(outputs["trim_switch_ss125"])
    step = mismatch.read_output(outputs["trim_step_ll125"], ["step"])["step"]
    summary = summarise(switch, model, step)
    folder = str(out.relative_to(ROOT)) if out.is_relative_to(ROOT) else out.name
    runs = [{"run": job["run"], "command": f"OMP_NUM_THREADS=1 ngspice -b {job['deck'].name}", "folder": folder}
            for job in jobs]
    record = {"generator": "benches/study/trim_switch.py", "runs": runs, **summary}
    results = Path(options.results)
    results.mkdir(parents=True, exist_ok=True)
    (results / "trim_switch.json").write_text(json.dumps(record, indent=1) + "\n")
    print(json.dumps(summary, indent=1))
    return 0 if summary["within_limit"] else 1


if __name__ == "__main__":
    sys.exit(main())
