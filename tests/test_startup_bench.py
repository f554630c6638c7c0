"""Start-up benches of bgr: decks, offset size and the judging of one run."""

import json
import math

import pytest

from cliprim import startup_bench, symbols, window
from cliprim.bgr_bench import BenchError
from cliprim.startup_bench import VECTORS

PARAMETERS = window.load()
CORNER, CELSIUS, CODE = "tt", 27.0, 15
ENVIRONMENT = {"SIGNOFF_DIR": "run", "SIGNOFF_CORNER": CORNER, "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
               "SIGNOFF_RAMP": "1e-06"}


def intended():
    return window.expected_current(CORNER, CELSIUS, CODE, PARAMETERS)


def write_point(path, vref, current, a=0.79, b=0.79):
    # wrdata of an op writes a first column that the reader skips
    header = ["xbgr.xcore.e2", *VECTORS]
    path.write_text(" ".join(header) + "\n" + " ".join(f"{value:.12e}" for value in (0.75, vref, current, a, b)) + "\n")


def write_transient(path, vref, current, tau_vref, tau_current, ramp=1e-6, stop=101e-6, step=0.1e-6):
    """Exponential approaches from zero that begin at the end of the ramp."""
    rows = ["time " + " ".join(VECTORS)]
    count = round(stop / step)
    for index in range(1, count + 1):
        time = index * step
        late = max(time - ramp, 0.0)
        rows.append(" ".join(f"{value:.12e}" for value in (
            time, vref * (1 - math.exp(-late / tau_vref)), current * (1 - math.exp(-late / tau_current)), 0.79, 0.79)))
    path.write_text("\n".join(rows) + "\n")


# Judging one run

def test_settle_time_matches_the_hand_figure(tmp_path):
    """A first-order approach enters the 1% band after tau ln(100), here 4.605 and 2.303 us."""
    write_point(tmp_path / "target_op.txt", 0.556, intended())
    write_transient(tmp_path / "ramp_tran.txt", 0.556, intended(), 1e-6, 0.5e-6)
    figures, lines = startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE)
    print(f"tstart {figures['tstart_us']:.3f} us against {math.log(100):.3f} us by hand")
    assert figures["vref_us"] == pytest.approx(math.log(100), abs=0.01)
    assert figures["iout_us"] == pytest.approx(0.5 * math.log(100), abs=0.01)
    assert figures["tstart_us"] == figures["vref_us"]
    assert "final branch current" in lines[0]


def test_slower_current_sets_the_figure(tmp_path):
    write_point(tmp_path / "target_op.txt", 0.556, intended())
    write_transient(tmp_path / "ramp_tran.txt", 0.556, intended(), 0.5e-6, 2e-6)
    figures, _ = startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE)
    assert figures["tstart_us"] == pytest.approx(2 * math.log(100), abs=0.02)


@pytest.mark.parametrize("share", [0.89, 1.11])
def test_target_just_outside_the_window_fails(tmp_path, share):
    write_point(tmp_path / "target_op.txt", 0.556, share * intended())
    write_transient(tmp_path / "ramp_tran.txt", 0.556, share * intended(), 1e-6, 1e-6)
    with pytest.raises(BenchError, match="target operating point"):
        startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE)


def test_final_current_just_outside_the_window_fails_the_row(tmp_path):
    """A run that settles at 89% of the sizing value is a false state, even though it settles, so its
    start-up time is the run's span after the ramp, which fails the 50 us row."""
    write_point(tmp_path / "target_op.txt", 0.556, intended())
    write_transient(tmp_path / "ramp_tran.txt", 0.556, 0.89 * intended(), 1e-6, 1e-6)
    figures, lines = startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE)
    assert figures["tstart_us"] == pytest.approx(100.0)
    assert "not started" in lines[0]


def test_offset_runs_hold_to_seventy_percent(tmp_path):
    write_point(tmp_path / "target_op.txt", 0.556, 0.71 * intended())
    write_transient(tmp_path / "ramp_tran.txt", 0.556, 0.71 * intended(), 1e-6, 1e-6)
    figures, _ = startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE, offset=True)
    assert figures["tstart_us"] == pytest.approx(math.log(100), abs=0.01)
    write_transient(tmp_path / "ramp_tran.txt", 0.556, 0.69 * intended(), 1e-6, 1e-6)
    figures, lines = startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE,
                                             offset=True)
    assert figures["tstart_us"] == pytest.approx(100.0) and "under 70%" in lines[0]


def test_run_that_has_not_settled_fails_the_row(tmp_path):
    """VREF still 8% low at the end: inside the current window, outside its own 1% band."""
    write_point(tmp_path / "target_op.txt", 0.556, intended())
    write_transient(tmp_path / "ramp_tran.txt", 0.556, intended(), 40e-6, 1e-6)
    figures, lines = startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE)
    assert figures["tstart_us"] == pytest.approx(100.0)
    assert "v(vref) end outside" in lines[0]


def test_signal_just_inside_its_band_at_the_end_is_timed(tmp_path):
    """A slow VREF that ends 0.9% low is timed where it last entered the band, not given the span."""
    write_point(tmp_path / "target_op.txt", 0.556, intended())
    tau = 100e-6 / math.log(1 / 0.009)
    write_transient(tmp_path / "ramp_tran.txt", 0.556, intended(), tau, 1e-6)
    figures, _ = startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE)
    assert figures["vref_us"] == pytest.approx(tau * math.log(100) * 1e6, abs=0.05)


def test_missing_run_fails(tmp_path):
    write_point(tmp_path / "target_op.txt", 0.556, intended())
    with pytest.raises(BenchError, match="ramp_tran"):
        startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE)


def test_garbled_run_fails(tmp_path):
    write_point(tmp_path / "target_op.txt", 0.556, intended())
    write_transient(tmp_path / "ramp_tran.txt", 0.556, intended(), 1e-6, 1e-6)
    text = (tmp_path / "ramp_tran.txt").read_text().splitlines()
    text[50] = text[50].replace("e-", "x-", 1)
    (tmp_path / "ramp_tran.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(Exception):
        startup_bench.judged_run("case", tmp_path, "target", "ramp", 1e-6, CORNER, CELSIUS, CODE)


def test_run_from_a_supply_already_on_is_timed_from_its_first_sample(tmp_path):
    """ngspice writes no sample at 0 s after uic, so the gate run is timed from its first one."""
    write_point(tmp_path / "target_op.txt", 0.556, intended())
    write_transient(tmp_path / "gate_tran.txt", 0.556, intended(), 1e-6, 1e-6, ramp=0.0)
    figures, _ = startup_bench.judged_run("gate", tmp_path, "target", "gate", 0.0, CORNER, CELSIUS, CODE)
    assert figures["tstart_us"] == pytest.approx(math.log(100) - 0.1, abs=0.01)


# Decks

def test_transient_deck_has_no_nodeset():
    """With uic ngspice starts from the .nodeset values, so only the target deck may carry one."""
    target = startup_bench.target_deck("t", ENVIRONMENT, CODE, "target")
    transient = startup_bench.transient_deck("t", ENVIRONMENT, CODE, startup_bench.ramp_supply(1.8, 1e-6), "ramp", 1e-6)
    assert any(line.startswith(".nodeset") for line in target)
    assert not any(line.startswith(".nodeset") for line in transient)
    assert "tran 1e-06 7.1e-05 0 2e-07 uic" in transient
    assert "Vdd vdd 0 dc 1.8 pwl(0 0 1e-06 1.8)" in transient


def test_slow_ramp_takes_a_coarser_step():
    assert startup_bench.step(1e-6) == 1e-6
    assert startup_bench.step(1e-3) == pytest.approx(5e-6)
    assert startup_bench.max_step(1e-6) == pytest.approx(0.2e-6)
    assert startup_bench.max_step(1e-3) == pytest.approx(1e-6)


def test_code_bits_follow_the_supply():
    lines = startup_bench.harness(0b01111, "bgr", "dc 1.8")
    assert [line.split()[0] for line in lines if line.split()[1].startswith("trim")] == \
        ["Etrim0", "Etrim1", "Etrim2", "Etrim3", "Vtrim4"]


def test_offset_source_sits_in_series_with_the_inverting_input():
    lines = startup_bench.assembled(True)
    amp = next(line for line in lines if line.endswith(" amp"))
    ports = [port for port, _ in symbols.SCHEMATICS["amp"][0]]
    nets = dict(zip(ports, amp.split()[1:-1]))
    assert nets["INN"] == "AO" and nets["INP"] == "B"
    assert "Vos AO A 0" in lines
    assert lines[0].split()[2:] == [port for port, _ in symbols.BGR_PORTS]
    assert {line.split()[0] for line in lines[1:-2]} == {name for name, _, _ in symbols.bgr_instances()}


def test_offset_size_comes_from_the_amplifier_study(tmp_path):
    path = tmp_path / "offset.json"
    path.write_text(json.dumps({"statistics": {"sigma_mv": 0.81352}}))
    assert startup_bench.offset_sigma(path) == pytest.approx(0.81352e-3)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"statistics": {}}), json.dumps({"statistics": {"sigma_mv": -1}}),
                                  json.dumps({"statistics": {"sigma_mv": 12}}), json.dumps({"statistics": {"sigma_mv": "1"}})])
def test_garbled_offset_record_fails(tmp_path, text):
    path = tmp_path / "offset.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        startup_bench.offset_sigma(path)


def test_missing_offset_record_fails(tmp_path):
    with pytest.raises(BenchError):
        startup_bench.offset_sigma(tmp_path / "none.json")


# Commands

@pytest.mark.parametrize("missing", ["SIGNOFF_RAMP", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"])
def test_command_without_its_environment_fails(tmp_path, monkeypatch, capsys, missing):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, str(tmp_path) if name == "SIGNOFF_DIR" else value)
    monkeypatch.delenv(missing)
    assert startup_bench.main(["startup"]) == 1
    assert "BENCH ERROR startup" in capsys.readouterr().out


@pytest.mark.parametrize("ramp", ["2e-06", "1e-4", "fast"])
def test_ramp_outside_the_specification_fails(tmp_path, monkeypatch, capsys, ramp):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, str(tmp_path) if name == "SIGNOFF_DIR" else value)
    monkeypatch.setenv("SIGNOFF_RAMP", ramp)
    assert startup_bench.main(["offset"]) == 1
    assert "BENCH ERROR offset" in capsys.readouterr().out
