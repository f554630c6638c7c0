"""Reference core sizing."""

import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from cliprim import sizing
from cliprim.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def kit_library() -> Path:
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert path.is_file(), "the PDK's model library is needed"
    return path


@pytest.fixture(scope="module")
def parameters():
    return tomllib.loads(sizing.PARAMETER_FILE.read_text())


@pytest.fixture(scope="module")
def committed_units(parameters):
    units = parameters["units"]
    return sizing.Units(r1=units["r1"], r2_fixed=units["r2_fixed"], r3=units["r3"], r4=units["r4"])


@pytest.fixture(scope="module")
def fit(committed_units, tmp_path_factory):
    sizing.WORK = tmp_path_factory.mktemp("sizing")
    print("ngspice: Q1, Q2 and Q3 at the core's currents over -40 to 125 C", flush=True)
    return sizing.run_fit(kit_library(), committed_units)


def kit_pnp_parameter(name: str) -> float:
    text = (kit_library().parent / "continuous" / "models_bjt.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40")
    block = text[start:text.index(".ends", start)]
    found = re.findall(rf"\b{name}\s*=\s*'?([-+0-9.eE]+)", block)
    assert found, f"{name} not found in the kit's W3p40L3p40 model"
    return float(found[0])


# Fit against a hand calculation and a second run

def test_slope_against_hand_figure(fit):
    # Gummel-Poon: dVBE/dT = (VBE - EG)/T - (XTI - x) k/q, with the kit's own EG and XTI
    q1 = fit["q1"]
    eg, xti = kit_pnp_parameter("eg"), kit_pnp_parameter("xti")
    hand = (q1.vbe0 - eg) / 300.0 - (xti - q1.x) * 8.617333262e-5
    print(f"dVBE/dT at 300 K: fit {q1.slope() * 1e3:.4f} mV/K, hand {hand * 1e3:.4f} mV/K (EG {eg}, XTI {xti})")
    assert hand == pytest.approx(-1.9e-3, rel=0.05)
    assert q1.slope() == pytest.approx(hand, rel=0.02)


def test_fit_against_second_run(fit, tmp_path):
    # Q1 alone at a fixed current equal to the fit's at 80 C, in an op of its own
    celsius = 80
    current = sizing.interpolate(fit["celsius"], fit["i1"], celsius)
    lines = ["* Q1 at one current", f".lib {kit_library()} tt", f".temp {celsius}",
             f"Iq 0 e {current:.9e}", f"Xq 0 0 e {sizing.PNP}", ".control", "op",
             "wrdata vbe.txt v(e)", ".endc", ".end"]
    sizing.WORK = tmp_path
    print(f"ngspice: Q1 at {current * 1e6:.4f} uA and {celsius} C", flush=True)
    text = sizing.run_deck("vbe80", lines, ["vbe.txt"])["vbe.txt"]
    simulated = float(text.split()[-1])
    fitted = fit["q1"].vbe(celsius + 273.15)
    print(f"VBE at {celsius} C: run {simulated:.6f} V, fit {fitted:.6f} V")
    assert fitted == pytest.approx(simulated, abs=50e-6)


def test_fit_values(fit):
    q1, q3 = fit["q1"], fit["q3"]
    print(f"Q1 VG0 {q1.vg0:.4f} V eta {q1.eta:.3f}; Q3 VG0 {q3.vg0:.4f} V eta {q3.eta:.3f}; share {fit['share']:.4f}")
    assert 1.0 < q1.vg0 < 1.25 and 3.0 < q1.eta < 7.0
    assert q1.x == pytest.approx(1.0, abs=0.02)
    assert fit["share"] == pytest.approx(1.0, abs=0.04)
    assert q1.rms < 20e-6


# Equations (4) and (11) on synthetic fits

def synthetic(vg0: float, vbe0: float, eta: float, x: float) -> sizing.VbeFit:
    return sizing.VbeFit(vg0=vg0, vbe0=vbe0, c=eta - x, x=x, rms=0.0)


def test_equation_11_on_ideal_currents():
    # Q1 PTAT (x = 1), Q3 constant (x = 0): R4 = R2 / (eta - 1) and R2 = VG0 / I
    q1 = synthetic(1.15, 0.66, 5.0, 1.0)
    q3 = synthetic(1.15, 0.68, 5.0, 0.0)
    solution = sizing.solve_resistors(q1, q3, share=1.0, current=1.5e-6, vref=0.55)
    assert solution.r4 == pytest.approx(solution.r2 / 4.0)
    assert solution.r2 == pytest.approx(1.15 / 1.5e-6)
    assert solution.r3 == pytest.approx(0.55 / 1.5e-6)

    # T term: (k/q) ln 8 R2/R1 = (VG0 - VBE1)/T0 - (R2/R4)(VBE1 - VBE3)/T0
    ptat = 8.617333262e-5 * math.log(8)
    hand = ((1.15 - 0.66) / 300 - 4.0 * (0.66 - 0.68) / 300) / ptat
    assert solution.r2 / solution.r1 == pytest.approx(hand)


def test_equation_11_needs_more_curvature_at_q3():
    q1 = synthetic(1.15, 0.66, 5.0, 1.0)
    with pytest.raises(SizingError):
        sizing.solve_resistors(q1, synthetic(1.15, 0.68, 5.0, 1.0), share=1.0)


def test_fit_recovers_its_own_curve():
    truth = synthetic(1.12, 0.67, 5.5, 1.0)
    celsius = list(range(-40, 126, 5))
    vbe = [truth.vbe(t + 273.15) for t in celsius]
    current = [1e-6 * (t + 273.15) / 300 for t in celsius]
    fitted = sizing.fit_vbe(celsius, vbe, current)
    assert fitted.vg0 == pytest.approx(1.12, abs=1e-9)
    assert fitted.eta == pytest.approx(5.5, abs=1e-6)
    assert fitted.slope() == pytest.approx(truth.slope())


# Trim code and generated file

@pytest.mark.parametrize("code, units", [(0, 31), (31, 0), (15, 16), (16, 15), (1, 30)])
def test_open_units(code, units):
    assert sizing.open_units(code) == units


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_range_fails(code):
    with pytest.raises(SizingError):
        sizing.open_units(code)


def test_generated_file(parameters):
    first = sizing.PARAMETER_FILE.read_text().splitlines()[0]
    assert "cliprim.sizing" in first
    code = parameters["trim"]["nominal_code"]
    assert 12 <= code <= 18
    units = parameters["units"]
    assert units["r2_nominal"] == units["r2_fixed"] + sizing.open_units(code)
    for name in sizing.CORNERS:
        for tables in ("expected_ua", "expected_ua_older"):
            table = parameters[tables][name]
            assert table["temperatures"] == sizing.TEMPERATURES
            assert all(len(table[f"code_{c}"]) == len(sizing.TEMPERATURES) for c in sizing.CODES)
    spice = sizing.SPICE_PARAMETER_FILE.read_text()
    assert "cliprim.sizing" in spice.splitlines()[0]
    assert f"r1_units={units['r1']} " in spice and f"trim_nominal={code} " in spice


def test_model_tc_hand_figure():
    # Body 7741 ohm with its model TC, heads 68 ohm alike in both: R(-40)/R(27) about 1.17
    ratio = sizing.model_tc_scale(-40) / sizing.model_tc_scale(27)
    assert ratio == pytest.approx(1.174, abs=0.003)
    assert sizing.model_tc_scale(125) / sizing.model_tc_scale(27) == pytest.approx(0.785, abs=0.003)


# Missing and garbled model paths and output

def test_missing_model_path_fails(tmp_path):
    print("a model library that does not exist must fail")
    assert sizing.main(["--library", str(CASES / "nokit" / "sky130.lib.spice"), "--out", str(tmp_path)]) == 2
    assert not list(tmp_path.iterdir())


def test_garbled_model_path_fails(tmp_path):
    print("ngspice: a garbled model library must fail", flush=True)
    sizing.WORK = tmp_path / "work"
    assert sizing.main(["--library", str(CASES / "nokit.lib.spice"), "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


def test_missing_older_model_path_fails(tmp_path):
    print("an older model library that does not exist must fail before any run")
    arguments = ["--older-library", str(CASES / "nokit" / "sky130.lib.spice"), "--out", str(tmp_path)]
    assert sizing.main(arguments) == 2
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("models", ["nokit", "", "Combined"])
def test_unknown_model_set_fails(models):
    with pytest.raises(SizingError, match="model set"):
        sizing.library_path(kit_library(), models)


def test_older_corner_header():
    library = sizing.library_path(models="older")
    lines = sizing.corner_header(library, sizing.CORNERS["ss_cold"], "older")
    print("\n".join(lines))
    folder = library.parent
    assert lines == [".param mc_mm_switch=0", ".param mc_pr_switch=0",
                     f".include {folder / 'corners/ss.spice'}",
                     f".include {folder / 'r+c/res_high__cap_high.spice'}",
                     f".include {folder / 'r+c/res_high__cap_high__lin.spice'}",
                     f".include {folder / 'corners/ss/specialized_cells.spice'}"]

    # The tt section of the older library holds the same files
    section = library.read_text().split(".lib tt", 1)[1].split(".endl tt", 1)[0]
    typical = sizing.corner_header(library, sizing.CORNERS["tt"], "older")
    included = [line.split()[1].strip('"') for line in section.splitlines() if line.startswith(".include")]
    assert [line.split()[1] for line in typical[2:]] == [str(folder / name) for name in included]


def test_corner_with_missing_file_fails(tmp_path):
    (tmp_path / "sky130.lib.spice").write_text("* nokit\n")
    with pytest.raises(SizingError, match="has no"):
        sizing.corner_header(tmp_path / "sky130.lib.spice", sizing.CORNERS["ss_cold"])


@pytest.mark.parametrize("text", ["", " temp v(a)\n", " temp v(a)\n1.0 x\n", " temp v(a)\n1.0 2.0 3.0\n",
                                  " temp v(a)\n1.0 nan\n"])
def test_garbled_data_fails(text):
    with pytest.raises(SizingError):
        sizing.read_columns(text, ["va"])
