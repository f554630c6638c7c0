"""Start-up benches of bgr."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from cliprim import startpoint, startup, symbols, window
from cliprim.bgr_bench import (COMMAND_ENVIRONMENT, MODELS, BenchError, environment_of, harness, number,
                               recorded_code, run_ngspice)
from cliprim.sizing import ROOT

# Time after the end of the ramp that each run covers, and the span whose mean is the final value
AFTER_RAMP = 70e-6
FINAL_SPAN = 5e-6
STEP = 1e-6
RAMP_STEPS = 200
MAX_STEP = 0.2e-6
TRANSIENT_OPTIONS = "reltol=1e-4 method=gear"
RAMPS = (1e-6, 1e-3)
OFFSET_STUDY = ROOT / "benches" / "study" / "amp_offset.json"
OFFSET_SIGMAS = 3
VECTORS = ["v(vref)", "i(viout)", "v(xbgr.a)", "v(xbgr.b)"]


def offset_sigma(path: Path = OFFSET_STUDY) -> float:
    """The amplifier's input offset sigma in volts, from its recorded Monte Carlo."""
    try:
        sigma = json.loads(Path(path).read_text())["statistics"]["sigma_mv"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"offset study record {Path(path).name} is garbled: {error!r}") from None
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not 0 < sigma < 10:
        raise BenchError(f"offset study record {Path(path).name} gives sigma {sigma!r} mV")
    return sigma * 1e-3


# Decks

def assembled(offset_source: bool) -> list[str]:
    """bgr from its blocks, with the amplifier's inverting input on AO, a source in series with A."""
    lines = [".subckt bgr_offset " + " ".join(port for port, _ in symbols.BGR_PORTS)]
    for instance, cell, nets in symbols.bgr_instances():
        if cell == "amp" and offset_source:
            nets = dict(nets, INN="AO")
        ports = [port for port, _ in symbols.SCHEMATICS[cell][0]]
        lines.append(f"{instance} {' '.join(nets[port] for port in ports)} {cell}")
    if offset_source:
        lines.append("Vos AO A 0")
    return lines + [".ends"]


def deck(title: str, environment: dict[str, str], code: int, supply: str, control: list[str],
         cell: str = "bgr", extra: list[str] = (), start: list[str] = (), options: str = "reltol=1e-4") -> list[str]:
    lines = [f"* {title}", f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}",
             *extra, *harness(code, cell, supply), f".options {options}", *start]
    return lines + [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", *control, ".endc", ".end"]


def target_deck(title: str, environment: dict[str, str], code: int, stem: str, cell: str = "bgr",
                extra: list[str] = ()) -> list[str]:
    """The operating point that sets the targets, found from the start-point estimate."""
    vdd = number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
    celsius = number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    guess = startpoint.nodeset(environment["SIGNOFF_PROCESS"], celsius, vdd)
    return deck(title, environment, code, f"dc {vdd:g}", ["op", f"wrdata {stem}_op.txt {' '.join(VECTORS)}"],
                cell, extra, [guess])


def transient_deck(title: str, environment: dict[str, str], code: int, supply: str, stem: str, ramp: float,
                   cell: str = "bgr", extra: list[str] = (), initial: list[str] = ()) -> list[str]:
    """The transient from zero. It has no .nodeset, because with uic ngspice starts from the nodeset's values.

    Two runs at tt, -40 C with the 1 us ramp jumped in a single time step to a solution that no circuit
    can hold and stayed there: with the trapezoidal rule E3 went to -17 kV, where the kit's resistor
    body turns negative, and with Gear and plus 3 sigma of offset VC went to -1.19 V across the closed
    filter switch. A bound on the time step (max_step) removed both, so every run uses it with Gear.
    """
    control = [f"tran {step(ramp):g} {ramp + AFTER_RAMP:g} 0 {max_step(ramp):g} uic",
               f"wrdata {stem}_tran.txt {' '.join(VECTORS)}"]
    return deck(title, environment, code, supply, control, cell, extra, initial, TRANSIENT_OPTIONS)


def max_step(ramp: float) -> float:
    """Bound on ngspice's time step: MAX_STEP, or a thousandth of a slower ramp."""
    return max(MAX_STEP, ramp / 1000)


def step(ramp: float) -> float:
    """Print step, which also bounds ngspice's time step: STEP, or a 200th of a slower ramp."""
    return max(STEP, ramp / RAMP_STEPS)


def ramp_supply(vdd: float, ramp: float) -> str:
    return f"dc {vdd:g} pwl(0 0 {ramp:g} {vdd:g})"


# Judging one run

def judged_run(name: str, folder: Path, target_stem: str, stem: str, ramp: float, corner: str, celsius: float,
               code: int, offset: bool = False) -> tuple[dict, list[str]]:
    """Figures of one start-up: the target passes the window first, and the final current must too."""
    try:
        target = startup.read_point((folder / f"{target_stem}_op.txt").read_text(), VECTORS)
        run = startup.read_transient((folder / f"{stem}_tran.txt").read_text(), VECTORS)
    except OSError as error:
        raise BenchError(f"{name}: {error}") from None
    judge = window.in_offset_window if offset else window.in_window
    verdict = judge(corner, celsius, code, target["i(viout)"], target["v(xbgr.a)"] - target["v(xbgr.b)"],
                    models=MODELS)
    if not verdict.passed:
        raise BenchError(f"{name}: the target operating point is not the intended one, {target['i(viout)'] * 1e6:.4g} "
                         f"uA against {verdict.expected * 1e6:.4g} uA, {verdict.reason}")
    final = {vector: startup.final_value(run.times, run[vector], FINAL_SPAN) for vector in VECTORS}
    verdict = judge(corner, celsius, code, final["i(viout)"], final["v(xbgr.a)"] - final["v(xbgr.b)"], models=MODELS)

    # Time from the end of the ramp; ngspice writes no sample at 0 s after uic, so a run from a supply
    # that is already on is timed from its first sample
    start = max(ramp, run.times[0])
    targets = {startup.VREF: target["v(vref)"], startup.IOUT: target["i(viout)"]}
    apart = [vector for vector, value in targets.items()
             if abs(run[vector][-1] - value) > startup.TOLERANCE * abs(value)]

    # A run that misses the window or ends outside the 1% band has not started within the run, so its
    # start-up time is given as the run's span after the ramp, a lower bound, and the row fails
    if not verdict.passed or apart:
        span = (run.times[-1] - start) * 1e6
        why = (f"ends at {final['i(viout)'] * 1e6:.4g} uA against {verdict.expected * 1e6:.4g} uA, {verdict.reason}"
               if not verdict.passed else f"{' and '.join(apart)} end outside 1% of the target")
        line = f"{name}: not started within the run, {why}; start-up time given as the run's span, {span:.2f} us"
        return {"tstart_us": span, "vref_us": span, "iout_us": span, "slower": "none"}, [line]

    figures = startup.startup_figures(run, target["v(vref)"], target["i(viout)"], start)
    line = (f"{name}: VREF {figures['vref_us']:.2f} us and IOUT {figures['iout_us']:.2f} us to 1% of "
            f"{target['v(vref)'] * 1e3:.3f} mV and {target['i(viout)'] * 1e6:.4f} uA, final branch current "
            f"{final['i(viout)'] * 1e6:.4f} uA")
    return figures, [line]


# Commands

def common() -> tuple[dict[str, str], str, Path, int, float, float, float]:
    environment = environment_of(COMMAND_ENVIRONMENT + ["SIGNOFF_RAMP"])
    corner, folder = environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_DIR"])
    ramp = number(environment["SIGNOFF_RAMP"], "SIGNOFF_RAMP")
    if not any(abs(ramp - value) <= 1e-3 * value for value in RAMPS):
        raise BenchError(f"ramp {ramp:g} s is not one of {', '.join(f'{value:g}' for value in RAMPS)} s")
    return (environment, corner, folder, recorded_code(corner), number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD"),
            number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP"), ramp)


def command_startup() -> list[str]:
    """Supply ramp from zero, and after the 1 us ramp also a start from the mirror gate held at VDD."""
    environment, corner, folder, code, vdd, celsius, ramp = common()
    where = f"{corner}, {celsius:g} C, code {code}"
    run_ngspice(folder, "target", target_deck(f"Operating point of bgr at {where}", environment, code, "target"),
                "target_op.txt")
    lines = transient_deck(f"Start-up of bgr at {where}, supply ramp {ramp:g} s", environment, code,
                           ramp_supply(vdd, ramp), "ramp", ramp)
    run_ngspice(folder, "startup", lines, "ramp_tran.txt")
    figures, report = judged_run(f"ramp {ramp:g} s at {where}", folder, "target", "ramp", ramp, corner, celsius, code)
    printed = [figures["tstart_us"]]
    if ramp < 1e-4:
        lines = transient_deck(f"Start-up of bgr at {where}, supply on, mirror gate held at VDD", environment, code,
                               f"dc {vdd:g}", "gate", 0.0, initial=[f".ic v(xbgr.g)={vdd:g}"])
        run_ngspice(folder, "startup_gate", lines, "gate_tran.txt")
        gate, more = judged_run(f"gate at VDD at {where}", folder, "target", "gate", 0.0, corner, celsius, code)
        report += more
        printed.append(gate["tstart_us"])
    return report + [f"tstart_us = {value:.3f}" for value in printed]


def command_offset() -> list[str]:
    """Supply ramp with plus and minus 3 sigma of offset in series with the amplifier input."""
    environment, corner, folder, code, vdd, celsius, ramp = common()
    size = OFFSET_SIGMAS * offset_sigma()
    report, printed = [], []
    for sign, label in ((1, "plus"), (-1, "minus")):
        where = f"{corner}, {celsius:g} C, code {code}, {label} {OFFSET_SIGMAS} sigma ({sign * size * 1e3:+.3f} mV)"
        extra = [line.replace("Vos AO A 0", f"Vos AO A {sign * size:.6g}") for line in assembled(True)]
        run_ngspice(folder, f"target_{label}", target_deck(f"Operating point of bgr with offset at {where}",
                                                           environment, code, f"target_{label}", "bgr_offset", extra),
                    f"target_{label}_op.txt")
        lines = transient_deck(f"Start-up of bgr with offset at {where}, supply ramp {ramp:g} s", environment, code,
                               ramp_supply(vdd, ramp), label, ramp, "bgr_offset", extra)
        run_ngspice(folder, f"startup_{label}", lines, f"{label}_tran.txt")
        figures, more = judged_run(f"ramp {ramp:g} s at {where}", folder, f"target_{label}", label, ramp, corner,
                                   celsius, code, offset=True)
        report += more
        printed.append(figures["tstart_us"])
    return report + [f"tstart_us = {value:.3f}" for value in printed]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cliprim.startup_bench",
                                     description="Start-up benches of bgr that signoff runs.")
    parser.add_argument("bench", choices=["startup", "offset"],
                        help="startup: ramps and the gate at VDD; offset: ramps with 3 sigma of offset")
    arguments = parser.parse_args(argv)
    try:
        lines = {"startup": command_startup, "offset": command_offset}[arguments.bench]()
    except (BenchError, startup.StartupError, window.WindowError) as error:
        print(f"BENCH ERROR {arguments.bench}: {error}", flush=True)
        return 1
    for line in lines:
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
