"""Start-up time measurement."""

import math
import os
import subprocess

import pytest

from cliprim import startup
from cliprim.startup import StartupError

VREF_TARGET = 0.556
IOUT_TARGET = 1.47e-6


def grid(stop, step):
    return [index * step for index in range(round(stop / step) + 1)]


def exponential(times, target, start, tau, falling=False):
    """Off until start, then an exponential towards target from 0, or from twice target when falling."""
    sign = 1 if falling else -1
    return [target * (1 + sign * math.exp(-(time - start) / tau)) if time >= start else 2 * target * falling
            for time in times]


def piecewise(times, knots):
    """Straight lines between (time, value) knots."""
    values = []
    for time in times:
        index = next(index for index, knot in enumerate(knots) if knot[0] >= time)
        if index == 0:
            values.append(knots[0][1])
            continue
        (left, low), (right, high) = knots[index - 1], knots[index]
        values.append(low + (high - low) * (time - left) / (right - left))
    return values


def step_to(times, target, factor, at):
    """Off until at, then flat at factor times target."""
    return [factor * target if time >= at else 0.0 for time in times]


def wrdata(times, vectors, scale="time"):
    """A table in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<20}" for name in [scale, *vectors])]
    for index, time in enumerate(times):
        lines.append(" " + "  ".join(f"{value: .12e}" for value in [time] + [column[index] for column in
                                                                            vectors.values()]) + " ")
    return "\n".join(lines) + "\n"


# Exponential settle against the hand figure

@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("ramp", [1e-6, 1e-3])
def test_exponential_settles_at_tau_ln_100(ramp, falling):
    # 1 - exp(-t / tau) is within 1% from tau ln 100 on, 92.103 us at tau = 20 us
    tau, hand = 20e-6, 92.103e-6
    times = grid(ramp + 300e-6, 0.2e-6)
    values = exponential(times, VREF_TARGET, ramp, tau, falling)
    measured = startup.settle_time(times, values, VREF_TARGET, ramp)
    print(f"ramp {ramp * 1e6:g} us, {'falling' if falling else 'rising'}: settles {measured * 1e6:.4f} us after the "
          f"ramp, hand figure {hand * 1e6:.3f} us")
    assert hand == pytest.approx(tau * math.log(100), rel=1e-5)
    assert measured == pytest.approx(hand, rel=0.005)


@pytest.mark.parametrize("start", [1e-6, 2e-6, 2.99e-6])
def test_entry_is_interpolated_between_samples(start):
    # Line from 0 at 1 us to 1.005 target at 3 us, sampled at 1 and 3 us only, enters at 1 + 2 x 0.99 / 1.005 us.
    # A ramp end after the entry gives 0.
    times, values = [0.0, 1e-6, 3e-6, 4e-6], [0.0, 0.0, 1.005 * VREF_TARGET, VREF_TARGET]
    measured = startup.settle_time(times, values, VREF_TARGET, start)
    hand = max(1e-6 + 2e-6 * 0.99 / 1.005 - start, 0.0)
    print(f"ramp end {start * 1e6:g} us: entry {measured * 1e6:.6f} us after it, hand figure {hand * 1e6:.6f} us")
    assert measured == pytest.approx(hand, rel=1e-9, abs=1e-18)


# Ringing and signals inside from the start

def test_ring_counts_the_later_entry():
    # Up to target at 5 us, out to 1.03 target at 10 us, back to target at 12 us: the later entry is at
    # 10 + 2 x 2/3 us, the first at 1 + 4 x 0.99 us
    ramp = 1e-6
    knots = [(0.0, 0.0), (ramp, 0.0), (5e-6, VREF_TARGET), (8e-6, VREF_TARGET), (10e-6, 1.03 * VREF_TARGET),
             (12e-6, VREF_TARGET), (40e-6, VREF_TARGET)]
    times = grid(40e-6, 0.01e-6)
    measured = startup.settle_time(times, piecewise(times, knots), VREF_TARGET, ramp)
    later, first = 10e-6 + 2e-6 * 2 / 3 - ramp, 1e-6 + 4e-6 * 0.99 - ramp
    print(f"ring: settles {measured * 1e6:.4f} us after the ramp, later entry {later * 1e6:.4f} us, first entry "
          f"{first * 1e6:.4f} us")
    assert measured == pytest.approx(later, rel=1e-6)


@pytest.mark.parametrize("start", [2e-6, 2.05e-6])
def test_signal_inside_from_the_start_gives_zero(start):
    # Inside from 1.9 us on, with the ramp end on a sample and between two samples
    times = grid(20e-6, 0.1e-6)
    values = piecewise(times, [(0.0, 0.0), (1.9e-6, 0.995 * VREF_TARGET), (20e-6, 1.004 * VREF_TARGET)])
    measured = startup.settle_time(times, values, VREF_TARGET, start)
    print(f"ramp end {start * 1e6:g} us: settle time {measured * 1e6:g} us")
    assert measured == 0.0


# Signals that end outside the band

def test_signal_that_ends_outside_fails():
    times = grid(61e-6, 0.2e-6)
    values = exponential(times, VREF_TARGET, 1e-6, 20e-6)
    print(f"cut at 3 tau, ends at {values[-1] / VREF_TARGET:.2%} of target")
    with pytest.raises(StartupError, match="outside the 1.00% band") as error:
        startup.settle_time(times, values, VREF_TARGET, 1e-6)
    print(error.value)


def test_hung_reference_fails():
    # Flat at 15% of the operating point. Against its own last value it would read as a start in 0 us.
    times = grid(200e-6, 0.5e-6)
    values = [0.15 * VREF_TARGET for _ in times]
    own = startup.settle_time(times, values, values[-1], 1e-6)
    print(f"hung at 15%: against its own last value {own * 1e6:g} us")
    assert own == 0.0
    with pytest.raises(StartupError, match="15.0000% of target") as error:
        startup.settle_time(times, values, VREF_TARGET, 1e-6)
    print(f"against the operating point: {error.value}")

    transient = startup.Transient(times, {"v(vref)": values, "i(viout)": [IOUT_TARGET for _ in times]})
    with pytest.raises(StartupError, match="outside"):
        startup.startup_figures(transient, VREF_TARGET, IOUT_TARGET, 1e-6)


@pytest.mark.parametrize("target", [VREF_TARGET, -IOUT_TARGET])
@pytest.mark.parametrize("factor, inside", [(0.9901, True), (1.0099, True), (0.9899, False), (1.0101, False)])
def test_end_just_inside_and_just_past_the_band(factor, inside, target):
    times = grid(20e-6, 0.1e-6)
    values = step_to(times, target, factor, 4.95e-6)
    print(f"target {target:g}, ends at {factor} of it: {'inside' if inside else 'past'} the band")
    if inside:
        measured = startup.settle_time(times, values, target, 1e-6)
        assert 3.9e-6 < measured <= 4e-6
    else:
        with pytest.raises(StartupError, match="outside"):
            startup.settle_time(times, values, target, 1e-6)


# The later of VREF and IOUT

@pytest.mark.parametrize("vref_tau, iout_tau, slower", [(10e-6, 30e-6, "iout"), (30e-6, 10e-6, "vref")])
def test_later_settle_time_is_reported_in_either_order(vref_tau, iout_tau, slower):
    ramp = 1e-6
    times = grid(300e-6, 0.1e-6)
    transient = startup.Transient(times, {"v(vref)": exponential(times, VREF_TARGET, ramp, vref_tau),
                                          "i(viout)": exponential(times, IOUT_TARGET, ramp, iout_tau)})
    figures = startup.startup_figures(transient, VREF_TARGET, IOUT_TARGET, ramp)
    later = max(vref_tau, iout_tau) * math.log(100) * 1e6
    print(f"VREF tau {vref_tau * 1e6:g} us, IOUT tau {iout_tau * 1e6:g} us: {figures}")
    assert figures["slower"] == slower
    assert figures["tstart_us"] == max(figures["vref_us"], figures["iout_us"])
    assert figures["tstart_us"] == pytest.approx(later, rel=0.005)
    assert min(figures["vref_us"], figures["iout_us"]) == pytest.approx(later / 3, rel=0.005)


def test_iout_written_as_a_voltage():
    times = grid(100e-6, 0.1e-6)
    transient = startup.Transient(times, {"v(vref)": exponential(times, VREF_TARGET, 1e-6, 5e-6),
                                          "v(iout_sense)": exponential(times, 0.147, 1e-6, 8e-6)})
    figures = startup.startup_figures(transient, VREF_TARGET, 0.147, 1e-6, iout="V(IOUT_SENSE)")
    print(f"IOUT as the voltage v(iout_sense): {figures}")
    assert figures["slower"] == "iout" and figures["iout_us"] == pytest.approx(8 * math.log(100), rel=0.005)


# Garbled series

GOOD_TIMES = [0.0, 1e-6, 2e-6, 3e-6]
GOOD_VALUES = [0.0, 0.5, 0.556, 0.556]


@pytest.mark.parametrize("change, message", [
    ({"times": GOOD_TIMES[:3]}, "3 times against 4 values"),
    ({"values": [0.0, math.nan, 0.556, 0.556]}, "value 1 nan"),
    ({"values": [0.0, "0.5", 0.556, 0.556]}, "value 1 '0.5'"),
    ({"values": [0.0, True, 0.556, 0.556]}, "value 1 True"),
    ({"times": [0.0, 1e-6, math.inf, 3e-6]}, "time 2 inf"),
    ({"times": [0.0, 1e-6, 1e-6, 3e-6]}, "does not rise"),
    ({"times": [0.0, 2e-6, 1e-6, 3e-6]}, "does not rise"),
    ({"target": 0.0}, "target is 0"),
    ({"target": math.nan}, "target nan"),
    ({"target": None}, "target None"),
    ({"start": -1e-6}, "outside the run"),
    ({"start": 3.5e-6}, "outside the run"),
    ({"start": math.nan}, "start nan"),
    ({"start": 2.5e-6}, "fewer than 2 samples"),
    ({"start": 3e-6}, "fewer than 2 samples"),
    ({"tolerance": 0.0}, "tolerance"),
    ({"tolerance": -0.01}, "tolerance"),
    ({"times": [], "values": []}, "outside the run"),
])
def test_garbled_series_fails(change, message):
    arguments = {"times": GOOD_TIMES, "values": GOOD_VALUES, "target": 0.556, "start": 1e-6} | change
    print(f"{change}: expect '{message}'")
    with pytest.raises(StartupError, match=message.replace("(", r"\(")):
        startup.settle_time(**arguments)


def test_two_samples_from_the_start_are_enough():
    print("ramp end on the last sample but one, signal inside there: 0 us")
    assert startup.settle_time(GOOD_TIMES, GOOD_VALUES, 0.556, 2e-6) == 0.0


# Read a transient

def good_text():
    times = grid(10e-6, 1e-6)
    return wrdata(times, {"v(vref)": [0.5 + 0.001 * index for index in range(len(times))],
                          "i(Viout)": [1.4e-6 for _ in times], "v(xbgr.a)": [0.67 for _ in times]})


def test_transient_reads_by_name_in_any_case():
    transient = startup.read_transient(good_text(), ["V(VREF)", "i(viout)"])
    print(f"{len(transient.times)} samples, vectors {list(transient.vectors)}")
    assert transient.times[-1] == pytest.approx(10e-6) and len(transient.times) == 11
    assert transient["v(vref)"][3] == pytest.approx(0.503) and transient["I(VIOUT)"][0] == pytest.approx(1.4e-6)
    with pytest.raises(StartupError, match="no vector v\\(xbgr.a\\)"):
        transient["v(xbgr.a)"]


def replace_line(text, number, line):
    lines = text.splitlines()
    lines[number] = line
    return "\n".join(lines) + "\n"


def garbled_field(text, line, column, field):
    rows = text.splitlines()
    fields = rows[line].split()
    fields[column] = field
    return replace_line(text, line, " ".join(fields))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (None, "empty"),
    ("\n  \n", "empty"),
    ("\n".join(good_text().splitlines()[1:]), "no header"),
    (good_text().replace("v(vref)", "v(vrefx)"), "no column v\\(vref\\)"),
    (good_text().replace("time", "frequency"), "begins with column frequency"),
    (good_text().replace("i(Viout)", "time"), "repeats time"),
    (replace_line(good_text(), 4, " ".join(good_text().splitlines()[4].split()[:3])), "line 5 has 3 columns"),
    (replace_line(good_text(), 4, good_text().splitlines()[4] + " 1.0"), "line 5 has 5 columns"),
    (garbled_field(good_text(), 6, 1, "O.5e+00"), "line 7: 'O.5e\\+00' is not a number"),
    (garbled_field(good_text(), 6, 2, "nan"), "line 7: 'nan' is not finite"),
    (garbled_field(good_text(), 6, 0, "4.0e-06"), "line 7: time 4e-06 s does not rise"),
    ("\n".join(good_text().splitlines()[:2]), "holds 1 samples"),
])
def test_garbled_transient_fails(text, message):
    print(f"expect '{message}'")
    with pytest.raises(StartupError, match=message) as error:
        startup.read_transient(text, ["v(vref)", "i(viout)"])
    print(error.value)


# Read an operating point

def test_operating_point_reads():
    text = " vdd  v(vref)  i(Viout)\n 1.8  5.56e-01  1.47e-06\n"
    point = startup.read_point(text)
    print(point)
    assert point == {"v(vref)": pytest.approx(0.556), "i(viout)": pytest.approx(1.47e-6)}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 1.8  5.56e-01  1.47e-06\n", "no header"),
    (" vdd  v(vref)\n 1.8  5.56e-01\n", "no column i\\(viout\\)"),
    (" vdd  v(vref)  i(viout)\n", "holds 0 rows"),
    (" vdd  v(vref)  i(viout)\n 1.8  5.56e-01  1.47e-06\n 1.8  5.56e-01  1.47e-06\n", "holds 2 rows"),
    (" vdd  v(vref)  i(viout)\n 1.8  5.56e-01\n", "2 columns"),
    (" vdd  v(vref)  i(viout)\n 1.8  5.56e-O1  1.47e-06\n", "not a number"),
])
def test_garbled_operating_point_fails(text, message):
    with pytest.raises(StartupError, match=message) as error:
        startup.read_point(text)
    print(error.value)


# Mean at the end of a run

def test_final_value_is_the_time_average():
    times = [0.0, 1e-6, 2e-6, 9e-6, 10e-6]
    values = [0.0, 1.0, 1.0, 1.0, 3.0]
    # Over the last 8 us: 1 for 7 us and a line from 1 to 3 for 1 us, 9 / 8 = 1.125; the plain mean of the
    # samples would be 1.5
    measured = startup.final_value(times, values, 8e-6)
    print(f"time average {measured:.6f}, hand figure 1.125")
    assert measured == pytest.approx(1.125, rel=1e-12)

    # The span starts between samples, halfway up the line from 0 to 1
    assert startup.final_value(times, values, 9.5e-6) == pytest.approx((0.5 * 0.75 + 8 + 2) / 9.5, rel=1e-12)
    assert startup.final_value(times, [2.5 for _ in times], 1e-6) == pytest.approx(2.5)


@pytest.mark.parametrize("times, values, span, message", [
    ([0.0, 1e-6, 2e-6, 9e-6, 10e-6], [1.0] * 5, 0.5e-6, "fewer than 2 samples"),
    ([0.0, 1e-6, 2e-6], [1.0] * 3, 2.5e-6, "longer than the run"),
    ([0.0, 1e-6, 2e-6], [1.0] * 3, 0.0, "not positive"),
    ([0.0, 1e-6, 2e-6], [1.0] * 3, -1e-6, "not positive"),
    ([0.0, 1e-6, 2e-6], [1.0] * 3, math.nan, "span nan"),
    ([0.0, 1e-6, 2e-6], [1.0] * 2, 1e-6, "3 times against 2 values"),
    ([0.0, 2e-6, 1e-6], [1.0] * 3, 1e-6, "does not rise"),
    ([0.0, 1e-6, 2e-6], [1.0, math.inf, 1.0], 1e-6, "value 1 inf"),
    ([], [], 1e-6, "longer than the run"),
])
def test_garbled_final_value_fails(times, values, span, message):
    with pytest.raises(StartupError, match=message) as error:
        startup.final_value(times, values, span)
    print(error.value)


# A run of ngspice

RC_DECK = """* RC ramp for the start-up reader
V1 in 0 DC 1.8 PWL(0 0 1u 1.8)
R1 in out 10k
C1 out 0 1n
Vi out x 0
R2 x 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
wrdata op.txt v(out) i(Vi)
tran 50n 150u 0 50n
wrdata tran.txt v(out) i(Vi)
.endc
.end
"""


def test_ngspice_run_of_an_rc_ramp(tmp_path):
    # After a ramp of length T into tau, the error is (tau / T)(1 - exp(-T / tau)) exp(-t / tau) of the final
    # value, with tau = 10 k || 1 M x 1 nF
    (tmp_path / "rc.sp").write_text(RC_DECK)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(f"ngspice exit {result.returncode}")
    assert result.returncode == 0, result.stdout + result.stderr

    point = startup.read_point((tmp_path / "op.txt").read_text(), ["v(out)", "i(vi)"])
    transient = startup.read_transient((tmp_path / "tran.txt").read_text(), ["v(out)", "i(vi)"])
    figures = startup.startup_figures(transient, point["v(out)"], point["i(vi)"], 1e-6, vref="v(out)", iout="i(vi)")
    tau, ramp = 1e4 * 1e6 / (1e4 + 1e6) * 1e-9, 1e-6
    hand = tau * math.log(100 * tau / ramp * (1 - math.exp(-ramp / tau))) * 1e6
    print(f"operating point {point}, figures {figures}, hand figure {hand:.4f} us")
    assert point["v(out)"] == pytest.approx(1.8 * 1e6 / (1e6 + 1e4), rel=1e-9)
    assert figures["vref_us"] == pytest.approx(hand, rel=0.005)
    assert figures["iout_us"] == pytest.approx(hand, rel=0.005)
    final = startup.final_value(transient.times, transient["i(vi)"], 10e-6)
    print(f"final current {final * 1e6:.6f} uA against {point['i(vi)'] * 1e6:.6f} uA")
    assert final == pytest.approx(point["i(vi)"], rel=1e-4)
