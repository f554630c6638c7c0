"""Resistor unit with both model sets."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from cliprim import sizing, window
from cliprim.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COLD, HOT = -40, 125


def flat(text: str) -> str:
    return re.sub(r"\s+", " ", text)


def subcircuit(path: Path, name: str) -> str:
    """The subcircuit's lines without comments, on one line."""
    text = "\n".join(line for line in path.read_text().splitlines() if not line.lstrip().startswith("*"))
    start = text.index(f".subckt  {name} ")
    return flat(text[start:text.index(f".ends {name}", start)])


@pytest.fixture(scope="module")
def units(tmp_path_factory):
    work = tmp_path_factory.mktemp("units")
    ohms = {}
    for models in sizing.MODEL_SETS:
        print(f"ngspice: one unit at 1 uA from -40 to 125 C, {models} models", flush=True)
        ohms[models] = sizing.unit_resistance(models, work=work)
    return ohms


# Coefficients of the hand figures as the kit's files state them

def test_combined_models_state_the_coefficients():
    folder = sizing.library_path(models="combined").parent
    body = subcircuit(folder / "continuous" / "models_resistors.spice", "sky130_fd_pr__res_xhigh_po")
    print(body[:400])

    # Body an expression of its own voltage with a .model TC, which ngspice drops
    assert "rbody t1 t2 resbody r = {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))" in body
    assert ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25" in body
    assert sizing.COMBINED_BODY_TC1 == (-1.47e-3, -5e-7) and sizing.COMBINED_BODY_TC2 == 2.7e-6

    # Heads plain resistors with a .model TC, which ngspice applies
    assert "rend1 r0 t1 reshead r = {rhead}" in body and "rend2 t2 r1 reshead r = {rhead}" in body
    assert ".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25" in body
    assert (sizing.COMBINED_HEAD_TC1, sizing.COMBINED_HEAD_TC2, sizing.COMBINED_TNOM) == (-4.3e-4, -1.3e-5, 25.0)
    assert f"leff = {{l-{sizing.COMBINED_LENGTH_LOSS}}}" in body
    assert f"weff = {{w-{sizing.COMBINED_WIDTH_LOSS}+2*sw_polycd}}" in body
    assert (f"rhead0 = {{{sizing.COMBINED_HEAD_OHM_UM}/(weff-0.0672*max(0.69-w,0)+{sizing.COMBINED_HEAD_WIDTH})}}"
            in body)

    # Sheet and head factors of the res corners
    for res, sign in (("high", ""), ("low", "-"), ("nom", "")):
        text = flat((folder / "continuous" / f"parameters_res_{res}.spice").read_text())
        step = "0.0" if res == "nom" else f"{sign}300.0"
        head = "0.0" if res == "nom" else f"{sign}0.125"
        assert f"sw_sky130_fd_pr__res_xhigh_po_rs = {{2000.0+corner_factor*{step}}}" in text
        assert f"sw_poly_head_res = {{1.0+corner_factor*{head}}}" in text
    assert sizing.COMBINED_SHEET_OHM == {"typical": 2000.0, "high": 2300.0, "low": 1700.0}


def test_older_models_state_the_coefficients():
    folder = sizing.library_path(models="older").parent
    base = folder.parents[1] / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__res_xhigh_po__base.model.spice"
    body = subcircuit(base, "sky130_fd_pr__res_xhigh_po__base")
    print(body[:400])

    # Body an expression of its own voltage with tc1 and tc2 on its instance line, heads without TC
    assert re.search(r"rbody ra r2 r = \{rbody\*\(1\+abs\(v\(r1,r2\)\).*?\} \+ tc1 = -1.47e-3 \+ tc2 = 2.7e-6 ", body)
    assert (sizing.OLDER_BODY_TC1, sizing.OLDER_BODY_TC2) == (-1.47e-3, 2.7e-6)
    head = body[body.index("rend r1 ra"):body.index(" c1 ")]
    assert "tc1" not in head and "tc2" not in head
    end, contact = sizing.OLDER_END_SPREAD, sizing.OLDER_CONTACT
    for term in (f"rsheet = {sizing.OLDER_SHEET_OHM}", f"r0_var = {{{end[0]}/w+{end[1]}}}",
                 f"r1_var = {{{sizing.OLDER_LENGTH_SPREAD}/w}}",
                 f"rcon = {{{contact[0]}/(w*w)+{contact[1]}/w+{contact[2]}}}",
                 "rend_var = {sky130_fd_pr__res_high_po__var_mult*sqrt(2)*r0_var}",
                 "rtot_var = {sky130_fd_pr__res_high_po__var_mult*sqrt(2*pow(r0_var,2)+pow((r1_var*l),2))}",
                 "rbody_var = {rtot_var-rend_var}",
                 "rbody = {(l*rsheet+rbody_var)*(1+res_match)/w}", "rend = {(rcon+rend_var)*"):
        assert term in body, term

    # Variation of the res corners; the instance sets no tnom, so the circuit's 27 C holds
    for res, value in (("typical", "0.0"), ("high", "5.0"), ("low", "-5.0")):
        text = flat((folder / "r+c" / f"res_{res}__cap_{res}__lin.spice").read_text())
        assert f"sky130_fd_pr__res_high_po__var_mult = {value} " in text
        assert sizing.OLDER_VARIATION[res] == float(value)
    assert "tnom" not in body.lower() and sizing.OLDER_TNOM == 27.0


# Hand figures

def test_hand_units_at_27_c():
    print(f"combined {sizing.hand_unit_ohm('combined', 27):.1f} ohm, older {sizing.hand_unit_ohm('older', 27):.1f} ohm")
    assert sizing.hand_unit_ohm("combined", 27) == pytest.approx(7877.3, abs=0.1)
    assert sizing.hand_unit_ohm("older", 27) == pytest.approx(7750.1, abs=0.1)


def test_hand_ratios():
    older = sizing.hand_unit_ohm("older", COLD) / sizing.hand_unit_ohm("older", HOT)
    combined = sizing.hand_unit_ohm("combined", COLD) / sizing.hand_unit_ohm("combined", HOT)
    print(f"R(-40 C)/R(125 C) from the coefficients: older {older:.5f}, combined {combined:.5f}")
    assert older == pytest.approx(1.2506, abs=1e-4)
    assert combined == pytest.approx(1.00253, abs=1e-5)


def test_hand_figure_with_the_body_tc_of_the_combined_models():
    # Both TCs from 25 C: body 7741.2 (1 + 2.47e-3 65 + 2.7e-6 65^2), heads at their own TC
    cold = sizing.combined_unit_ohm(COLD, body_tc=True)
    body = 7741.21 * (1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2)
    heads = 2 * 68.09 * (1 + 4.3e-4 * 65 - 1.3e-5 * 65 ** 2)
    print(f"combined unit at -40 C with the body TC: {cold:.1f} ohm, worked {body + heads:.1f} ohm")
    assert cold == pytest.approx(body + heads, abs=0.5)


@pytest.mark.parametrize("models, res", [("nokit", "typical"), ("older", "nokit"), ("combined", "nokit")])
def test_unknown_set_or_corner_fails(models, res):
    with pytest.raises(SizingError) as error:
        sizing.hand_unit_ohm(models, 27, res)
    print(error.value)


# The comparison and its limit

@pytest.mark.parametrize("share, inside", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False)])
def test_ratio_limit(share, inside):
    hand = 1.2506
    print(f"simulated {hand * share:.5f} against {hand}: {'inside' if inside else 'outside'} 2%")
    assert sizing.ratio_within(hand * share, hand) is inside


@pytest.mark.parametrize("simulated, hand", [(math.nan, 1.25), (1.25, 0.0), (-1.25, 1.25), (True, 1.25),
                                             (1.25, math.inf), ("1.25", 1.25)])
def test_bad_ratio_input_fails(simulated, hand):
    with pytest.raises(SizingError) as error:
        sizing.ratio_within(simulated, hand)
    print(error.value)


# Simulated unit against the hand figures

@pytest.mark.parametrize("models, expected", [("older", 1.25), ("combined", 1.003)])
def test_simulated_ratio_against_hand(units, models, expected):
    ohms = units[models]
    simulated = ohms[COLD] / ohms[HOT]
    hand = sizing.hand_unit_ohm(models, COLD) / sizing.hand_unit_ohm(models, HOT)
    print(f"{models}: R(-40 C) {ohms[COLD]:.1f}, R(27 C) {ohms[27]:.1f}, R(125 C) {ohms[HOT]:.1f} ohm, "
          f"ratio {simulated:.5f}, hand {hand:.5f}")
    assert sizing.ratio_within(simulated, hand)
    assert hand == pytest.approx(expected, abs=0.005)


def test_simulated_units_against_the_finding(units):
    # Table of the finding, ohm at -40, 27 and 125 C
    finding = {"combined": (7874, 7877, 7854), "older": (8582, 7750, 6862)}
    for models, figures in finding.items():
        simulated = tuple(units[models][t] for t in (COLD, 27, HOT))
        print(f"{models}: {', '.join(f'{value:.1f}' for value in simulated)} ohm")
        assert simulated == pytest.approx(figures, abs=0.6)


def test_older_res_corners_move_the_unit_by_5_percent(tmp_path):
    print("ngspice: one unit at res high and at res low, older models", flush=True)
    high = sizing.unit_resistance("older", "high", work=tmp_path)[27]
    low = sizing.unit_resistance("older", "low", work=tmp_path)[27]
    typical = sizing.hand_unit_ohm("older", 27)
    spread = (high - low) / typical
    hand = (sizing.hand_unit_ohm("older", 27, "high") - sizing.hand_unit_ohm("older", 27, "low")) / typical
    print(f"older models at 27 C: high {high:.1f}, low {low:.1f} ohm, spread {spread:.2%}, hand {hand:.2%}")
    assert spread == pytest.approx(0.052, abs=0.001)
    assert spread == pytest.approx(hand, rel=0.01)


def test_missing_model_library_fails(tmp_path):
    print("a model library that does not exist must fail before any run")
    for models in sizing.MODEL_SETS:
        with pytest.raises(SizingError, match="does not exist"):
            sizing.unit_resistance(models, library=CASES / "nokit" / "sky130.lib.spice", work=tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT"):
        sizing.library_path(models="older")


def test_older_library_without_a_corner_file_fails(tmp_path):
    (tmp_path / "sky130.lib.spice").write_text("* nokit\n")
    with pytest.raises(SizingError, match="has no"):
        sizing.corner_header(tmp_path / "sky130.lib.spice", sizing.CORNERS["ss_cold"], "older")


def test_garbled_model_library_fails(tmp_path):
    print("ngspice: a garbled model library must fail", flush=True)
    library = tmp_path / "nokit" / "sky130.lib.spice"
    library.parent.mkdir()
    library.write_text((CASES / "nokit.lib.spice").read_text())
    with pytest.raises(SizingError):
        sizing.unit_resistance("combined", library=library, work=tmp_path / "work")


# Window of each model set, from the committed parameter file

@pytest.fixture(scope="module")
def parameters():
    return tomllib.loads(sizing.PARAMETER_FILE.read_text())


@pytest.mark.parametrize("corner, celsius", [("ss_cold", 125), ("ff_hot", -40)])
def test_each_set_inside_its_own_window_only(parameters, corner, celsius):
    code = parameters["trim"]["nominal_code"]
    expected = {models: window.expected_current(corner, celsius, code, parameters, models)
                for models in window.MODEL_SETS}
    apart = expected["older"] / expected["combined"]
    print(f"{corner}, {celsius} C, code {code}: combined {expected['combined'] * 1e6:.4f} uA, "
          f"older {expected['older'] * 1e6:.4f} uA, ratio {apart:.4f}")
    assert abs(apart - 1) > window.WINDOW
    for models, current in expected.items():
        other = "older" if models == "combined" else "combined"
        own = window.in_window(corner, celsius, code, current, 0.0, parameters, models)
        crossed = window.in_window(corner, celsius, code, current, 0.0, parameters, other)
        print(f"  {models} point: own window {own.ratio:.4f}, {other} window {crossed.ratio:.4f}")
        assert own.passed and not crossed.passed


def test_older_tables_keep_the_combined_layout(parameters):
    for corner in sizing.CORNERS:
        combined, older = parameters["expected_ua"][corner], parameters["expected_ua_older"][corner]
        assert older["temperatures"] == combined["temperatures"] == sizing.TEMPERATURES
        assert sorted(older) == sorted(combined)


# Unit report of the sizing command

def test_unit_report_fails_past_the_limit(monkeypatch, capsys):
    def shifted(models, res="typical", library=None, work=None):
        ohms = {t: sizing.hand_unit_ohm(models, t, res) for t in (-40, 27, 125)}
        if models == "older" and res == "low":
            ohms[-40] *= 1.021
        return ohms

    monkeypatch.setattr(sizing, "unit_resistance", shifted)
    code = sizing.main(["--units"])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert output.count("within 2%") == 5 and output.count("outside 2%") == 1


def test_unit_report_without_a_library_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "WORK", tmp_path)
    code = sizing.main(["--units", "--older-library", str(CASES / "nokit" / "sky130.lib.spice")])
    output = capsys.readouterr().out
    print(output)
    assert code == 2 and "SIZING ERROR" in output
    assert not list(tmp_path.iterdir())
