"""DC census of the loop opened at G."""

import math
from pathlib import Path

import pytest

from cliprim import census
from cliprim.census import CensusError

CASES = Path(__file__).resolve().parent / "cases" / "census"
INTENDED = 1.5e-6
THRESHOLD = 0.2e-6


def grid(start, stop, step):
    count = round((stop - start) / step)
    return [start + index * step for index in range(count + 1)]


def loop_of(difference, swept):
    """Returned values of a loop whose returned - swept is difference(swept)."""
    return [gate + difference(gate) for gate in swept]


def cubic(gate):
    return (gate - 0.2504) * (gate - 0.9003) * (gate - 1.4567)


def quadratic(gate):
    return (gate - 0.4) * (gate - 1.3)


def solution(swept, current, slope=-1, vref=0.55):
    return {"swept": swept, "slope": slope, "ibranch": current, "vref": vref}


# Count and place the crossings

def test_one_crossing_by_hand():
    # returned = 2 - swept: the difference is 0.2 at 0.9 and -0.4 at 1.2, so the root is
    # 0.9 + 0.3 * 0.2 / 0.6 = 1.0
    swept = grid(0.0, 1.8, 0.3)
    found = census.crossings(swept, [2 - gate for gate in swept])
    print(f"returned = 2 - swept on a 0.3 V grid: crossings {found}, by hand [1.0]")
    assert len(found) == 1
    assert found[0] == pytest.approx(1.0, abs=1e-12)


def test_two_crossings():
    swept = grid(0.0, 1.8, 0.01)
    found = census.solutions(swept, loop_of(quadratic, swept))
    print(f"(s - 0.4)(s - 1.3) on a 10 mV grid: {[(round(f['swept'], 9), f['slope']) for f in found]}")
    assert [entry["swept"] for entry in found] == pytest.approx([0.4, 1.3], abs=1e-4)
    assert [entry["slope"] for entry in found] == [-1, 1]


def test_three_crossings_of_a_cubic_within_a_microvolt():
    swept = grid(0.0, 1.8, 0.001)
    found = census.crossings(swept, loop_of(cubic, swept))
    errors = [value - root for value, root in zip(found, (0.2504, 0.9003, 1.4567))]
    print(f"cubic on a 1 mV grid: crossings {found}, errors {[f'{error:.2e}' for error in errors]}")
    assert len(found) == 3
    assert all(abs(error) < 1e-6 for error in errors)


def test_crossing_at_a_sample_counts_once():
    swept = grid(0.0, 2.0, 0.25)
    found = census.solutions(swept, [2 - gate for gate in swept])
    print(f"returned = 2 - swept with a sample at 1.0: {found}")
    assert found == [{"swept": 1.0, "slope": -1}]


def test_touch_counts_once_with_slope_zero():
    # A zero sample between two samples of the same sign is one solution with slope sign 0
    swept = grid(0.0, 2.0, 0.25)
    found = census.solutions(swept, loop_of(lambda gate: (gate - 1.0) ** 2, swept))
    print(f"(s - 1)^2 touching zero at a sample: {found}")
    assert found == [{"swept": 1.0, "slope": 0}]


def test_touch_between_samples_is_not_seen():
    # A curve that dips to zero between samples shows no change of sign, so the sweep finds nothing
    swept = grid(0.0, 2.0, 0.25)
    found = census.crossings(swept, loop_of(lambda gate: (gate - 1.1) ** 2, swept))
    print(f"(s - 1.1)^2 touching between samples: {found}")
    assert found == []


@pytest.mark.parametrize("end, expected", [(0, [{"swept": 0.0, "slope": -1}]),
                                           (-1, [{"swept": 1.0, "slope": 1}])])
def test_zero_at_either_end_takes_the_slope_of_its_one_neighbour(end, expected):
    # The difference is -0.1 elsewhere, so it falls away from a zero at the start and rises into one at the end
    swept = grid(0.0, 1.0, 0.25)
    returned = [gate - 0.1 for gate in swept]
    returned[end] = swept[end]
    found = census.solutions(swept, returned)
    print(f"zero at the {'first' if end == 0 else 'last'} sample: {found}")
    assert found == expected


def test_stretch_of_zeros_fails():
    # Two zeros in a row are a stretch of solutions, whose count and currents the sweep cannot give
    swept = grid(0.0, 1.0, 0.25)
    returned = [gate + 0.1 for gate in swept]
    returned[2], returned[3] = swept[2], swept[3]
    print("returned equals swept at 0.5 and 0.75 V: expect a CensusError")
    with pytest.raises(CensusError, match="stretch"):
        census.crossings(swept, returned)


@pytest.mark.parametrize("name, difference, step", [
    ("one crossing", lambda gate: 1 - gate, 0.3), ("two crossings", quadratic, 0.01),
    ("three crossings", cubic, 0.001), ("zero at a sample", lambda gate: 1 - gate, 0.25),
    ("touch", lambda gate: (gate - 1.0) ** 2, 0.25)])
def test_descending_sweep_gives_the_same_set(name, difference, step):
    swept = grid(0.0, 2.0, step)
    returned = loop_of(difference, swept)
    ibranch = [1e-6 * (2 - gate) for gate in swept]
    rising = census.solutions(swept, returned, ibranch=ibranch)
    falling = census.solutions(swept[::-1], returned[::-1], ibranch=ibranch[::-1])
    print(f"{name}: ascending {[round(entry['swept'], 9) for entry in rising]}, "
          f"descending {[round(entry['swept'], 9) for entry in falling]}")
    assert rising and falling == rising
    assert census.crossings(swept[::-1], returned[::-1]) == census.crossings(swept, returned)


def test_other_series_interpolated_at_each_crossing():
    # Both series are linear in the sweep, so linear interpolation must give them exactly
    swept = grid(0.0, 1.8, 0.01)
    returned = loop_of(quadratic, swept)
    found = census.solutions(swept, returned, ibranch=[2e-6 * (1.8 - gate) for gate in swept],
                             vref=[0.3 + 0.2 * gate for gate in swept])
    for entry in found:
        print(f"crossing {entry['swept']:.6f} V: ibranch {entry['ibranch']:.6e}, vref {entry['vref']:.6f}")
        assert entry["ibranch"] == pytest.approx(2e-6 * (1.8 - entry["swept"]), rel=1e-9)
        assert entry["vref"] == pytest.approx(0.3 + 0.2 * entry["swept"], rel=1e-9)
    assert len(found) == 2


def test_reserved_series_name_fails():
    print("a series named slope: expect a CensusError")
    with pytest.raises(CensusError, match="reserved"):
        census.solutions([0.0, 1.0], [1.0, 0.0], slope=[0.0, 1.0])


# Refuse garbled series

@pytest.mark.parametrize("name, swept, returned, message", [
    ("not monotonic", [0.0, 0.5, 0.4, 1.0], [1.0, 0.5, 0.4, 0.0], "monotonic"),
    ("repeated point", [0.0, 0.5, 0.5, 1.0], [1.0, 0.5, 0.5, 0.0], "monotonic"),
    ("unequal lengths", [0.0, 0.5, 1.0], [1.0, 0.0], "holds 2 points"),
    ("NaN returned", [0.0, 0.5, 1.0], [1.0, math.nan, 0.0], "not finite"),
    ("infinite sweep", [0.0, 0.5, math.inf], [1.0, 0.5, 0.0], "not finite"),
    ("text value", [0.0, 0.5, 1.0], [1.0, "0.5", 0.0], "not a number"),
    ("one point", [0.5], [0.5], "at least 2"),
    ("empty", [], [], "at least 2")])
def test_garbled_series_fails(name, swept, returned, message):
    print(f"{name}: expect a CensusError")
    with pytest.raises(CensusError, match=message):
        census.crossings(swept, returned)


def test_garbled_other_series_fails():
    print("an ibranch series one point short and one with NaN: expect a CensusError each")
    with pytest.raises(CensusError, match="ibranch holds 2"):
        census.solutions([0.0, 0.5, 1.0], [1.0, 0.5, 0.0], ibranch=[1.0, 2.0])
    with pytest.raises(CensusError, match="not finite"):
        census.solutions([0.0, 0.5, 1.0], [1.0, 0.5, 0.0], ibranch=[1.0, math.nan, 2.0])


# Read an ngspice run

def test_run_read_and_judged_by_hand():
    columns = census.read_sweep((CASES / "run.txt").read_text(), ["V(OUT)", "i(vbranch)", "v(vref)"])
    assert list(columns) == ["v-sweep", "V(OUT)", "i(vbranch)", "v(vref)"]
    found = census.solutions(columns["v-sweep"], columns["V(OUT)"], ibranch=columns["i(vbranch)"],
                             vref=columns["v(vref)"])

    # Differences 0.4, -0.2 at 0.6, 0.9 V, then 0.1 at 1.2 V and 0 at 1.8 V. Shares are 2/3 and 2/3,
    # so ibranch is 3 - 1.5 * 2/3 = 2.0 uA and 1.5 - 1.2 * 2/3 = 0.7 uA, vref 0.54 and 0.38667 V
    expected = [(0.8, -1, 2.0e-6, 0.54), (1.1, 1, 0.7e-6, 0.56 - 0.26 * 2 / 3), (1.8, -1, 0.0, 0.0)]
    for entry, (gate, slope, current, vref) in zip(found, expected):
        print(f"solution {entry['swept']:.6f} V, slope {entry['slope']:+d}, {entry['ibranch'] * 1e6:.6f} uA, "
              f"{entry['vref']:.6f} V; by hand {gate} V, {current * 1e6:.6f} uA, {vref:.6f} V")
        assert entry["swept"] == pytest.approx(gate, abs=1e-12)
        assert entry["slope"] == slope
        assert entry["ibranch"] == pytest.approx(current, abs=1e-15)
        assert entry["vref"] == pytest.approx(vref, abs=1e-12)
    assert len(found) == 3

    # Judge with the 0.7 uA solution above and below the threshold
    failed = census.judge(found, 2.0e-6, 0.5e-6)
    passed = census.judge(found, 2.0e-6, 0.8e-6)
    print("\n".join(failed.lines() + passed.lines()))
    assert failed.verdict == "fail" and [row["swept"] for row in failed.misses] == pytest.approx([1.1])
    assert passed.verdict == "pass" and passed.intended["swept"] == pytest.approx(0.8)


@pytest.mark.parametrize("case, names, message", [
    ("garbled.txt", ["v(out)"], "line 4, column i\\(vbranch\\): '3.OOOOOOOOe-06' is not a number"),
    ("short_row.txt", ["v(out)"], "line 5 has 3 columns"),
    ("no_header.txt", ["v(out)"], "header"),
    ("not_finite.txt", ["v(out)"], "line 3, column i\\(vbranch\\): 'nan' is not finite"),
    ("run.txt", ["v(out)", "v(absent)"], "no column v\\(absent\\)")])
def test_garbled_run_fails(case, names, message):
    print(f"{case} read for {names}: expect a CensusError")
    with pytest.raises(CensusError, match=message):
        census.read_sweep((CASES / case).read_text(), names)


@pytest.mark.parametrize("name, text, message", [
    ("empty", "", "empty"), ("blank", " \n\n", "empty"), ("missing file", None, "empty"),
    ("header only", " v-sweep v(out)\n", "no rows"),
    ("repeated name", " v-sweep v(out) v(out)\n 0 1 1\n", "repeats")])
def test_incomplete_run_fails(name, text, message):
    print(f"{name}: expect a CensusError")
    with pytest.raises(CensusError, match=message):
        census.read_sweep(text, ["v(out)"])


# Judge the solutions

@pytest.mark.parametrize("share, verdict", [(1.099, "pass"), (1.101, "fail"), (0.901, "pass"), (0.899, "fail")])
def test_intended_window_just_inside_and_just_past(share, verdict):
    found = [solution(0.6, share * INTENDED), solution(1.8, 0.0, slope=1)]
    result = census.judge(found, INTENDED, THRESHOLD)
    print(f"{share:.3f} of the intended current: {result.verdict}; {result.reasons}")
    assert result.verdict == verdict
    assert (result.intended is not None) == (verdict == "pass")


@pytest.mark.parametrize("share, verdict", [(0.999, "pass"), (1.0, "fail"), (1.001, "fail")])
def test_second_solution_just_under_and_just_over_the_threshold(share, verdict):
    found = [solution(0.6, INTENDED), solution(1.7, share * THRESHOLD, slope=1)]
    result = census.judge(found, INTENDED, THRESHOLD)
    print("\n".join(result.lines()))
    assert result.verdict == verdict
    assert [row["swept"] for row in result.misses] == ([] if verdict == "pass" else [1.7])
    assert result.rows[1]["role"] == ("below threshold" if verdict == "pass" else "miss")


def test_second_solution_above_the_intended_current_is_a_miss():
    found = [solution(0.3, 4.5e-6, vref=1.71), solution(0.6, INTENDED), solution(1.8, 0.0)]
    result = census.judge(found, INTENDED, THRESHOLD)
    print("\n".join(result.lines()))
    assert result.verdict == "fail" and result.misses == [result.rows[0]]
    assert [row["role"] for row in result.rows] == ["miss", "intended", "below threshold"]


@pytest.mark.parametrize("currents", [(1.45e-6, 1.55e-6), (1.55e-6, 1.45e-6)])
def test_two_intended_candidates_fail_in_either_order(currents):
    found = [solution(0.5, currents[0]), solution(0.7, currents[1]), solution(1.8, 0.0)]
    result = census.judge(found, INTENDED, THRESHOLD)
    print("\n".join(result.lines()))
    assert result.verdict == "fail" and result.intended is None
    assert [row["role"] for row in result.rows] == ["candidate", "candidate", "below threshold"]
    assert "2 solutions carry the intended current" in result.reasons[0]


@pytest.mark.parametrize("found", [[], [solution(1.8, 0.0)], [solution(0.6, 1.2e-6), solution(1.8, 0.0)]])
def test_no_intended_solution_fails(found):
    result = census.judge(found, INTENDED, THRESHOLD)
    print(f"{len(found)} solutions, none at the intended current: {result.verdict}; {result.reasons}")
    assert result.verdict == "fail" and result.intended is None
    assert result.reasons[0].startswith("no solution carries")


@pytest.mark.parametrize("name, found, intended, threshold, message", [
    ("no current", [{"swept": 0.6, "slope": -1, "vref": 0.55}], INTENDED, THRESHOLD, "no ibranch"),
    ("no vref", [{"swept": 0.6, "slope": -1, "ibranch": INTENDED}], INTENDED, THRESHOLD, "no vref"),
    ("NaN current", [solution(0.6, math.nan)], INTENDED, THRESHOLD, "not finite"),
    ("negative intended", [solution(0.6, INTENDED)], -INTENDED, THRESHOLD, "must be positive"),
    ("threshold in the window", [solution(0.6, INTENDED)], INTENDED, 1.36e-6, "reaches the intended window")])
def test_garbled_judgement_fails(name, found, intended, threshold, message):
    print(f"{name}: expect a CensusError")
    with pytest.raises(CensusError, match=message):
        census.judge(found, intended, threshold)
