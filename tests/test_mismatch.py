"""Mismatch and resistor figures."""

import math
import os
import subprocess
from pathlib import Path

import pytest

from cliprim import mismatch
from cliprim.mismatch import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

GOOD_OUTPUT = """
Circuit: * Input pair
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
study vos 0.000830064
study vgs 0.395934
Note: Simulation executed from .control section
"""

GLOBAL_TEXT = """
.param
+ sw_mm_vth0_nokit_pfet = 5.000e-03 ;  Pmos VT
+ sw_mm_vth0_nokit_pfet_lvt = 1.000e-02 ;  Pmos LowVt VT
"""

FET_TEXT = """
.subckt nokit_pfet d g s b mult=1
.param l = 1 w = 1
Mnokit_pfet d g s b pmodel l = {l} w = {w}
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {sw_mm_vth0_nokit_pfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
* + mulu0 = sw_u0_nokit_pfet
.ends nokit_pfet
"""


# Read ngspice output

def test_output_values_are_read():
    print("reading two echoed results")
    assert mismatch.read_output(GOOD_OUTPUT, ["vos", "vgs"]) == {"vos": 0.000830064, "vgs": 0.395934}


@pytest.mark.parametrize("text", [None, "", "   \n"])
def test_missing_output_raises(text):
    with pytest.raises(MeasurementError):
        mismatch.read_output(text, ["vos"])


@pytest.mark.parametrize("text, reason", [
    (GOOD_OUTPUT.replace("study vgs 0.395934\n", ""), "a result is missing"),
    (GOOD_OUTPUT.replace("0.395934", "0.39x934"), "a value is not a number"),
    (GOOD_OUTPUT.replace("0.395934", "nan"), "a value is not finite"),
    (GOOD_OUTPUT.replace("study vgs 0.395934", "study vgs 0.39 5934"), "a line has an extra field"),
    (GOOD_OUTPUT.replace("study vgs 0.395934", "study vgs"), "a line has no value"),
    (GOOD_OUTPUT + "study vos 0.1\n", "a result appears twice"),
    (GOOD_OUTPUT + "Error: no such vector vgs\n", "ngspice reported an error"),
    (GOOD_OUTPUT + "doAnalyses: singular matrix\n", "the operating point failed"),
])
def test_garbled_output_raises(text, reason):
    print("garbled output:", reason)
    with pytest.raises(MeasurementError):
        mismatch.read_output(text, ["vos", "vgs"])


# Compute sample statistics

def test_sigma_of_known_samples():
    assert mismatch.sample_sigma([1, 2, 3, 4, 5]) == pytest.approx(math.sqrt(2.5), rel=1e-12)
    assert mismatch.sample_sigma([2, 4, 4, 4, 5, 5, 7, 9]) == pytest.approx(math.sqrt(32 / 7), rel=1e-12)


@pytest.mark.parametrize("samples", [[], [1.0], [1.0, float("nan")]])
def test_sigma_needs_two_finite_samples(samples):
    with pytest.raises(MeasurementError):
        mismatch.sample_sigma(samples)


def test_pooled_sigma_of_two_groups():
    # sigmas 1 and 7 pool to 5
    assert mismatch.pooled_sigma([[-1, 1, 0], [-7, 7, 0]]) == pytest.approx(5.0, rel=1e-12)


def test_distinct_samples_are_counted():
    assert mismatch.distinct_count([1e-3, 1e-3, 2e-3]) == 2


def test_mirror_errors_against_the_reference():
    assert mismatch.mirror_errors([1.5, 1.53, 1.47]) == pytest.approx([0.02, -0.02], rel=1e-9)


@pytest.mark.parametrize("currents", [[1.5], [0.0, 1.5], [-1.5, 1.5], [float("nan"), 1.5]])
def test_mirror_errors_need_a_positive_reference(currents):
    with pytest.raises(MeasurementError):
        mismatch.mirror_errors(currents)


# Judge figures

@pytest.mark.parametrize("value, expected", [(0.8999e-3, True), (0.9e-3, True), (0.9001e-3, False)])
def test_limit_just_inside_and_just_past(value, expected):
    print(f"sigma {value * 1e3:.4f} mV against 0.9 mV")
    assert mismatch.within(value, 0.9e-3) is expected


def test_limit_needs_finite_figures():
    with pytest.raises(MeasurementError):
        mismatch.within(float("nan"), 0.9e-3)


@pytest.mark.parametrize("figures, expected", [
    ({"M2": 0.010, "M3": 0.012}, ("M3", 0.012)),
    ({"M2": 0.012, "M3": 0.010}, ("M2", 0.012)),
])
def test_worst_in_both_orders(figures, expected):
    assert mismatch.worst(figures) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(MeasurementError):
        mismatch.worst({})


# Read the kit's matching constants

def test_matching_constant_is_read():
    assert mismatch.kit_matching_constant(GLOBAL_TEXT, "nokit_pfet") == 5e-3
    assert mismatch.kit_matching_constant(GLOBAL_TEXT, "nokit_pfet_lvt") == 1e-2


def test_missing_matching_constant_raises():
    with pytest.raises(MeasurementError):
        mismatch.kit_matching_constant(GLOBAL_TEXT, "nokit_nfet")


def test_commented_mismatch_terms_are_left_out():
    assert mismatch.kit_mismatch_terms(FET_TEXT, "nokit_pfet") == ["delvto"]


def test_missing_subcircuit_raises():
    with pytest.raises(MeasurementError):
        mismatch.kit_mismatch_terms(FET_TEXT, "nokit_nfet")


# Work out Pelgrom figures

def test_pair_offset_of_a_known_case():
    # A sqrt(2 / (N W L)) with N W L = 2 leaves A
    assert mismatch.pair_offset_sigma(1e-2, 2.0, 1.0, 1) == pytest.approx(1e-2, rel=1e-12)
    assert mismatch.pair_offset_sigma(1.089e-2, 20.0, 4.0, 4) == pytest.approx(0.8609e-3, rel=1e-3)


def test_pair_offset_adds_the_beta_term_in_quadrature():
    # 3 mV of VT and 4% of beta at gm/Id = 10/V give 5 mV
    sigma = mismatch.pair_offset_sigma(3e-3, 2.0, 1.0, 1, beta_sigma=0.04, gm_over_id=10.0)
    assert sigma == pytest.approx(5e-3, rel=1e-12)


def test_mirror_current_of_a_known_case():
    # 10/V times 5 mV of VT is 5%, and 12% of beta makes 13%
    assert mismatch.mirror_current_sigma(5e-3, 2.0, 1.0, 1, 10.0) == pytest.approx(0.05, rel=1e-12)
    assert mismatch.mirror_current_sigma(5e-3, 2.0, 1.0, 1, 10.0, beta_sigma=0.12) == pytest.approx(0.13, rel=1e-12)


@pytest.mark.parametrize("arguments", [(1e-2, 0.0, 1.0, 1), (1e-2, 1.0, 1.0, 0)])
def test_pair_offset_needs_a_real_device(arguments):
    with pytest.raises(MeasurementError):
        mismatch.pair_offset_sigma(*arguments)



# Share the amplifier's offset budget

def test_remaining_share_of_a_known_case():
    # 5 and 3 leave 4; 1.3 mV beside 0.917 mV leaves 0.9215 mV
    assert mismatch.remaining_share(5.0, 3.0) == pytest.approx(4.0, rel=1e-12)
    assert mismatch.remaining_share(1.3e-3, 0.917e-3) == pytest.approx(0.9215e-3, rel=1e-3)


def test_remaining_share_at_and_just_inside_the_budget():
    assert mismatch.remaining_share(1.3e-3, 1.3e-3) == 0.0
    assert mismatch.remaining_share(1.3e-3, 1.299e-3) == pytest.approx(math.sqrt(1.3 ** 2 - 1.299 ** 2) * 1e-3)


@pytest.mark.parametrize("budget, used", [(1.3e-3, 1.301e-3), (0.0, 0.0), (1.3e-3, -1e-4), (float("nan"), 1e-3),
                                          (1.3e-3, float("inf"))])
def test_remaining_share_past_the_budget_or_garbled_raises(budget, used):
    with pytest.raises(MeasurementError):
        mismatch.remaining_share(budget, used)


def test_input_referred_offset_of_a_known_case():
    # 1.8% of load current at a pair gm/Id of 18/V is 1 mV
    assert mismatch.input_referred_offset(0.018, 18.0) == pytest.approx(1e-3, rel=1e-12)


def test_load_pair_hand_figure_of_a_known_case():
    # nfet A of 3.356 mV um over 4 units of 10 by 4 um: 3.356 sqrt(2 / 160) = 0.3752 mV of VT,
    # times 24/V is 0.900% of current, over a pair gm/Id of 18/V is 0.500 mV at the input
    current = mismatch.mirror_current_sigma(3.356e-3, 10.0, 4.0, 4, 24.0)
    assert current == pytest.approx(0.009005, rel=1e-3)
    assert mismatch.input_referred_offset(current, 18.0) == pytest.approx(0.5003e-3, rel=1e-3)


@pytest.mark.parametrize("sigma, gm_over_id", [(0.01, 0.0), (0.01, -18.0), (-0.01, 18.0), (float("nan"), 18.0),
                                               (0.01, float("inf"))])
def test_input_referred_offset_of_garbled_figures_raises(sigma, gm_over_id):
    with pytest.raises(MeasurementError):
        mismatch.input_referred_offset(sigma, gm_over_id)


# Work out resistor figures

BODY = 2000 * (5.3 - 0.0592) / (1.41 - 0.056)
HEAD = 188.2 / (1.41 - 0.056 + 1.41)


def test_resistance_at_tnom():
    assert mismatch.xhigh_po_resistance(5.3, 1.41, 25.0) == pytest.approx(BODY + 2 * HEAD, rel=1e-12)
    assert BODY + 2 * HEAD == pytest.approx(7877.4, abs=0.1)


def test_resistance_with_and_without_body_tc():
    # 100 K above tnom: body 1 - 0.247 + 0.027, heads 1 - 0.043 - 0.13
    with_tc = mismatch.xhigh_po_resistance(5.3, 1.41, 125.0)
    without = mismatch.xhigh_po_resistance(5.3, 1.41, 125.0, body_tc=False)
    assert with_tc == pytest.approx(BODY * 0.780 + 2 * HEAD * 0.827, rel=1e-12)
    assert without == pytest.approx(BODY + 2 * HEAD * 0.827, rel=1e-12)


def test_resistance_outside_the_model_raises():
    with pytest.raises(MeasurementError):
        mismatch.xhigh_po_resistance(5.3, 0.35, 25.0)


def test_box_tc_of_a_known_case():
    assert mismatch.box_tc_ppm(1.1, 0.9, 1.0) == pytest.approx(-0.2 / 165 * 1e6, rel=1e-12)
    assert mismatch.box_tc_ppm(0.9, 1.1, 1.0) == pytest.approx(0.2 / 165 * 1e6, rel=1e-12)


def test_corner_spread_of_a_known_case():
    assert mismatch.corner_spread(1.15, 0.85, 1.0) == pytest.approx(0.30, rel=1e-12)


def test_corner_spread_with_swapped_corners_raises():
    with pytest.raises(MeasurementError):
        mismatch.corner_spread(0.85, 1.15, 1.0)


# Simulate one resistor unit

def test_kit_resistor_matches_the_hand_figure(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's resistor cannot be simulated"
    library = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = tmp_path / "res.sp"
    deck.write_text("\n".join([
        "* res_xhigh_po_1p41 at 27 C",
        ".param lres=5.3 itest=1e-6",
        f".lib {library} tt",
        ".temp 27",
        f".include {ROOT / 'benches' / 'study' / 'res_tc.cir'}",
        ".control", "set num_threads=1", "op", "let r = v(a) / 1e-6", "echo study r $&r", ".endc", ".end", ""]))
    print("running ngspice on one res_xhigh_po_1p41 unit")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr
    simulated = mismatch.read_output(result.stdout + result.stderr, ["r"])["r"]
    hand = mismatch.xhigh_po_resistance(5.3, 1.41, 27.0, body_tc=False)
    print(f"simulated {simulated:.1f} ohm, hand {hand:.1f} ohm")
    assert simulated == pytest.approx(hand, rel=1e-3)
