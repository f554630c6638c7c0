"""Operating-point window."""

import os
import subprocess
from pathlib import Path

import pytest

from cliprim import window
from cliprim.sizing import PARAMETER_FILE
from cliprim.window import WindowError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUDY = ROOT / "benches" / "study"


@pytest.fixture(scope="module")
def parameters():
    return window.load(PARAMETER_FILE)


# Just inside and just past 10% at both ends of the code range

@pytest.mark.parametrize("code", [0, 31])
@pytest.mark.parametrize("corner, temperature", [("tt", -40), ("ss_cold", 125), ("fs_hot", 27)])
def test_window_edges(parameters, corner, temperature, code):
    expected = window.expected_current(corner, temperature, code, parameters)
    print(f"{corner} {temperature} C code {code}: {expected * 1e6:.4f} uA")
    for share, passed in ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)):
        verdict = window.in_window(corner, temperature, code, share * expected, 0.0, parameters)
        assert verdict.passed is passed, f"{share} of the sizing value"
        assert verdict.ratio == pytest.approx(share)


def test_codes_differ_by_more_than_the_window(parameters):
    # The ends of the code range move the current by more than 10% at -40 C
    low = window.expected_current("tt", -40, 0, parameters)
    high = window.expected_current("tt", -40, 31, parameters)
    print(f"tt -40 C: code 0 {low * 1e6:.4f} uA, code 31 {high * 1e6:.4f} uA")
    assert not window.in_window("tt", -40, 0, high, 0.0, parameters).passed
    assert not window.in_window("tt", -40, 31, low, 0.0, parameters).passed


def test_expected_current_against_hand_figure(parameters):
    # 27 C, nominal code: dVBE/R1 + VBE1/R2 + (VBE1 - VBE3)/R4 with the fit's own VBE and share
    units, fit = parameters["units"], parameters["fit"]
    ohm = parameters["unit"]["ohm_tt_27"]
    vt = 8.617333262e-5 * 300.15
    dvbe = fit["dvbe_share"] * vt * 2.0794415
    i1 = dvbe / (units["r1"] * ohm)
    code = parameters["trim"]["nominal_code"]
    expected = window.expected_current("tt", 27, code, parameters)
    lower = i1 + 0.60 / (units["r2_nominal"] * ohm) - 0.03 / (units["r4"] * ohm)
    upper = i1 + 0.70 / (units["r2_nominal"] * ohm)
    print(f"hand bounds {lower * 1e6:.3f} to {upper * 1e6:.3f} uA, sizing {expected * 1e6:.4f} uA")
    assert lower < expected < upper
    assert expected == pytest.approx(1.5e-6, rel=0.05)


# Offset runs

@pytest.mark.parametrize("code", [0, 31])
def test_offset_floor(parameters, code):
    expected = window.expected_current("ss_cold", -40, code, parameters)
    assert window.in_offset_window("ss_cold", -40, code, 0.7001 * expected, 0.0, parameters).passed
    assert not window.in_offset_window("ss_cold", -40, code, 0.6999 * expected, 0.0, parameters).passed
    assert window.in_offset_window("ss_cold", -40, code, 1.5 * expected, 0.0, parameters).passed


# A and B out of balance at the intended current

@pytest.mark.parametrize("judge", [window.in_window, window.in_offset_window])
def test_balance_edges(parameters, judge):
    expected = window.expected_current("tt", 27, 15, parameters)
    for a_minus_b, passed in ((0.00999, True), (0.01001, False), (-0.00999, True), (-0.01001, False)):
        verdict = judge("tt", 27, 15, expected, a_minus_b, parameters)
        print(f"{judge.__name__}, A - B {a_minus_b * 1e3:+.2f} mV: {verdict.reason}")
        assert verdict.passed is passed, f"A - B of {a_minus_b} V"
        assert verdict.a_minus_b == a_minus_b


def test_unregulated_point_at_the_intended_current_fails(parameters):
    # An amplifier stuck at a rail can leave the branch current near its sizing value by chance
    for corner, temperature in (("tt", 27), ("ss_cold", -40), ("ff_hot", 125)):
        expected = window.expected_current(corner, temperature, 15, parameters)
        verdict = window.in_window(corner, temperature, 15, expected, 0.035, parameters)
        print(f"{corner} {temperature} C: {verdict.reason}")
        assert not verdict.passed and verdict.ratio == pytest.approx(1.0)
        assert "does not regulate" in verdict.reason


def test_current_is_judged_before_balance(parameters):
    expected = window.expected_current("tt", 27, 15, parameters)
    verdict = window.in_window("tt", 27, 15, 0.5 * expected, 0.05, parameters)
    assert not verdict.passed and "branch current" in verdict.reason


# Model sets

def test_model_set_picks_its_own_table():
    tables = {"expected_ua": {"tt": {"temperatures": [27], "code_15": [1.50]}},
              "expected_ua_older": {"tt": {"temperatures": [27], "code_15": [1.80]}}}
    assert window.expected_current("tt", 27, 15, tables) == pytest.approx(1.50e-6)
    assert window.expected_current("tt", 27, 15, tables, "older") == pytest.approx(1.80e-6)
    assert window.in_window("tt", 27, 15, 1.80e-6, 0.0, tables, "older").passed
    assert not window.in_window("tt", 27, 15, 1.80e-6, 0.0, tables).passed
    assert not window.in_window("tt", 27, 15, 1.50e-6, 0.0, tables, "older").passed


def test_unknown_or_missing_model_set_fails():
    tables = {"expected_ua": {"tt": {"temperatures": [27], "code_15": [1.50]}}}
    with pytest.raises(WindowError, match="unknown model set"):
        window.expected_current("tt", 27, 15, tables, "nokit")
    with pytest.raises(WindowError, match="no expected_ua_older tables"):
        window.expected_current("tt", 27, 15, tables, "older")


# Missing and garbled inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(WindowError, match="does not exist"):
        window.load(tmp_path / "bgr.toml")


def test_garbled_file_fails():
    with pytest.raises(WindowError, match="garbled"):
        window.load(CASES / "window_garbled.toml")


@pytest.mark.parametrize("corner, temperature, code", [("nokit", 27, 15), ("tt", 28, 15), ("tt", 27, 32),
                                                       ("tt", 27, 15.0), ("tt", 27, True)])
def test_missing_entry_fails(parameters, corner, temperature, code):
    with pytest.raises(WindowError):
        window.expected_current(corner, temperature, code, parameters)


def test_garbled_current_fails(parameters):
    for value in (float("nan"), "1.5e-6", None):
        with pytest.raises(WindowError):
            window.in_window("tt", 27, 15, value, 0.0, parameters)
        with pytest.raises(WindowError):
            window.in_window("tt", 27, 15, 1.5e-6, value, parameters)


def test_garbled_entry_fails(parameters):
    broken = {"expected_ua": {"tt": {"temperatures": [27], "code_15": [-1.0]}}}
    with pytest.raises(WindowError, match="garbled"):
        window.expected_current("tt", 27, 15, broken)


def test_command_exit_codes():
    arguments = ["--corner", "tt", "--temp", "27", "--code", "15", "--a-minus-b", "1e-4"]
    expected = window.expected_current("tt", 27, 15)
    assert window.main(arguments + ["--current", f"{expected:.6e}"]) == 0
    assert window.main(arguments + ["--current", f"{0.5 * expected:.6e}"]) == 1
    assert window.main(arguments + ["--current", f"{0.75 * expected:.6e}", "--offset"]) == 0
    assert window.main(arguments + ["--current", f"{expected:.6e}", "--a-minus-b", "0.03"]) == 1
    assert window.main(arguments + ["--current", "1e-6", "--parameters", str(CASES / "window_garbled.toml")]) == 2
    assert window.main(arguments + ["--current", f"{expected:.6e}", "--models", "nokit"]) == 2

    # A - B must be given
    with pytest.raises(SystemExit) as stopped:
        window.main(["--corner", "tt", "--temp", "27", "--code", "15", "--current", f"{expected:.6e}"])
    assert stopped.value.code == 2


# A false state forced by .nodeset

def test_nodeset_false_state_is_refused(tmp_path, parameters):
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), "the PDK's model library is needed"
    code = parameters["trim"]["nominal_code"]
    deck = tmp_path / "false_state.sp"
    deck.write_text("\n".join(["* Core in a false state", f".lib {library} tt", ".temp 27",
                               f".include {STUDY / 'core_ideal.cir'}", f".param trim_code={code}",
                               f".include {STUDY / 'core_false_state.cir'}", ".end", ""]))
    print("ngspice: core with an ideal amplifier from a .nodeset near zero", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "false_state":
            values[fields[1]] = float(fields[2])
    assert result.returncode == 0 and set(values) == {"ibranch", "va", "vb"}, result.stdout + result.stderr

    current = values["ibranch"]
    verdict = window.in_window("tt", 27, code, current, values["va"] - values["vb"], parameters)
    print(f"false state: {current:.3g} A, {verdict.ratio:.3g} of the sizing value")
    assert abs(values["va"] - values["vb"]) < 1e-6 and values["va"] < 0.3
    assert not verdict.passed
    assert not window.in_offset_window("tt", 27, code, current, values["va"] - values["vb"], parameters).passed
