"""Trim study of bgr with its own amplifier."""

import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

from cliprim import window

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RESULT = ROOT / "benches" / "study" / "trim_bgr.json"
OLDER_RESULT = ROOT / "benches" / "study" / "trim_bgr_older.json"


def load_study():
    spec = importlib.util.spec_from_file_location("run_trim_bgr", ROOT / "benches" / "study" / "run_trim_bgr.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()


# Error gain against hand figures

def test_stiff_diodes_give_the_resistor_formula():
    # Sized units at code 15: 48 (1/10 + 1/91 + 1/11)
    hand = 48 * (1 / 10 + 1 / 91 + 1 / 11)
    resistors = study.hand_error_gain()
    stiff = study.diode_error_gain(10, 91, 48, 11, 1e3, 1e3, 0.0259)
    print(f"R3 (1/R1 + 1/R2 + 1/R4) {hand:.4f}, from the file {resistors:.4f}, stiff diodes {stiff:.4f}")
    assert resistors == pytest.approx(hand, rel=1e-9)
    assert stiff == pytest.approx(hand, rel=1e-4)


def test_diode_gain_against_worked_figure():
    # Worked at tt, 27 C: R1 78.76 k, R2 716.7 k, R3 378.1 k, R4 86.64 k, Q1 0.691 uA, Q3 1.160 uA
    gain = study.diode_error_gain(78.762e3, 716.73e3, 378.06e3, 86.638e3, 0.6909e-6, 1.160e-6, 0.025865)
    print(f"diode error gain {gain:.3f}, worked figure 13.11")
    assert gain == pytest.approx(13.11, rel=0.005)

    # Same figure from the sizing file and the VREF of the closed core
    core = study.core_error_gain(0.5563, 27)
    print(f"from the sizing file {core:.3f}")
    assert core == pytest.approx(13.11, rel=0.01)


def test_error_gain_grows_as_r2_shrinks():
    parameters = window.load()
    low, high = study.hand_error_gain(parameters, 0), study.hand_error_gain(parameters, 31)
    print(f"code 0 {low:.4f}, code 31 {high:.4f}")
    assert low == pytest.approx(48 * (1 / 10 + 1 / 106 + 1 / 11))
    assert high == pytest.approx(48 * (1 / 10 + 1 / 75 + 1 / 11))
    assert high > low


@pytest.mark.parametrize("values", [
    (0, 91, 48, 11, 1e-6, 1e-6, 0.0259),
    (10, 91, 48, -11, 1e-6, 1e-6, 0.0259),
    (10, 91, 48, 11, math.nan, 1e-6, 0.0259),
    (10, 91, 48, 11, 1e-6, 1e-6, math.inf),
])
def test_bad_error_gain_input_fails(values):
    with pytest.raises(study.StudyError) as error:
        study.diode_error_gain(*values)
    print(error.value)


# Slope of VREF over the input error

def test_slope_in_both_orders():
    rising = [(0.0, 0.556), (5e-5, 0.55665), (1e-4, 0.5573)]
    falling = list(reversed(rising))
    print(f"slopes {study.slope(rising):.4f} and {study.slope(falling):.4f}")
    assert study.slope(rising) == pytest.approx(13.0)
    assert study.slope(falling) == pytest.approx(13.0)
    assert study.slope([(0.0, 0.5573), (1e-4, 0.556)]) == pytest.approx(-13.0)


@pytest.mark.parametrize("points", [[(0.0, 0.556)], [(1e-4, 0.556), (1e-4, 0.557)], [(0.0, 0.556), (1e-4, math.nan)]])
def test_bad_slope_fails(points):
    with pytest.raises(study.StudyError) as error:
        study.slope(points)
    print(error.value)


# Figures of the ideal study

def test_recorded_ideal_figures_read():
    figures = study.ideal_figures()
    print(f"ideal tt: {figures['tt']}")
    assert set(figures) == set(study.STUDY_CORNERS)
    assert figures["tt"]["supplies"]["1.62"]["vref_27_mv"] == pytest.approx(556.209)


def test_corner_missing_from_ideal_figures_fails():
    assert set(study.ideal_figures(CASES / "trim_ideal_tt_only.json", ["tt"])) == {"tt"}
    with pytest.raises(study.StudyError, match="garbled"):
        study.ideal_figures(CASES / "trim_ideal_tt_only.json", ["tt", "fs_hot"])


@pytest.mark.parametrize("case", ["trim_ideal_garbled", "trim_ideal_text_drift", "trim_ideal_bool_code",
                                  "trim_ideal_nan_drift", "missing"])
def test_bad_ideal_figures_fail(case):
    with pytest.raises(study.StudyError) as error:
        study.ideal_figures(CASES / f"{case}.json", ["tt"])
    print(f"{case}: {error.value}")


def test_missing_ideal_result_stops_the_study(monkeypatch, capsys):
    monkeypatch.setattr(study, "IDEAL_RESULT", CASES / "missing.json")
    code = study.main(["tt", "--no-record"])
    output = capsys.readouterr().out
    print(output)
    assert code == 2 and "STUDY ERROR" in output


def test_comparison_differences_in_both_orders():
    corners = {"tt": {"code": 16, "supplies": {"1.62": {"drift_ppm": 3.0, "vref_27_mv": 556.4},
                                               "1.98": {"drift_ppm": 5.0, "vref_27_mv": 556.0}}}}
    reference = {"tt": {"code": 15, "supplies": {"1.62": {"drift_ppm": 5.0, "vref_27_mv": 556.0},
                                                 "1.98": {"drift_ppm": 3.0, "vref_27_mv": 556.4}}}}
    rows = {row["vdd"]: row for row in study.comparison_rows(corners, reference)}
    print(rows)
    assert rows["1.62"]["drift_difference_ppm"] == pytest.approx(-2.0)
    assert rows["1.98"]["drift_difference_ppm"] == pytest.approx(2.0)
    assert rows["1.62"]["vref_difference_mv"] == pytest.approx(0.4)
    assert rows["1.98"]["vref_difference_mv"] == pytest.approx(-0.4)
    assert (rows["1.62"]["code"], rows["1.62"]["ideal_code"]) == (16, 15)


# VREF of bgr against the ideal core

def synthetic_points(shift_sign: float) -> tuple[dict, dict]:
    """Ideal and closed points at code 15 whose VREF differs by shift_sign times the hand gain times 10 uV."""
    current = window.expected_current("tt", 27, 15)
    reference, closed = {}, {}
    for vdd in study.SUPPLIES:
        for celsius in study.TEMPERATURES + [27]:
            base = {"vref": 0.556, "ibranch": current, "va": 0.67, "vb": 0.67, "vg": 0.75, "vc": 0.556}
            gain = study.core_error_gain(0.556, celsius)
            # The port sits 18 uV below VC, as gmin through R_F puts it, which the model must not see
            moved = dict(base, vb=0.67001, vc=0.556 + shift_sign * gain * 10e-6,
                         vref=0.556 + shift_sign * gain * 10e-6 - 18e-6)
            reference.setdefault(vdd, {}).setdefault(15, {})[celsius] = base
            closed.setdefault(vdd, {}).setdefault(15, {})[celsius] = moved
    return reference, closed


@pytest.mark.parametrize("sign, residual", [(1.0, 0.0), (-1.0, 2.0), (0.5, 0.5)])
def test_error_model_residual(monkeypatch, sign, residual):
    reference, closed = synthetic_points(sign)
    monkeypatch.setattr(study, "ideal_sweep", lambda corner, code: (reference, "no run"))
    model = study.error_model("tt", closed)
    worst = model["supplies"]["1.62"]["worst_residual_uv"]
    hot = model["supplies"]["1.62"]["points"]["125"]
    print(f"sign {sign}: worst residual {worst} uV, 125 C {hot}")
    assert hot["input_shift_uv"] == pytest.approx(10.0)
    assert worst == pytest.approx(residual * 10 * max(study.core_error_gain(0.556, t)
                                                       for t in study.TEMPERATURES + [27]), abs=0.02)


# Decks

def test_each_supply_starts_at_its_own_gate():
    main = study.sweep_deck("tt")
    print("\n".join(main))
    assert [line for line in main if line.startswith("source")] == ["source bgr_v1.62.cir", "source bgr_v1.98.cir"]
    gates = {}
    for vdd in study.SUPPLIES:
        lines = study.supply_deck("tt", vdd)
        nodeset = next(line for line in lines if line.startswith(".nodeset"))
        gates[vdd] = float(re.search(r"v\(xbgr\.g\)=([0-9.]+)", nodeset).group(1))
        assert ".temp 25" in lines
        assert sum(line.startswith("wrdata") for line in lines) == 32 * 3
    print(f"gate nodesets {gates}")
    assert gates[1.98] - gates[1.62] == pytest.approx(0.36, abs=1e-4)


def probe_texts(idd_ua: float = 11.5) -> dict[str, str]:
    """One code at one supply, A 10 uV below B, written in the order of PROBES."""
    texts = {}
    for part, temperatures in (("up", range(25, 126, 5)), ("down", range(25, -41, -5)), ("27", range(25, 28))):
        rows = [" temp-sweep v(vref) i(viout) v(xbgr.a) v(xbgr.b) v(xbgr.g) i(vdd) v(xbgr.vc)"]
        rows += [f" {t} 0.556 {window.expected_current('tt', 27, 15):.6e} 0.66999 0.67 0.75 "
                 f"{-(idd_ua + 0.01 * t) * 1e-6:.6e} 0.556018" for t in temperatures]
        texts[f"v1.62_c15_{part}.txt"] = "\n".join(rows) + "\n"
    return texts


def test_probe_columns_map_to_their_names():
    assert study.PROBES.split() == ["v(vref)", "i(viout)", "v(xbgr.a)", "v(xbgr.b)", "v(xbgr.g)", "i(vdd)",
                                    "v(xbgr.vc)"]
    points = study.ideal.corner_points("tt", probe_texts(), codes=[15], supplies=[1.62], vectors=study.BGR_VECTORS)
    row = points[1.62][15][27]
    print(row)
    assert row["va"] - row["vb"] == pytest.approx(-10e-6)
    assert row["vg"] == 0.75 and row["vref"] == 0.556 and row["vc"] == 0.556018
    assert row["ivdd"] == pytest.approx(-11.77e-6)


def test_probes_without_the_supply_column_fail():
    texts = {name: text.replace(" i(vdd)", "") for name, text in probe_texts().items()}
    with pytest.raises(study.StudyError) as error:
        study.ideal.corner_points("tt", texts, codes=[15], supplies=[1.62], vectors=study.BGR_VECTORS)
    print(error.value)


def test_supply_current_is_the_current_drawn(tmp_path):
    # ngspice gives the current into the source's positive node, so the drawn current is -i(vdd)
    points = {vdd: study.ideal.corner_points("tt", {name.replace("1.62", f"{vdd:.2f}"): text
                                                   for name, text in probe_texts(11.5 + vdd).items()},
                                             codes=[15], supplies=[vdd], vectors=study.BGR_VECTORS)[vdd]
              for vdd in study.SUPPLIES}
    result = study.ideal.corner_result("tt", points, "no run", tmp_path)
    low = result["supplies"]["1.62"]
    print(result)
    assert result["code"] == 15 and result["models"] == "combined"
    assert low["idd_27_ua"] == pytest.approx(11.5 + 1.62 + 0.27)
    assert low["idd_min_ua"] == pytest.approx(11.5 + 1.62 - 0.40)
    assert low["idd_max_ua"] == pytest.approx(11.5 + 1.62 + 1.25)
    assert result["worse_drift_ppm"] == max(row["drift_ppm"] for row in result["supplies"].values())


def test_older_decks_read_the_older_models():
    older = "\n".join(study.supply_deck("ss_cold", 1.62, codes=[15], models="older"))
    combined = "\n".join(study.supply_deck("ss_cold", 1.62, codes=[15]))
    assert "libs.tech/ngspice/r+c/res_high__cap_high.spice" in older and "libs.tech/combined" not in older
    assert "libs.tech/combined/rescap/res_high__cap_high.spice" in combined and "libs.tech/ngspice" not in combined
    assert study.run_name("ss_cold", "older") == "trim_older_ss_cold" and study.run_name("ss_cold") == "trim_ss_cold"


def set_figures(first: tuple, second: tuple) -> dict:
    """One corner at two supplies, each tuple drift, VREF at 27 C, VREF min and max, in that order."""
    supplies = {}
    for vdd, (drift_ppm, vref, low, high) in zip(("1.62", "1.98"), (first, second)):
        supplies[vdd] = {"drift_ppm": drift_ppm, "vref_27_mv": vref, "vref_min_mv": low, "vref_max_mv": high,
                         "ibranch_27_ua": 1.5, "idd_27_ua": 11.0}
    return {"run": "trim_tt", "code": 15, "supplies": supplies}


def test_model_set_rows_in_both_orders():
    first, second = (3.0, 556.0, 555.5, 556.4), (5.0, 556.3, 555.2, 556.2)
    for order in ((first, second), (second, first)):
        row = study.model_set_rows({"older": {"tt": set_figures(*order)}})[0]
        print(row)
        assert row["worse_drift_ppm"] == 5.0
        assert (row["vref_min_mv"], row["vref_max_mv"]) == (555.2, 556.4)
        assert row["models"] == "older" and row["run"] == "trim_tt"


# Recorded result

def test_recorded_result_agrees_with_hand_figures():
    result = json.loads(RESULT.read_text())
    comparison = result["comparison"]
    print(json.dumps(comparison, indent=1))
    assert result["generator"] == study.COMMAND

    # VREF is the branch current through R3
    assert comparison["vref_bgr_mv"] == pytest.approx(comparison["vref_hand_mv"], rel=0.005)

    # Error gain and the VREF shift that it predicts
    assert comparison["error_gain_simulated"] == pytest.approx(comparison["error_gain_diodes"], rel=0.01)
    assert comparison["difference_uv"] == pytest.approx(comparison["predicted_simulated_gain_uv"], rel=0.05)
    assert comparison["difference_uv"] > 0 and comparison["a_minus_b_bgr_uv"] < 0

    # Every corner: all points in the window, and VREF less the ideal core within 5% of its greatest shift
    assert set(result["corners"]) == set(study.STUDY_CORNERS)
    for corner, figures in result["corners"].items():
        assert figures["points_in_window"] == 32 * 2 * 35
        for vdd, model in figures["error_model"]["supplies"].items():
            greatest = max(abs(point["vref_shift_uv"]) for point in model["points"].values())
            print(f"{corner} {vdd} V: worst residual {model['worst_residual_uv']} uV, greatest shift {greatest} uV")
            assert model["worst_residual_uv"] < 0.05 * greatest


def test_recorded_result_is_of_the_current_design():
    recorded = json.loads(RESULT.read_text())["design"]
    current = study.design_record()
    print(f"recorded {recorded['sha1']}, current {current['sha1']}")
    print("\n".join(f"  {before}  |  {now}" for before, now in zip(recorded["amp"], current["amp"])))
    assert recorded["amp"] == current["amp"]
    assert recorded["sha1"] == current["sha1"]


def test_recorded_model_sets_come_from_one_design():
    combined, older = json.loads(RESULT.read_text()), json.loads(OLDER_RESULT.read_text())
    print(f"combined {combined['design']['sha1']}, older {older['design']['sha1']}")
    assert (combined["models"], older["models"]) == ("combined", "older")
    assert older["generator"] == study.COMMAND and older["design"] == combined["design"]

    # Every point of the older set inside the window of its own tables
    assert set(older["corners"]) == set(study.STUDY_CORNERS)
    for corner, figures in older["corners"].items():
        print(f"{corner}: code {figures['code']}, worse drift {figures['worse_drift_ppm']} ppm/K")
        assert figures["run"] == f"trim_older_{corner}" and figures["models"] == "older"
        assert figures["points_in_window"] == 32 * 2 * 35
        assert "error_model" not in figures

    # Both sets side by side, each with its supply current
    rows = older["model_sets"]
    assert sorted((row["corner"], row["models"]) for row in rows) == sorted(
        (corner, models) for corner in study.STUDY_CORNERS for models in study.MODEL_SETS)
    for row in rows:
        assert all(value > 0 for value in row["idd_27_ua"].values())
        assert row["worse_drift_ppm"] <= 30.0
