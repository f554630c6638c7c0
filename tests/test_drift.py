"""Box drift and trim code search."""

from pathlib import Path

import pytest

from cliprim import drift
from cliprim.drift import DriftError

CASES = Path(__file__).resolve().parent / "cases"


def sloped(slope_ppm: float, temperatures, vref27: float = 0.55) -> dict[float, float]:
    """A straight VREF(T) whose box drift is exactly slope_ppm, the mean being vref27."""
    mean_t = sum(temperatures) / len(temperatures)
    return {t: vref27 * (1 + slope_ppm * 1e-6 * (t - mean_t)) for t in temperatures}


# Hand figure

def test_drift_against_hand_figure():
    print("box drift of three points against (0.552 - 0.550) / 0.551 / 165 K")
    value = drift.box_drift({-40: 0.550, 27: 0.552, 125: 0.551})
    assert value == pytest.approx(21.9988, abs=1e-3)


def test_mean_is_the_reference():
    # Equal spread, other levels: only the mean changes the figure
    low = drift.box_drift({-40: 0.500, 125: 0.501})
    high = drift.box_drift({-40: 1.000, 125: 1.001})
    assert low == pytest.approx(0.001 / 0.5005 / 165 * 1e6)
    assert high == pytest.approx(0.001 / 1.0005 / 165 * 1e6)


# Unequal sweeps in both orders

def test_unequal_sweep_in_both_orders():
    temperatures = [-40, -35, -20, 0, 27, 60, 125]
    values = [0.5501, 0.5507, 0.5512, 0.5518, 0.5520, 0.5516, 0.5503]
    forward = dict(zip(temperatures, values))
    backward = dict(zip(reversed(temperatures), reversed(values)))
    print(f"unequal sweep: {drift.box_drift(forward):.4f} and {drift.box_drift(backward):.4f} ppm/K")
    assert drift.box_drift(forward) == drift.box_drift(backward)
    assert drift.box_drift(forward) == pytest.approx((0.5520 - 0.5501) / (sum(values) / 7) / 165 * 1e6)


def test_span_comes_from_the_sweep():
    narrow = {0: 0.550, 80: 0.551}
    wide = {-40: 0.550, 125: 0.551}
    assert drift.box_drift(narrow) == pytest.approx(drift.box_drift(wide) * 165 / 80)


# Limit

def test_just_inside_and_just_past_the_limit():
    temperatures = list(range(-40, 126, 5))
    inside = drift.box_drift(sloped(29.99, temperatures))
    past = drift.box_drift(sloped(30.01, temperatures))
    print(f"inside {inside:.4f}, past {past:.4f} ppm/K")
    assert inside == pytest.approx(29.99, rel=1e-6) and drift.within_limit(inside)
    assert past == pytest.approx(30.01, rel=1e-6) and not drift.within_limit(past)


# Code search over two supplies

def two_supplies(first: float, second: float, order: str) -> dict:
    temperatures = [-40, 27, 125]
    low = {0: sloped(5, temperatures), 1: sloped(12, temperatures), 2: sloped(40, temperatures)}
    high = {0: sloped(40, temperatures), 1: sloped(14, temperatures), 2: sloped(4, temperatures)}
    pairs = [(first, low), (second, high)]
    return dict(pairs if order == "forward" else reversed(pairs))


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_common_code_wins(order):
    table = two_supplies(1.62, 1.98, order)
    code, drifts = drift.choose_code(table)
    print(f"{order}: code {code}, drifts {drifts}")
    assert code == 1
    assert drifts[1.62] == pytest.approx(12) and drifts[1.98] == pytest.approx(14)


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_codes_in_both_orders(order):
    temperatures = [-40, 27, 125]
    codes = [(3, sloped(9, temperatures)), (7, sloped(8, temperatures)), (5, sloped(20, temperatures))]
    if order == "backward":
        codes.reverse()
    table = {1.62: dict(codes), 1.98: dict(codes)}
    assert drift.choose_code(table)[0] == 7


def test_tie_goes_to_the_lower_code():
    temperatures = [-40, 125]
    table = {1.62: {4: sloped(10, temperatures), 2: sloped(10, temperatures)}}
    assert drift.choose_code(table)[0] == 2


# Missing and garbled tables

def test_table_reads_both_supplies():
    text = "vdd code temp vref\n" + "\n".join(
        f"{vdd} {code} {t} {0.55 + 1e-5 * code + 1e-6 * t}" for vdd in (1.62, 1.98) for code in (0, 1) for t in (-40, 27, 125))
    table = drift.read_table(text)
    assert sorted(table) == [1.62, 1.98] and sorted(table[1.98]) == [0, 1]


@pytest.mark.parametrize("name, message", [("drift_missing_temperature.csv", "temperatures"),
                                           ("drift_missing_code.csv", "codes"),
                                           ("drift_garbled.csv", "garbled")])
def test_bad_table_fails(name, message):
    print(f"{name} must fail")
    with pytest.raises(DriftError, match=message):
        drift.read_table((CASES / name).read_text())
    assert drift.main([str(CASES / name)]) == 2


def test_missing_code_of_the_full_range_fails():
    temperatures = [-40, 125]
    table = {1.62: {code: sloped(10, temperatures) for code in range(31)}}
    with pytest.raises(DriftError, match="codes"):
        drift.choose_code(table, range(32))


@pytest.mark.parametrize("text", ["", "vdd code temp\n1.62 0 27\n", "vdd code temp vref\n1.62 0.5 27 0.55\n1.62 0.5 125 0.55\n",
                                  "vdd code temp vref\n1.62 0 27 nan\n1.62 0 125 0.55\n",
                                  "vdd code temp vref\n1.62 0 27 0.55 9\n"])
def test_garbled_text_fails(text):
    with pytest.raises(DriftError):
        drift.read_table(text)


def test_one_temperature_fails():
    with pytest.raises(DriftError):
        drift.box_drift({27: 0.55})


def test_missing_file_fails(tmp_path):
    assert drift.main([str(tmp_path / "absent.csv")]) == 2
