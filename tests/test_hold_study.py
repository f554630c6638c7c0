"""Hold of the VREF filter switch: edges, settle times, bounds and decks of the study."""

import math
import sys
from pathlib import Path

import pytest

from cliprim import startup

STUDY = Path(__file__).resolve().parents[1] / "benches" / "study"
if str(STUDY) not in sys.path:
    sys.path.insert(0, str(STUDY))

import run_hold  # noqa: E402
from run_hold import HoldError  # noqa: E402

VDD = 1.8
VREF = 0.556
TAU = 5e-6
SETTLE_US = TAU * math.log(100) * 1e6


def clamp(value, low=0.0, high=VDD):
    return min(max(value, low), high)


def waveform(release=20e-6, fall=600e-6, ramp=1e-6, stop=800e-6, step=0.1e-6, jump=-60e-6, bump=True):
    """START_N with a false release before its last rise, EN falling through VDD/2 at fall, and VREF
    approaching its value from the end of the ramp, then moving by jump as the switch opens."""
    times = [step * (index + 1) for index in range(round(stop / step))]
    start_n, enable, vref, iout = [], [], [], []
    for time in times:
        level = clamp(VDD / 2 + (time - release) * VDD / 4e-6)
        if bump and 8e-6 <= time <= 12e-6:
            level = VDD
        start_n.append(level)
        enable.append(clamp(VDD / 2 - (time - fall) * VDD / 20e-6))
        approach = 1 - math.exp(-max(time - ramp, 0.0) / TAU)
        opened = clamp((time - fall) / step, 0.0, 1.0)
        vref.append(VREF * approach + jump * opened)
        iout.append(1.4e-6 * (1 - math.exp(-max(time - ramp, 0.0) / (TAU / 2))))
    supply = [clamp(VDD * time / ramp) for time in times]
    vectors = {"v(vdd)": supply, "v(xbgr.start_n)": start_n, "v(xbgr.en)": enable, "v(vref)": vref, "i(viout)": iout}
    return startup.Transient(times, vectors)


# Edges

def test_crossing_lies_on_the_line_between_samples():
    assert run_hold.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.25, rising=True) == [0.25]
    assert run_hold.crossings([0.0, 1.0, 2.0], [2.0, 1.0, 0.0], 1.5, rising=False) == [0.5]
    assert run_hold.crossings([0.0, 1.0, 2.0], [2.0, 1.0, 0.0], 1.5, rising=True) == []


def test_release_is_the_last_rise():
    figures = run_hold.hold_figures(waveform(), VDD, 1e-6)
    print(f"release {figures['release_us']:.3f} us, EN falls {figures['en_fall_us']:.3f} us")
    assert figures["release_us"] == pytest.approx(20.0, abs=1e-6)
    assert figures["en_fall_us"] == pytest.approx(600.0, abs=1e-6)
    assert figures["hold_us"] == pytest.approx(580.0, abs=1e-6)


def test_start_up_that_never_asserts():
    run = waveform(release=0.5e-6, bump=False)
    run.vectors["v(xbgr.start_n)"] = [0.95 * value for value in run.vectors["v(vdd)"]]
    figures = run_hold.hold_figures(run, VDD, 1e-6)
    assert figures["release_us"] == pytest.approx(1 / 0.95 / 2, abs=1e-6)
    assert figures["start_n_low"] == pytest.approx(0.95)
    assert run_hold.hold_figures(waveform(), VDD, 1e-6)["start_n_low"] == 0.0


def test_supply_that_never_comes_up_fails():
    run = waveform()
    run.vectors["v(vdd)"] = [0.1] * len(run.times)
    with pytest.raises(HoldError, match="never reaches"):
        run_hold.hold_figures(run, VDD, 1e-6)


def test_figures_match_the_hand_values():
    figures = run_hold.hold_figures(waveform(), VDD, 1e-6)
    # The band is round the final value, 60 uV below where VREF heads while the switch is closed
    entry = -TAU * math.log(1 - 0.99 * (VREF - 60e-6) / VREF) * 1e6
    assert figures["vref_us"] == pytest.approx(entry, abs=0.01)
    assert figures["iout_us"] == pytest.approx(SETTLE_US / 2, abs=0.01)
    assert figures["vref_closed_us"] == pytest.approx(entry, abs=0.01)
    assert figures["step_uv"] == pytest.approx(-60.0, abs=0.01)
    assert figures["final_step_uv"] == pytest.approx(-60.0, abs=0.01)
    assert figures["vref_final"] == pytest.approx(VREF - 60e-6, abs=1e-9)
    assert figures["margin_a_us"] == pytest.approx(599.0 - entry, abs=0.01)
    assert run_hold.misses_of(figures, 1e-6) == []


# Bounds, a case just either side of each

@pytest.mark.parametrize("past, missed", [(-0.5, True), (0.5, False)])
def test_bound_a_at_its_limit(past, missed):
    fall = 1e-6 + (SETTLE_US + past) * 1e-6
    figures = run_hold.hold_figures(waveform(release=15e-6, fall=fall, jump=0.0, bump=False), VDD, 1e-6)
    misses = run_hold.misses_of(figures, 1e-6)
    print(f"margin {figures['margin_a_us']:.3f} us: {misses}")
    assert figures["margin_a_us"] == pytest.approx(past, abs=0.02)
    assert bool(misses) is missed
    assert all("bound (b)" not in miss for miss in misses)


@pytest.mark.parametrize("past, missed", [(-0.5, True), (0.5, False)])
def test_bound_b_at_its_limit_on_the_slow_ramp(past, missed):
    ramp = 1e-3
    fall = ramp + (SETTLE_US + past) * 1e-6
    run = waveform(release=500e-6, fall=fall, ramp=ramp, stop=1.2e-3, jump=0.0, bump=False)
    figures = run_hold.hold_figures(run, VDD, ramp)
    misses = run_hold.misses_of(figures, ramp)
    print(f"margin {figures['margin_b_us']:.3f} us: {misses}")
    assert figures["margin_b_us"] == pytest.approx(past, abs=0.02)
    assert any("bound (b)" in miss for miss in misses) is missed


def test_switch_opening_before_the_ramp_ends_misses_both():
    ramp = 1e-3
    figures = run_hold.hold_figures(waveform(release=500e-6, fall=900e-6, ramp=ramp, stop=1.2e-3, jump=0.0),
                                    VDD, ramp)
    misses = run_hold.misses_of(figures, ramp)
    assert figures["vref_closed_us"] is None
    assert [miss[:9] for miss in misses] == ["bound (a)", "bound (b)"]


def test_enable_still_high_is_a_miss():
    figures = run_hold.hold_figures(waveform(fall=2e-3), VDD, 1e-6)
    assert figures["en_fall_us"] is None and figures["release_us"] == pytest.approx(20.0, abs=1e-6)
    assert run_hold.misses_of(figures, 1e-6) == ["EN is still high at the end of the run, release at 20.0 us"]


def test_no_release_is_a_miss():
    figures = run_hold.hold_figures(waveform(release=2e-3, bump=False), VDD, 1e-6)
    assert figures["release_us"] is None
    assert "never releases" in run_hold.misses_of(figures, 1e-6)[0]


# Least margin

def test_least_margin_in_either_order():
    rows = [{"run": "one", "margin": 40.0}, {"run": "two", "margin": -3.0}, {"run": "three", "margin": None}]
    assert run_hold.least(rows, "margin")["run"] == "two"
    assert run_hold.least(rows[::-1], "margin")["run"] == "two"
    assert run_hold.least([rows[2]], "margin") is None


# Missing or garbled input must fail

def test_short_run_fails():
    with pytest.raises(HoldError, match="final span"):
        run_hold.hold_figures(waveform(stop=40e-6), VDD, 1e-6)


def test_missing_vector_fails():
    run = waveform()
    del run.vectors["v(xbgr.en)"]
    with pytest.raises(startup.StartupError, match="no vector"):
        run_hold.hold_figures(run, VDD, 1e-6)


def test_unequal_columns_and_outside_instants_fail():
    with pytest.raises(HoldError):
        run_hold.crossings([0.0, 1.0], [0.0], 0.5, rising=True)
    with pytest.raises(HoldError, match="outside the run"):
        run_hold.value_at([1.0, 2.0], [0.0, 1.0], 3.0)


def test_garbled_transient_fails():
    with pytest.raises(startup.StartupError):
        startup.read_transient("time v(vref)\n1e-6 0.5\n2e-6 nan\n", ["v(vref)"])


# Decks

def test_transient_deck_starts_from_zero():
    lines = run_hold.transient_deck("tt", -40, 1e-6)
    assert not any(line.startswith(".nodeset") for line in lines)
    assert ".options reltol=1e-4 method=gear" in lines
    assert "tran 2e-06 0.003001 uic" in lines
    assert [line.split()[0] for line in lines if line.lower().startswith(("etrim", "vtrim"))] == \
        ["Etrim0", "Etrim1", "Etrim2", "Etrim3", "Vtrim4"]
    assert "tran 5e-06 0.004 uic" in run_hold.transient_deck("ss_cold", 125, 1e-3)


def test_leak_deck_holds_the_switch_open():
    lines = run_hold.leak_deck("ff_hot", 125, 1e-15)
    nodeset = next(line for line in lines if line.startswith(".nodeset"))
    assert "v(xbgr.en)=0.0000" in nodeset and "v(xbgr.xstart.h)=1.9800" in nodeset
    assert "v(xbgr.start_n)=1.9800" in nodeset
    assert ".options gmin=1e-15" in lines
    assert any(line.startswith("wrdata junction.txt @m.xbgr.xfilt.xsw.") for line in lines)
    assert not any("gmin" in line for line in run_hold.leak_deck("ff_hot", 125))


def test_run_names():
    assert run_hold.name_of("hold", "ss_cold", -40, 1e-6) == "hold_ss_cold_m40_1us"
    assert run_hold.name_of("hold", "fs_hot", 125, 1e-3) == "hold_fs_hot_125_1ms"
    assert run_hold.name_of("leak", "tt", 27) == "leak_tt_27"
