"""Loop gain of bgr by Tian's probe."""

from __future__ import annotations

import argparse
import cmath
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
if str(STUDY) not in sys.path:
    sys.path.insert(0, str(STUDY))

import bgr_deck as deck  # noqa: E402

from cliprim import loop, sizing, window  # noqa: E402
from cliprim.primitives import core_cells  # noqa: E402

ROOT = deck.ROOT
WORK = ROOT / "build" / "study" / "loop"
RESULT = STUDY / "loop.json"
COMMAND = "python3 benches/study/run_loop.py"
WORKERS = 3

SEEDS = range(1, 11)

# Corner and temperature of each loop run, the corner's own supply throughout
CASES = [("tt", 27), ("ss_cold", -40), ("ff_hot", 125), ("sf_cold", -40), ("fs_hot", 125),
         ("tt", -40), ("tt", 125)]
SWEEP = "ac dec 20 0.01 1e9"

# bgr put together from its two blocks, with the probe in the wire from the amplifier output to G.
# Vprobe carries the injected voltage (V(out) - V(g)) and Iprobe injects into the amplifier side.
HARNESS = ["Xcore a b g vref iout trim0 trim1 trim2 trim3 trim4 vdd 0 bgr_core",
           "Xamp b a out vdd vdd 0 amp",
           "Vprobe out g DC 0 AC 1",
           "Iprobe 0 out DC 0 AC 0",
           "Vdd vdd 0 1.8",
           *[f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)],
           "Ecopy icopy 0 vref 0 1",
           "Viout iout icopy 0"]

# The second way: an inductor closes the loop at DC and opens it at AC, where G is driven
# through a large capacitor. Against an amplifier output resistance of about 490 Mohm at tt the
# 1e9 H opens the loop only from about 1 Hz, so this sweep starts there.
BREAK_SWEEP = "ac dec 20 1 1e9"
BREAK = ["Xcore a b g vref iout trim0 trim1 trim2 trim3 trim4 vdd 0 bgr_core",
         "Xamp b a out vdd vdd 0 amp",
         "Lbreak out g 1e9",
         "Cdrive g drive 1",
         "Vdrive drive 0 DC 0 AC 1",
         "Vdd vdd 0 1.8",
         *[f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)],
         "Ecopy icopy 0 vref 0 1",
         "Viout iout icopy 0"]

# The same break with a second bgr_core on the amplifier side, biased through the inductor at DC,
# so that the amplifier output carries the load of G as in the closed loop
REPLICA = ["Xreplica ar br out vrefr ioutr trim0 trim1 trim2 trim3 trim4 vdd 0 bgr_core",
           "Ecopyr icopyr 0 vrefr 0 1",
           "Vioutr ioutr icopyr 0"]

# A current pulse into the amplifier output, to see the closed loop return to its point in time
STEP = "Iprobe 0 out DC 0 PULSE(0 10n 10u 10n 10n 2u 1)"
PULSE_END_S = 12.02e-6
SETTLED_V = 1e-4
STEP_CASES = CASES[:5]

# A 1 mV step in series with the amplifier's INN input. Near the crossing the pair's gate loads node A
# little, so V(ain) - V(b) over the step is S = 1/(1 + T) there, in AC and in time. Above a few MHz
# the gate takes most of the step, so the first half time constant is left out of the comparison.
INJECT = "Vinj ain a DC 0 AC 1 PULSE(0 1m 1u 10n 10n 1 2)"
INJECT_V = 1e-3
INJECT_START_S = 1e-6
INJECT_RISE_S = 10e-9
INJECT_WINDOW_S = 10e-6

# Tolerances of the comparison with the probe. A half margin or one of the other sign misses S at
# the crossing by 0.7 or more and the step by 0.3 or more of its size.
SENSITIVITY_TOLERANCE = 0.1
STEP_TOLERANCE = 0.1

OP_VECTORS = ["ibranch", "a", "b", "g", "out", "vref", "s", "da", "db", "x"]
OP_PROBES = "i(viout) v(a) v(b) v(g) v(out) v(vref) v(xamp.s) v(xamp.da) v(xamp.db) v(xamp.x)"


def nodeset(corner: str, celsius: float, vdd: float, replica: bool = False) -> str:
    """The intended point on the node names of this deck, every trim tap at its share of A."""
    guess = deck.estimate(corner, celsius, vdd)
    points = {"a": guess["a"], "b": guess["b"], "g": guess["g"], "out": guess["g"], "vref": guess["vref"],
              "xamp.s": guess["s"], "xamp.da": guess["da"], "xamp.db": guess["db"], "xamp.x": guess["x"]}
    if replica:
        points.update({"ar": guess["a"], "br": guess["b"], "vrefr": guess["vref"]})
    r2 = core_cells.plans()["res_string_R2_L5p30"]
    for core in ["xcore"] + (["xreplica"] if replica else []):
        for name in r2.units:
            for tap in r2.segment_taps(name):
                points[f"{core}.{tap.lower()}"] = round(guess["a"] * int(tap[2:]) / r2.units[name], 4)
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in points.items())


def name_of(corner: str, celsius: float, kind: str = "probe", seed: int | None = None) -> str:
    if seed is not None:
        return f"loop_{kind}_mm{seed:02d}"
    return f"loop_{kind}_{corner}_{'m' if celsius < 0 else ''}{abs(celsius):g}"


def operating_point(celsius: float) -> list[str]:
    return [f"dc temp {celsius} {celsius} 1", f"wrdata {{}} {OP_PROBES}", "destroy all"]


def loop_deck(corner: str, celsius: float, code: int, kind: str = "probe", seed: int | None = None) -> list[str]:
    vdd = deck.corner_of(corner).vdd
    models = deck.header(corner) if seed is None else [f".lib {sizing.library_path()} tt_mm", f".options seed={seed}"]
    title = f"bgr at {corner}{'' if seed is None else f' with mismatch seed {seed}'}, {celsius:g} C, code {code}, " + {
        "probe": "Tian probe between the amplifier output and G",
        "break": "loop broken at G by 1e9 H",
        "replica": "loop broken at G by 1e9 H, a second core loading the amplifier output",
        "step": "10 nA for 2 us into the amplifier output",
        "compare": "1 mV in series with the amplifier's INN input, AC and step"}[kind]
    lines = [f"* {title}", f"* Written by {COMMAND}"] + models + deck.includes("bgr")
    if kind == "step":
        lines += [STEP if line.startswith("Iprobe ") else line for line in HARNESS]
    elif kind == "compare":
        quiet = {"Vprobe": "Vprobe out g DC 0", "Iprobe": "Iprobe 0 out DC 0", "Xamp": "Xamp b ain out vdd vdd 0 amp"}
        lines += [quiet.get(line.split()[0], line) for line in HARNESS] + [INJECT]
    else:
        lines += HARNESS if kind == "probe" else BREAK + (REPLICA if kind == "replica" else [])
    lines += [f".temp {celsius}", ".options reltol=1e-6", nodeset(corner, celsius, vdd, kind == "replica"),
              ".control", "set wr_singlescale", "set wr_vecnames", *deck.supply_alters(code, vdd)]

    # Take the operating point before and after the AC runs
    check = [f"dc temp {celsius} {celsius} 1"]
    lines += check + [f"wrdata op_before.txt {OP_PROBES}", "destroy all"]
    if kind == "probe":
        lines += [SWEEP, "let vdrive = v(out)", "let vload = v(g)", "let iprobe = i(vprobe)",
                  "wrdata voltage.txt vdrive vload iprobe", "destroy all",
                  "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1",
                  SWEEP, "let vdrive = v(out)", "let vload = v(g)", "let iprobe = i(vprobe)",
                  "wrdata current.txt vdrive vload iprobe", "destroy all",
                  "alter @iprobe[acmag] = 0"]
    elif kind == "step":
        lines += ["tran 50n 40u", "wrdata step.txt v(g) i(viout) v(a) v(b)", "destroy all"]
    elif kind == "compare":
        lines += [SWEEP, "let sens = v(ain) - v(b)", "wrdata closed.txt sens", "destroy all",
                  "tran 5n 11u 0 5n", "let sens = v(ain) - v(b)", "wrdata inject.txt sens i(viout) v(a) v(b)",
                  "destroy all"]
    else:
        lines += [BREAK_SWEEP, "let vdrive = v(out)", "let vload = v(g)", "wrdata break.txt vdrive vload",
                  "destroy all"]
    # A dc run after the transient was seen to settle elsewhere (4.5 uA, seed 1), so the time runs have none
    if kind not in ("step", "compare"):
        lines += check + [f"wrdata op_after.txt {OP_PROBES}"]
    if kind == "replica":
        lines += ["wrdata op_replica.txt i(vioutr) v(ar) v(br)"]
    lines += [".endc", ".end"]
    return lines


def command_of(name: str) -> str:
    return f"cd {(WORK / name).relative_to(ROOT)} && OMP_NUM_THREADS=1 ngspice -b {name}.sp"


def held_point(corner: str, celsius: float, code: int, texts: dict[str, str]) -> dict[str, float]:
    """Both operating points inside the sizing window and equal to each other."""
    points = []
    for name in [name for name in ("op_before.txt", "op_after.txt") if name in texts]:
        columns = deck.read_columns(texts[name], OP_VECTORS)
        point = {vector: columns[vector][0] for vector in OP_VECTORS}
        deck.hold_window(corner, celsius, code, point["ibranch"], point["a"] - point["b"])
        points.append(point)
    if abs(points[0]["ibranch"] - points[-1]["ibranch"]) > 1e-4 * points[0]["ibranch"]:
        raise deck.DeckError(f"{corner} {celsius:g} C: operating point moved during the AC runs")
    return points[0]


def probe_case(corner: str, celsius: float, code: int, seed: int | None = None) -> dict:
    name = name_of(corner, celsius, seed=seed)
    texts = deck.run(name, loop_deck(corner, celsius, code, seed=seed), ["op_before.txt", "op_after.txt", "voltage.txt",
                                                              "current.txt"], WORK)
    point = held_point(corner, celsius, code, texts)
    try:
        figures = loop.measure(loop.read_run(texts["voltage.txt"]), loop.read_run(texts["current.txt"]))
    except loop.LoopError as error:
        raise deck.DeckError(f"{name}: {error}") from None
    at_1hz = loop.interpolate_complex(loop.Response(figures.frequency, {"t": figures.gain}), "t", 1.0)
    print(f"{corner} {celsius:g} C: {loop.summary(figures)}", flush=True)
    return {"run": name, "command": command_of(name), "corner": corner, "celsius": celsius, "code": code,
            "vdd": deck.corner_of(corner).vdd, "seed": seed, "operating_point": rounded(point),
            "gain_real_lowest": round(figures.gain[0].real, 1),
            "gain_db_1hz": round(loop.decibels(abs(at_1hz)), 3), **figures.as_record()}


def break_case(corner: str, celsius: float, code: int, kind: str = "break") -> dict:
    name = name_of(corner, celsius, kind)
    outputs = ["op_before.txt", "op_after.txt", "break.txt"] + (["op_replica.txt"] if kind == "replica" else [])
    texts = deck.run(name, loop_deck(corner, celsius, code, kind), outputs, WORK)
    held_point(corner, celsius, code, texts)
    if kind == "replica":
        replica = deck.read_columns(texts["op_replica.txt"], ["ibranch", "a", "b"])
        deck.hold_window(corner, celsius, code, replica["ibranch"][0], replica["a"][0] - replica["b"][0])
    try:
        figures = loop.measure_break(loop.read_run(texts["break.txt"], loop.BREAK_VECTORS))
    except loop.LoopError as error:
        raise deck.DeckError(f"{name}: {error}") from None
    print(f"{corner} {celsius:g} C, {kind}: {loop.summary(figures)}", flush=True)
    return {"run": name, "command": command_of(name), **figures.as_record()}


def step_case(corner: str, celsius: float, code: int, seed: int | None = None) -> dict:
    """The closed loop after a pulse into OUT: its largest excursion of G, its swing past the point
    after the pulse, and how far from the point it ends."""
    name = name_of(corner, celsius, "step", seed)
    texts = deck.run(name, loop_deck(corner, celsius, code, "step", seed), ["op_before.txt", "step.txt"], WORK)
    point = held_point(corner, celsius, code, texts)
    columns = deck.read_columns(texts["step.txt"], ["g", "ibranch", "a", "b"])
    moves = [value - point["g"] for value in columns["g"]]
    peak = max(moves, key=abs)
    after = [move for time, move in zip(columns["scale"], moves) if time > PULSE_END_S]
    if not after:
        raise deck.DeckError(f"{name}: no samples after the pulse")
    beyond = max(0.0, max(-move if peak > 0 else move for move in after))
    final = abs(moves[-1])
    deck.hold_window(corner, celsius, code, columns["ibranch"][-1], columns["a"][-1] - columns["b"][-1])
    verdict = "settled" if final < SETTLED_V else "not settled"
    print(f"{name}: G moves by up to {abs(peak) * 1e3:.3f} mV, swings {beyond * 1e6:.2f} uV past its point after the "
          f"pulse and ends {final * 1e6:.2f} uV from it, {verdict}", flush=True)
    return {"run": name, "command": command_of(name), "corner": corner, "celsius": celsius, "seed": seed,
            "excursion_mv": round(abs(peak) * 1e3, 4), "swing_past_uv": round(beyond * 1e6, 3),
            "final_uv": round(final * 1e6, 3), "verdict": verdict}


# Compare the probe's margin with the closed loop driven at the amplifier input

def sensitivity_at_crossing(margin_deg: float) -> complex:
    """1/(1 + T) where abs(T) = 1 and the phase of T is the margin less 180 deg."""
    return 1 / (1 - cmath.exp(1j * math.radians(margin_deg)))


def delay_model(crossing_hz: float, margin_deg: float, times: list[float], amplitude: float = INJECT_V,
                start: float = INJECT_START_S, rise: float = INJECT_RISE_S) -> list[float]:
    """Step response of S for T = wc exp(-s tau)/s, whose delay gives the margin at the crossing wc.

    A margin over 90 deg would need a negative delay, which no causal loop has, so it is refused.
    """
    if not crossing_hz > 0 or not math.isfinite(crossing_hz) or not math.isfinite(margin_deg):
        raise deck.DeckError(f"delay model needs a crossing and a margin, got {crossing_hz!r} Hz, {margin_deg!r} deg")
    if margin_deg > 90:
        raise deck.DeckError(f"delay model holds margins up to 90 deg, got {margin_deg:g} deg")
    omega = 2 * math.pi * crossing_hz
    delay = math.radians(90 - margin_deg) / omega
    step = 1 / (omega * 2000)
    count = int(max(times) / step) + 2
    error = [0.0] * count
    returned = 0.0

    # Integrate the returned signal, which is the error delayed by tau and scaled by wc
    for index in range(count):
        drive = amplitude * min(max((index * step - start) / rise, 0.0), 1.0)
        error[index] = drive - returned
        back = index * step - delay
        if back > 0:
            position = back / step
            lower = int(position)
            share = position - lower
            upper = error[lower + 1] if lower + 1 <= index else error[lower]
            returned += step * omega * (error[lower] * (1 - share) + upper * share)

    # Read the model at the simulated times
    values = []
    for time in times:
        position = max(time, 0.0) / step
        lower = min(int(position), count - 2)
        share = position - lower
        values.append(error[lower] * (1 - share) + error[lower + 1] * share)
    return values


def step_error(times: list[float], values: list[float], crossing_hz: float, margin_deg: float) -> float:
    """Largest gap between the simulated and the modelled step of S, as a share of the step.

    The first half time constant is left out, where loops of the same margin differ with the
    makeup of their lag (a pole, a zero or a delay), by up to 0.09 of the step.
    """
    if len(times) != len(values) or len(times) < 2:
        raise deck.DeckError("step run needs one value at each of at least two times")
    before = [value for time, value in zip(times, values) if time < INJECT_START_S]
    if not before:
        raise deck.DeckError("step run holds no sample before the step")
    base = sum(before) / len(before)
    first = INJECT_START_S + 0.5 / (2 * math.pi * crossing_hz)
    last = (INJECT_START_S + INJECT_WINDOW_S) * (1 - 1e-9)
    if times[-1] < last:
        raise deck.DeckError(f"step run ends at {times[-1] * 1e6:.3g} us, before {last * 1e6:.3g} us")
    kept = [(time, value - base) for time, value in zip(times, values) if first <= time <= last]
    if not kept:
        raise deck.DeckError("step run holds no sample in the compared window")
    model = delay_model(crossing_hz, margin_deg, [time for time, _ in kept])
    return max(abs(value - predicted) for (_, value), predicted in zip(kept, model)) / INJECT_V


def judge_comparison(measured: complex, times: list[float], values: list[float], crossing_hz: float,
                     margin: float) -> dict:
    """The probe's margin against S at the crossing and the step of S, with a half margin and one of
    the other sign beside it, both of which must miss."""
    gaps = {label: (assumed, abs(measured - sensitivity_at_crossing(assumed)),
                    step_error(times, values, crossing_hz, assumed))
            for label, assumed in (("probe", margin), ("half", margin / 2), ("other_sign", -margin))}
    held = gaps["probe"][1] <= SENSITIVITY_TOLERANCE and gaps["probe"][2] <= STEP_TOLERANCE
    caught = all(gaps[label][1] > SENSITIVITY_TOLERANCE and gaps[label][2] > STEP_TOLERANCE
                 for label in ("half", "other_sign"))
    against = {}
    for label, (assumed, s_gap, step_gap) in gaps.items():
        predicted = sensitivity_at_crossing(assumed)
        against[label] = {"margin_deg": round(assumed, 2),
                          "s_predicted": [round(abs(predicted), 4), round(math.degrees(cmath.phase(predicted)), 2)],
                          "s_gap": round(s_gap, 4), "step_gap": round(step_gap, 4)}
    return {"s_measured": [round(abs(measured), 4), round(math.degrees(cmath.phase(measured)), 2)],
            "s_tolerance": SENSITIVITY_TOLERANCE, "step_tolerance": STEP_TOLERANCE, "against": against,
            "verdict": "pass" if held and caught else "fail"}


def compare_case(code: int, seed: int, probe: dict) -> dict:
    """S at the probe's crossing and the step of S, against what the probe's margin predicts."""
    name = name_of("tt", 27, "compare", seed)
    crossing_hz, margin = probe.get("ugf_khz"), probe.get("phase_margin_deg")
    if crossing_hz is None or margin is None:
        raise deck.DeckError(f"{name}: the probe run {probe.get('run')} gives no crossing and margin to compare")
    crossing_hz *= 1e3
    texts = deck.run(name, loop_deck("tt", 27, code, "compare", seed), ["op_before.txt", "closed.txt", "inject.txt"],
                     WORK)
    point = held_point("tt", 27, code, texts)
    columns = deck.read_columns(texts["inject.txt"], ["sens", "ibranch", "a", "b"])
    if abs(columns["ibranch"][0] - point["ibranch"]) > 1e-4 * point["ibranch"]:
        raise deck.DeckError(f"{name}: the transient starts away from the operating point")
    deck.hold_window("tt", 27, code, columns["ibranch"][-1], columns["a"][-1] - columns["b"][-1])
    try:
        measured = loop.interpolate_complex(loop.read_run(texts["closed.txt"], ["sens"]), "sens", crossing_hz)
    except loop.LoopError as error:
        raise deck.DeckError(f"{name}: {error}") from None

    judged = judge_comparison(measured, columns["scale"], columns["sens"], crossing_hz, margin)
    against = judged["against"]
    print(f"{name}: S at {crossing_hz / 1e3:.4g} kHz is {abs(measured):.4f} at "
          f"{math.degrees(cmath.phase(measured)):.2f} deg, the probe's {margin} deg predicts gaps of "
          f"{against['probe']['s_gap']} in S and {against['probe']['step_gap']} in the step, half the margin "
          f"{against['half']['s_gap']} and {against['half']['step_gap']}, the other sign "
          f"{against['other_sign']['s_gap']} and {against['other_sign']['step_gap']}, {judged['verdict']}", flush=True)
    return {"run": name, "command": command_of(name), "seed": seed, "probe_run": probe["run"],
            "t0_sign": probe["t0_sign"], "crossing_khz": probe["ugf_khz"], "phase_margin_deg": margin,
            **judged}


def rounded(point: dict[str, float]) -> dict[str, float]:
    return {name: (round(value * 1e6, 4) if name == "ibranch" else round(value, 5)) for name, value in point.items()}


# Measure the open-loop gain of the amplifier alone at the point that it holds in bgr

def gain_deck(corner: str, celsius: float, vcm: float, target: float, seed: int | None = None,
              held: bool = False) -> list[str]:
    """AC from INP to OUT, then 1 A of AC into OUT with the inputs held, for the output resistance."""
    control = ["op", "wrdata op.txt v(inp) v(inn) v(out)", "destroy all",
               "alter @vcm[acmag] = 1", "ac dec 10 0.1 1e8", "let gain = v(out)", "wrdata gain.txt gain", "destroy all",
               "alter @vcm[acmag] = 0", "alter @itest[acmag] = 1", "ac dec 10 0.1 10", "let zout = v(out)",
               "wrdata zout.txt zout"]
    extra = ["Itest 0 out DC 0 AC 0"] + ([f".options seed={seed}"] if seed is not None else [])
    if held:
        extra += [f".include {held_netlist()}", f"Vgate gate 0 {target:.6f}"]
    title = f"amp alone at {corner}{'' if seed is None else f' with mismatch seed {seed}'}, {celsius:g} C" + \
        (", tail gate held at its DC value" if held else "") + f", written by {COMMAND}"
    lines = deck.amp_deck(title, corner, celsius, vcm, target, control, section="tt_mm" if seed is not None else None,
                          extra=extra)
    if held:
        lines = ["Xamp inp inn out vdd vdd 0 gate amp_tail_held" if line == "Xamp inp inn out vdd vdd 0 amp" else line
                 for line in lines]
    return lines


def held_netlist() -> Path:
    """A copy of the amplifier whose tail gate is a port of its own, for a source at the DC value of OUT."""
    lines = [f"* Written by {COMMAND}: amp with the tail gate taken off OUT", ".subckt amp_tail_held INP INN OUT START_N VDD VSS GATE"]
    inside = False
    for line in deck.NETLISTS["amp"].read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1].lower() == "amp":
            inside = True
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0].lower().startswith("x"):
            if fields[-1] == "mirror_p_tail":
                fields[1] = "GATE"
            lines.append(" ".join(fields))
    lines.append(".ends")
    path = WORK / "amp_tail_held.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def gain_case(corner: str, celsius: float, point: dict[str, float], seed: int | None = None,
              held: bool = False) -> dict:
    name = f"amp_gain_{corner}_{'m' if celsius < 0 else ''}{abs(celsius):g}"
    name = f"amp_gain_mm{seed:02d}" if seed is not None else name + ("_tail_held" if held else "")
    vcm, target = point["b"], point["g"]
    texts = deck.run(name, gain_deck(corner, celsius, vcm, target, seed, held), ["op.txt", "gain.txt", "zout.txt"], WORK)
    columns = deck.read_columns(texts["op.txt"], ["inp", "inn", "out"])
    # The servo leaves OUT off its target by the input offset over its gain of 1, a few mV with mismatch
    if abs(columns["out"][0] - target) > 5e-3:
        raise deck.DeckError(f"{name}: servo left OUT at {columns['out'][0]:.4f} V against {target:.4f} V")
    try:
        response = loop.read_run(texts["gain.txt"], ["gain"])
        at_1hz = loop.interpolate_complex(response, "gain", 1.0)
        lowest = response.vectors["gain"][0]
        resistance = loop.read_run(texts["zout.txt"], ["zout"]).vectors["zout"][0].real
    except loop.LoopError as error:
        raise deck.DeckError(f"{name}: {error}") from None
    gain_db = loop.decibels(abs(at_1hz))
    offset = (columns["inn"][0] - columns["inp"][0]) * 1e3
    print(f"{name}: amplifier gain {gain_db:.2f} dB at 1 Hz, {'inverting' if lowest.real < 0 else 'non-inverting'} "
          f"at 0.1 Hz, output resistance {resistance / 1e6:.4g} Mohm, offset {offset:.3f} mV", flush=True)
    return {"run": name, "command": command_of(name), "seed": seed, "vcm": round(vcm, 5), "target": round(target, 5),
            "gain_db_1hz": round(gain_db, 3), "gain_db_lowest": round(loop.decibels(abs(lowest)), 3),
            "gain_sign_lowest": 1 if lowest.real > 0 else -1, "rout_mohm": round(resistance / 1e6, 3),
            "out_v": round(columns["out"][0], 5), "offset_mv": round(offset, 4)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Loop gain of bgr by Tian's probe at each case.")
    parser.add_argument("--cases", nargs="*", help="cases as CORNER:CELSIUS (default: every case)")
    parser.add_argument("--no-record", action="store_true", help="leave the recorded results alone")
    parser.add_argument("--no-mismatch", dest="mismatch", action="store_false",
                        help="leave out the tt_mm runs of the amplifier and of bgr")
    options = parser.parse_args(argv)
    try:
        cases = [(name, float(celsius)) for name, celsius in (case.split(":") for case in options.cases)] \
            if options.cases else CASES
    except ValueError:
        parser.error("a case is CORNER:CELSIUS")
    started = time.monotonic()
    try:
        code = deck.nominal_code()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            probes = list(pool.map(lambda case: probe_case(case[0], case[1], code), cases))
            by_case = {(row["corner"], row["celsius"]): row for row in probes}
            gain_jobs = {f"{corner}_{celsius:g}": pool.submit(gain_case, corner, celsius, row["operating_point"])
                         for (corner, celsius), row in by_case.items()}
            break_jobs = {kind: pool.submit(break_case, "tt", 27, code, kind)
                          for kind in ("break", "replica") if ("tt", 27) in by_case}
            held_job = pool.submit(gain_case, "tt", 27, by_case[("tt", 27)]["operating_point"], None, True) \
                if ("tt", 27) in by_case else None
            step_jobs = [pool.submit(step_case, corner, celsius, code) for corner, celsius in cases
                         if (corner, celsius) in STEP_CASES]
            gains = {name: job.result() for name, job in gain_jobs.items()}
            breaks = {kind: job.result() for kind, job in break_jobs.items()}
            held = held_job.result() if held_job else None
            corner_steps = [job.result() for job in step_jobs]
            compared = None
            if options.mismatch and ("tt", 27) in by_case:
                point = by_case[("tt", 27)]["operating_point"]
                mismatch_gains = list(pool.map(lambda seed: gain_case("tt", 27, point, seed), SEEDS))
                mismatch_loops = list(pool.map(lambda seed: probe_case("tt", 27, code, seed), SEEDS))
                negative = [row for row in mismatch_loops if row["t0_sign"] < 0]
                if not negative:
                    raise deck.DeckError("no mismatch seed has a negative T(0) to compare with the closed loop")
                compare_job = pool.submit(compare_case, code, negative[0]["seed"], negative[0])
                mismatch_steps = list(pool.map(lambda seed: step_case("tt", 27, code, seed), SEEDS))
                compared = compare_job.result()
            else:
                mismatch_gains = mismatch_loops = mismatch_steps = []
    except (deck.DeckError, window.WindowError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2
    result = {"generator": COMMAND, "code": code, "loop": probes, "step": corner_steps, "amplifier_gain": gains,
              "tail_held": held, "inductor_break": breaks, "mismatch_gain": mismatch_gains,
              "mismatch_loop": mismatch_loops, "mismatch_step": mismatch_steps, "closed_loop": compared,
              "wall_s": round(time.monotonic() - started, 1)}

    # Compare with the second simulation at tt and with the amplifier gain times the core's sense slope
    if breaks:
        reference = by_case[("tt", 27)]
        result["comparison"] = {kind: {
            "dc_gain_db": [reference["dc_gain_db"], row["dc_gain_db"]],
            "ugf_khz": [reference["ugf_khz"], row["ugf_khz"]],
            "ugf_ratio": round(row["ugf_khz"] / reference["ugf_khz"], 4),
            "phase_margin_deg": [reference["phase_margin_deg"], row["phase_margin_deg"]]} for kind, row in breaks.items()}
        try:
            slope = json.loads((STUDY / "trim_ideal.json").read_text())["sense"]["slope"]
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
            print(f"STUDY ERROR no sense slope in trim_ideal.json: {error}", flush=True)
            return 2
        product = gains["tt_27"]["gain_db_1hz"] + loop.decibels(abs(slope))
        result["comparison"]["gain_times_sense"] = {"sense_slope": slope, "product_db": round(product, 3),
                                                    "tian_db_1hz": reference["gain_db_1hz"]}
        print(f"amplifier gain times the core's sense slope {abs(slope)}: {product:.2f} dB against "
              f"{reference['gain_db_1hz']:.2f} dB at 1 Hz from the probe", flush=True)

    # Print the summary against the phase margin row
    result["least_margin"] = {}
    for label, rows in (("corners", probes), ("tt_mm", mismatch_loops)):
        if rows:
            least = loop.least_margin(rows)
            result["least_margin"][label] = {"run": least["run"], "phase_margin_deg": least["phase_margin_deg"]}
            print(f"{label}: least phase margin {least['phase_margin_deg']} deg in {least['run']} against "
                  f"{loop.PM_LIMIT_DEG:g} deg", flush=True)
    if mismatch_loops:
        negative = [row["seed"] for row in mismatch_loops if row["t0_sign"] < 0]
        print(f"tt_mm: T(0) negative at seeds {negative}", flush=True)
    steps = corner_steps + mismatch_steps
    settled = sum(row["verdict"] == "settled" for row in steps)
    print(f"{settled} of {len(steps)} steps settled, {result['wall_s']} s", flush=True)
    if not options.no_record:
        RESULT.write_text(json.dumps(result, indent=1) + "\n")
    passed = all(row["verdict"] == "pass" for row in probes + mismatch_loops) and \
        all(row["verdict"] == "settled" for row in steps) and (compared is None or compared["verdict"] == "pass")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
