"""Loop gain and margins from the Tian probe."""

import cmath
import json
import math
import sys
from pathlib import Path

import pytest

from cliprim import loop
from cliprim.loop import LoopError

CASES = Path(__file__).resolve().parent / "cases"


def sweep(start=0.01, stop=1e9, per_decade=50):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def two_pole(a0, p1, p2):
    return lambda f: a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def probe_runs(target, frequency, drive_ohm=3e6, load_ohm=2e5):
    """Both probe runs of a loop whose amplifier is a current source g(f) V(load) into drive_ohm at the drive side,
    with load_ohm at the load side, so that the true loop gain is g (drive_ohm || load_ohm) = target(f).

    Voltage run: V(drive) - V(load) = 1. Current run: 1 A into the drive side, probe source shorted.
    """
    parallel = drive_ohm * load_ohm / (drive_ohm + load_ohm)
    voltage = {"vdrive": [], "vload": [], "iprobe": []}
    current = {"vdrive": [], "vload": [], "iprobe": []}
    for f in frequency:
        g = target(f) / parallel
        # Drive node: -g V(load) - V(drive)/drive_ohm - iprobe = 0, load node: iprobe = V(load)/load_ohm
        load = 1 / (-(g + 1 / load_ohm) * drive_ohm - 1)
        voltage["vload"].append(load)
        voltage["vdrive"].append(load + 1)
        voltage["iprobe"].append(load / load_ohm)
        node = 1 / (g + 1 / drive_ohm + 1 / load_ohm)
        for name, value in (("vdrive", node), ("vload", node), ("iprobe", node / load_ohm)):
            current[name].append(value)
    return loop.Response(frequency, voltage), loop.Response(frequency, current)


def text_of(response, names=loop.PROBE_VECTORS):
    lines = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for index, f in enumerate(response.frequency):
        values = [f] + [part for name in names for part in (response.vectors[name][index].real,
                                                             response.vectors[name][index].imag)]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    return "\n".join(lines) + "\n"


def exact_margin(target, low=1.0, high=1e9):
    """Unity-gain frequency by bisection on log f, and 180 + phase there for a two-pole loop."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(target(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(target(low)))


def second_pole_for(margin, a0=1e4, p1=10.0):
    """The second pole that gives a two-pole loop exactly this phase margin, for either sign of a0.

    A negative a0 takes its first pole in the right half plane, as a stable loop of that sign must.
    """
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if exact_margin(signed_pole(a0, p1, middle))[1] < margin else (low, middle)
    return low


def signed_pole(a0, p1, p2=None):
    """A stable loop of either sign, its first pole in the right half plane when a0 is negative."""
    side = -1 if a0 < 0 else 1

    def gain(f):
        value = a0 / (1 + side * 1j * f / p1)
        return value / (1 + 1j * f / p2) if p2 else value
    return gain


def miller(target, zero=1.2e6, poles=(3e6,)):
    """A loop with a right-half-plane Miller zero and further poles above its crossing."""
    def gain(f):
        value = target(f) * (1 - 1j * f / zero)
        for pole in poles:
            value /= 1 + 1j * f / pole
        return value
    return gain


def phase_bump(target, centre, height):
    """The loop with its phase lifted by height degrees at centre, falling off over a decade each way."""
    return lambda f: target(f) * cmath.exp(1j * math.radians(height) * math.exp(-math.log10(f / centre) ** 2 / 2))


# Probe formula against an analytic loop

def test_probe_gives_the_true_loop_gain():
    frequency = sweep()
    target = two_pole(9000, 11.0, 3e6)
    voltage, current = probe_runs(target, frequency)
    gain = loop.tian(voltage, current)
    worst = max(abs(value / target(f) - 1) for f, value in zip(frequency, gain))
    print(f"probe against the analytic loop: worst relative error {worst:.2e}")
    assert worst < 1e-9

    # The voltage run alone is off, because the load side loads the drive side
    alone = [-v / l for v, l in zip(voltage.vectors["vdrive"], voltage.vectors["vload"])]
    assert abs(alone[0] / target(frequency[0]) - 1) > 0.05


def test_margins_against_the_analytic_loop():
    target = two_pole(9000, 11.0, 3e6)
    ugf, margin = exact_margin(target)
    figures = loop.measure(*probe_runs(target, sweep()))
    print(f"ugf {figures.ugf_hz:.6g} Hz against {ugf:.6g} Hz, margin {figures.phase_margin_deg:.4f} "
          f"against {margin:.4f} deg")
    assert figures.dc_gain_db == pytest.approx(20 * math.log10(9000), abs=1e-3)
    assert figures.ugf_hz == pytest.approx(ugf, rel=1e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.02)
    assert figures.gain_margin_db is None and figures.verdict == "pass"


def test_gain_margin_of_three_poles():
    # Three equal poles reach -180 deg at sqrt(3) p, where |T| = A0 / 8
    a0, pole = 4.0, 1e3
    frequency = sweep(1.0, 1e6, 200)
    gain = [a0 / (1 + 1j * f / pole) ** 3 for f in frequency]
    figures = loop.margins(frequency, gain)
    print(f"gain margin {figures.gain_margin_db:.4f} dB at {figures.gain_margin_hz:.6g} Hz")
    assert figures.gain_margin_hz == pytest.approx(math.sqrt(3) * pole, rel=1e-3)
    assert figures.gain_margin_db == pytest.approx(-20 * math.log10(a0 / 8), abs=0.01)
    assert min(figures.phase_deg) < -260


# Phase margin limit

@pytest.mark.parametrize("a0", [1e4, -1e4])
@pytest.mark.parametrize("margin, verdict, code", [(44.9, "fail", 1), (45.1, "pass", 0)])
def test_margin_just_under_and_just_over_the_limit(tmp_path, margin, verdict, code, a0):
    target = signed_pole(a0, 10.0, second_pole_for(margin, a0))
    voltage, current = probe_runs(target, sweep(0.1, 1e10, 100))
    figures = loop.measure(voltage, current)
    print(f"T(0) {a0:+g}, aimed at {margin} deg, measured {figures.phase_margin_deg:.4f} deg: {figures.verdict}")
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.02)
    assert figures.verdict == verdict and figures.t0_sign == (1 if a0 > 0 else -1)
    (tmp_path / "voltage.txt").write_text(text_of(voltage))
    (tmp_path / "current.txt").write_text(text_of(current))
    assert loop.main([str(tmp_path / "voltage.txt"), str(tmp_path / "current.txt")]) == code


# Either sign of T(0)

def test_stable_loops_of_either_sign_give_the_same_margin():
    frequency = sweep()
    positive = loop.margins(frequency, [signed_pole(1e4, 10.0)(f) for f in frequency])
    negative = loop.margins(frequency, [signed_pole(-1e4, 10.0)(f) for f in frequency])
    crossing = 10.0 * math.sqrt(1e8 - 1)
    print(f"T(0) = +1e4: {loop.summary(positive)}")
    print(f"T(0) = -1e4, right-half-plane pole: {loop.summary(negative)}")
    assert positive.t0_sign == 1 and negative.t0_sign == -1
    assert positive.ugf_hz == pytest.approx(crossing, rel=1e-3) and negative.ugf_hz == pytest.approx(crossing, rel=1e-3)
    assert positive.phase_margin_deg == pytest.approx(180 - math.degrees(math.atan(crossing / 10)), abs=0.02)
    assert negative.phase_margin_deg == pytest.approx(math.degrees(math.atan(crossing / 10)), abs=0.02)
    assert negative.phase_margin_deg == pytest.approx(positive.phase_margin_deg, abs=0.02)
    assert positive.verdict == negative.verdict == "pass"
    assert positive.phase_deg[0] == pytest.approx(0, abs=1) and negative.phase_deg[0] == pytest.approx(-180, abs=1)


@pytest.mark.parametrize("a0", [1e4, -1e4])
@pytest.mark.parametrize("zeros, poles, top", [((1.2e6,), (3e6,), -270), ((1.2e6,), (3e6, 1e7, 3e7), -450),
                                               ((1.2e6, 5e6, 2e7), (3e6, 1e7, 3e7), -630)])
def test_lag_above_the_crossing_reads_correctly(a0, zeros, poles, top):
    # Right-half-plane zeros and poles above the crossing, past 360 deg of lag at the top as in bgr
    frequency = sweep()
    target = signed_pole(a0, 10.0)
    for zero in zeros[1:]:
        target = miller(target, zero, ())
    target = miller(target, zeros[0], poles)
    ugf, margin = exact_margin(target)
    figures = loop.margins(frequency, [target(f) for f in frequency])
    print(f"T(0) {a0:+g}, zeros {zeros}, poles {poles}: top phase {figures.phase_deg[-1]:.2f} deg, margin "
          f"{figures.phase_margin_deg:.4f} against {margin:.4f} deg, gain margin {figures.gain_margin_db:.2f} dB")
    assert figures.phase_deg[-1] == pytest.approx(top, abs=15)
    assert figures.ugf_hz == pytest.approx(ugf, rel=1e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.02) and figures.verdict == "pass"
    assert figures.gain_margin_hz > figures.ugf_hz and figures.gain_margin_db > 0


def test_latch_with_negative_dc_gain_fails():
    frequency = sweep()
    figures = loop.margins(frequency, [-1e4 / (1 + 1j * f / 10) for f in frequency])
    print(loop.summary(figures))
    assert figures.t0_sign == -1 and figures.verdict == "fail"
    assert figures.phase_crossing_deg == pytest.approx(-270, abs=0.1) and "outside -180 to 0" in figures.reason


def test_latch_with_two_more_poles_fails():
    # Two poles below the crossing would bring a latch's crossing to -65 deg on a branch fixed at the top
    frequency = sweep()
    figures = loop.margins(frequency, [-1e4 / ((1 + 1j * f) * (1 + 1j * f / 100) ** 2) for f in frequency])
    print(loop.summary(figures))
    assert figures.phase_crossing_deg == pytest.approx(-65.19 - 360, abs=0.5)
    assert figures.verdict == "fail" and "outside -180 to 0" in figures.reason


@pytest.mark.parametrize("side", [1, -1])
def test_dc_gain_of_minus_a_half_fails(side):
    frequency = sweep()
    figures = loop.margins(frequency, [-0.5 / (1 + side * 1j * f / 10) for f in frequency])
    print(loop.summary(figures))
    assert figures.t0_sign == -1 and figures.verdict == "fail"
    assert "never crosses" in figures.reason and "under 40 dB" in figures.reason


@pytest.mark.parametrize("a0", [1.0, -1.0])
@pytest.mark.parametrize("level_db, verdict", [(40.05, "pass"), (39.95, "fail")])
def test_dc_gain_just_over_and_just_under_the_floor(a0, level_db, verdict):
    frequency = sweep()
    target = signed_pole(a0 * 10 ** (level_db / 20), 10.0)
    figures = loop.margins(frequency, [target(f) for f in frequency])
    print(f"abs(T(0)) aimed at {level_db} dB, sign {a0:+g}: {figures.verdict}, {figures.reason}")
    assert figures.dc_gain_db == pytest.approx(level_db, abs=1e-3)
    assert figures.verdict == verdict and ("under 40 dB" in figures.reason) == (verdict == "fail")


@pytest.mark.parametrize("a0", [1e4, -1e4])
@pytest.mark.parametrize("aim, verdict", [(-179.9, "pass"), (-180.1, "fail"), (-0.1, "pass"), (0.1, "fail")])
def test_crossing_phase_at_the_edges(a0, aim, verdict):
    # Lift the phase at the crossing alone, and judge at a limit of 0 deg so the edge decides
    frequency = sweep(per_decade=100)
    base = signed_pole(a0, 10.0)
    crossing = 10.0 * math.sqrt(1e8 - 1)
    target = phase_bump(base, crossing, aim - math.degrees(cmath.phase(base(crossing))))
    figures = loop.margins(frequency, [target(f) for f in frequency], limit=0.0)
    print(f"T(0) {a0:+g}, crossing phase aimed at {aim} deg, read {figures.phase_crossing_deg:.4f} deg: "
          f"{figures.verdict}, {figures.reason}")
    assert figures.phase_crossing_deg == pytest.approx(aim, abs=0.02)
    assert figures.verdict == verdict
    assert ("outside -180 to 0" in figures.reason) == (verdict == "fail")


@pytest.mark.parametrize("a0, sign, code", [(1e4, "+1", 0), (-1e4, "-1", 0), (-1e4, "-1", 1)])
def test_command_line_prints_the_sign_of_t0(tmp_path, capsys, a0, sign, code):
    target = signed_pole(a0, 10.0, 1e7) if code == 0 else (lambda f: a0 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e7)))
    voltage, current = probe_runs(target, sweep(0.1, 1e9))
    (tmp_path / "voltage.txt").write_text(text_of(voltage))
    (tmp_path / "current.txt").write_text(text_of(current))
    assert loop.main([str(tmp_path / "voltage.txt"), str(tmp_path / "current.txt")]) == code
    printed = capsys.readouterr().out
    print(printed)
    assert f"t0_sign = {sign}" in printed and ("LOOP PASS" if code == 0 else "LOOP FAIL") in printed


# Least margin over cases

@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    records = [{"run": "loop_probe_mm06", "phase_margin_deg": 84.61},
               {"run": "loop_probe_mm02", "phase_margin_deg": 84.48}]
    assert loop.least_margin(records[::order])["run"] == "loop_probe_mm02"
    failed = records + [{"run": "loop_probe_mm07", "phase_margin_deg": None}]
    assert loop.least_margin(failed[::order])["run"] == "loop_probe_mm07"


def test_least_margin_of_nothing_fails():
    with pytest.raises(LoopError, match="no loop records"):
        loop.least_margin([])
    with pytest.raises(LoopError, match="without a run or a phase margin"):
        loop.least_margin([{"run": "loop_probe_tt_27"}])


# Loops that give no single margin

def test_gain_that_never_crosses_one():
    frequency = sweep(1.0, 1e6)
    figures = loop.margins(frequency, [0.5 / (1 + 1j * f / 1e3) for f in frequency])
    print(figures.reason)
    assert figures.verdict == "fail" and figures.ugf_hz is None and "never crosses" in figures.reason


def test_gain_that_crosses_one_three_times():
    # A resonance above the first crossing lifts the gain over 1 again
    frequency = sweep(1.0, 1e8, 100)
    gain = [100 / (1 + 1j * f / 1e2) / (1 - (f / 1e5) ** 2 + 1j * f / 1e5 / 200) for f in frequency]
    figures = loop.margins(frequency, gain)
    print(figures.reason)
    assert figures.verdict == "fail" and len(figures.crossings_hz) == 3 and figures.phase_margin_deg is None


@pytest.mark.parametrize("a0", [1e4, -1e4])
def test_gain_that_crosses_one_twice(a0):
    # Two zeros at 1 MHz take the gain back over 1 near 10 MHz
    frequency = sweep()
    target = signed_pole(a0, 10.0)
    figures = loop.margins(frequency, [target(f) * (1 + 1j * f / 1e6) ** 2 / (1 + 1j * f / 1e8) for f in frequency])
    print(figures.reason)
    assert figures.verdict == "fail" and len(figures.crossings_hz) == 2 and figures.phase_margin_deg is None
    assert "crosses 1 2 times" in figures.reason


def test_latch_at_the_lowest_frequency():
    # The latch fails on its phase at the crossing, not on its phase at the lowest frequency
    frequency = sweep(1.0, 1e6)
    figures = loop.margins(frequency, [-1e3 / (1 + 1j * f / 1e2) for f in frequency])
    assert figures.verdict == "fail" and "outside -180 to 0" in figures.reason


def test_opened_loop_formula():
    frequency = [1.0, 10.0, 100.0]
    response = loop.Response(frequency, {"vdrive": [-1000, -100j, -10], "vload": [1, 1, 1]})
    assert loop.broken(response) == [1000, 100j, 10]


def test_opened_loop_through_the_command_line(tmp_path):
    frequency = sweep(1.0, 1e8)
    target = two_pole(1e4, 10.0, 1e7)
    response = loop.Response(frequency, {"vdrive": [-target(f) for f in frequency], "vload": [1] * len(frequency)})
    (tmp_path / "break.txt").write_text(text_of(response, loop.BREAK_VECTORS))
    assert loop.main(["--break", str(tmp_path / "break.txt")]) == 0
    assert loop.main(["--break", str(tmp_path / "break.txt"), str(tmp_path / "break.txt")]) == 2


# Missing and garbled runs

def test_missing_run_fails(tmp_path):
    print("missing run must exit 2")
    assert loop.main([str(tmp_path / "absent.txt"), str(tmp_path / "absent.txt")]) == 2
    assert loop.main([str(CASES / "loop_garbled.txt")]) == 2


@pytest.mark.parametrize("name, message", [("loop_garbled.txt", "garbled"), ("loop_short_row.txt", "columns"),
                                           ("loop_wrong_header.txt", "header"), ("loop_falling.txt", "does not rise"),
                                           ("loop_not_finite.txt", "not finite")])
def test_bad_run_fails(name, message):
    print(f"{name} must fail")
    with pytest.raises(LoopError, match=message):
        loop.read_run((CASES / name).read_text())
    assert loop.main([str(CASES / name), str(CASES / name)]) == 2


def test_runs_on_other_frequencies_fail():
    voltage, current = probe_runs(two_pole(100, 10.0, 1e6), sweep(1.0, 1e6))
    shifted = loop.Response([f * 1.01 for f in current.frequency], current.vectors)
    with pytest.raises(LoopError, match="differ in frequency"):
        loop.tian(voltage, shifted)


def test_empty_run_fails():
    with pytest.raises(LoopError, match="empty"):
        loop.read_run("")


# Closed-loop comparison of the study

def test_sensitivity_at_the_crossing():
    study = load_study()
    assert study.sensitivity_at_crossing(90) == pytest.approx(0.5 + 0.5j)
    assert abs(study.sensitivity_at_crossing(60)) == pytest.approx(1.0)
    assert study.sensitivity_at_crossing(-85) == pytest.approx(study.sensitivity_at_crossing(85).conjugate())


def test_delay_model_at_90_degrees_is_one_pole():
    study = load_study()
    crossing = 114e3
    times = [study.INJECT_START_S + study.INJECT_RISE_S + index * 1e-8 for index in range(1, 1000)]
    model = study.delay_model(crossing, 90.0, times)
    omega = 2 * math.pi * crossing
    expected = [study.INJECT_V * math.exp(-omega * (time - study.INJECT_START_S - study.INJECT_RISE_S / 2))
                for time in times]
    worst = max(abs(a - b) for a, b in zip(model, expected)) / study.INJECT_V
    print(f"delay model at 90 deg against exp(-wc t): worst gap {worst:.2e} of the step")
    assert worst < 2e-3


def synthetic_step(study, crossing, margin, shift=0.0, offset=-1.3e-3):
    times = [index * 5e-9 for index in range(2201)]
    model = study.delay_model(crossing, margin, times)
    values = [offset + value + (shift * study.INJECT_V if time >= study.INJECT_START_S else 0.0)
              for time, value in zip(times, model)]
    return times, values


@pytest.mark.parametrize("shift, passed", [(0.099, True), (0.101, False), (-0.101, False)])
def test_step_gap_just_inside_and_just_past_the_tolerance(shift, passed):
    study = load_study()
    gap = study.step_error(*synthetic_step(study, 114e3, 85.0, shift), 114e3, 85.0)
    print(f"step shifted by {shift} of its size: gap {gap:.4f}")
    assert gap == pytest.approx(abs(shift), abs=1e-6)
    assert (gap <= study.STEP_TOLERANCE) == passed


@pytest.mark.parametrize("margin", [42.5, -85.0])
def test_step_of_a_wrong_margin_is_caught(margin):
    study = load_study()
    gap = study.step_error(*synthetic_step(study, 114e3, margin), 114e3, 85.0)
    print(f"a loop of {margin} deg read as 85 deg: step gap {gap:.3f}")
    assert gap > study.STEP_TOLERANCE
    gap = abs(study.sensitivity_at_crossing(margin) - study.sensitivity_at_crossing(85.0))
    assert gap > study.SENSITIVITY_TOLERANCE


@pytest.mark.parametrize("s_shift, step_shift, verdict", [(0.099, 0.0, "pass"), (0.101, 0.0, "fail"),
                                                           (0.0, 0.099, "pass"), (0.0, 0.101, "fail")])
def test_comparison_at_each_tolerance(s_shift, step_shift, verdict):
    study = load_study()
    measured = study.sensitivity_at_crossing(84.72) + s_shift * cmath.exp(0.3j)
    judged = study.judge_comparison(measured, *synthetic_step(study, 120.9e3, 84.72, step_shift), 120.9e3, 84.72)
    print(f"S moved by {s_shift}, step by {step_shift}: {judged['against']['probe']}, {judged['verdict']}")
    assert judged["verdict"] == verdict


@pytest.mark.parametrize("margin", [42.36, -84.72])
def test_comparison_of_a_loop_with_another_margin_fails(margin):
    study = load_study()
    measured = study.sensitivity_at_crossing(margin)
    judged = study.judge_comparison(measured, *synthetic_step(study, 120.9e3, margin), 120.9e3, 84.72)
    print(f"a loop of {margin} deg read as 84.72 deg: {judged['against']['probe']}")
    assert judged["verdict"] == "fail"


def test_step_comparison_refuses_bad_runs():
    study = load_study()
    times, values = synthetic_step(study, 114e3, 85.0)
    with pytest.raises(study.deck.DeckError, match="before the step"):
        study.step_error(times[300:], values[300:], 114e3, 85.0)
    with pytest.raises(study.deck.DeckError, match="ends at"):
        study.step_error(times[:1500], values[:1500], 114e3, 85.0)
    with pytest.raises(study.deck.DeckError, match="at least two"):
        study.step_error(times, values[:-1], 114e3, 85.0)
    with pytest.raises(study.deck.DeckError, match="up to 90 deg"):
        study.step_error(times, values, 114e3, 95.0)


# One probe run of bgr at tt

def load_study():
    study = Path(__file__).resolve().parents[1] / "benches" / "study"
    if str(study) not in sys.path:
        sys.path.insert(0, str(study))
    import run_loop
    return run_loop


def test_probe_of_bgr_at_tt_matches_the_amplifier_gain(monkeypatch):
    study = load_study()
    monkeypatch.setattr(study, "WORK", study.ROOT / "build" / "study" / "loop_test")
    code = study.deck.nominal_code()
    probe = study.probe_case("tt", 27, code)
    gain = study.gain_case("tt", 27, probe["operating_point"])

    # Hand figure: the amplifier gain times the core's slope of B - A against G (run sense_open)
    slope = json.loads((study.STUDY / "trim_ideal.json").read_text())["sense"]["slope"]
    hand = gain["gain_db_1hz"] + 20 * math.log10(abs(slope))
    print(f"loop gain at 1 Hz {probe['gain_db_1hz']:.3f} dB, amplifier gain times the sense slope {hand:.3f} dB, "
          f"phase margin {probe['phase_margin_deg']} deg")
    assert probe["gain_db_1hz"] == pytest.approx(hand, abs=0.1)
    assert probe["verdict"] == "pass" and probe["phase_margin_deg"] > loop.PM_LIMIT_DEG
