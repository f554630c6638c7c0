"""Census study of bgr: assembly, threshold and worst figures."""

import math
import sys
from pathlib import Path

import pytest

from cliprim import census, symbols

STUDY = Path(__file__).resolve().parents[1] / "benches" / "study"
if str(STUDY) not in sys.path:
    sys.path.insert(0, str(STUDY))

import run_census as study  # noqa: E402

VDD = 1.8


def grid(start, stop, step):
    return [start + index * step for index in range(round((stop - start) / step) + 1)]


def instance_nets(lines, subcircuit):
    """Instance name to its nets, inside one .subckt of the assembled lines."""
    inside, found = False, {}
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            inside = fields[1] == subcircuit
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("X"):
            found[fields[0]] = fields[1:-1]
    return found


# Open the loop at G

def test_every_gate_on_gs_and_every_drain_on_go():
    lines = study.assembled(0.0, True)
    amp, start = instance_nets(lines, "amp_open"), instance_nets(lines, "startup_open")
    top = instance_nets(lines, "bgr_open")
    print("\n".join(line for line in lines if line.startswith((".subckt", "XT ", "XLA", "XPU", "XCM", "XSN", "XHC",
                                                               "XGS", "XCORE", "XAMP", "XSTART"))))
    # Ports in cell order: mirror G D1 VDD, capacitor CT CB VSS, MOS D G S B
    assert amp["XT"][0] == "GS" and amp["XLA"][1] == "GO" and amp["XPU"][1] == "GO" and amp["XCM"][0] == "GO"
    assert start["XSN"][1] == "GS" and start["XHC"][1] == "GS" and start["XGS"][0] == "GO"
    assert top["XCORE"][2] == "GS"
    assert not any(net in ("G", "OUT") for nets in list(amp.values()) + list(start.values()) for net in nets)
    assert "G" not in [net for nets in top.values() for net in nets]
    assert "Vos AO A 0" in lines and top["XAMP"][1] == "AO"


def test_without_startup_its_outputs_sit_at_release():
    lines = study.assembled(0.0, False)
    top = instance_nets(lines, "bgr_open")
    print("\n".join(lines[-7:]))
    assert top["XAMP"][symbols.AMP_PORTS.index(("START_N", "ipin"))] == "VDD"
    assert top["XFILT"][2] == "VSS"

    # The start-up stays in the deck, sharing no net but the supplies with the rest
    shared = set(top["XSTART"]) & {net for name, nets in top.items() if name != "XSTART" for net in nets}
    assert shared <= {"VDD", "VSS"}
    assert "GO" not in top["XSTART"] and "GS" not in top["XSTART"]


def test_device_added_on_g_stops_the_assembly(monkeypatch):
    added = symbols.amp_instances() + [("XNEW", "mos_n_W1L4", symbols.mos("OUT", "DA", "VSS", "VSS"))]
    monkeypatch.setattr(symbols, "amp_instances", lambda: added)
    print("amp with an extra drain on OUT: expect a CensusStudyError")
    with pytest.raises(study.CensusStudyError, match="XNEW port D is on OUT"):
        study.assembled(0.0, True)


def test_device_taken_off_g_stops_the_assembly(monkeypatch):
    kept = [entry for entry in symbols.startup_instances() if entry[0] != "XHC"]
    monkeypatch.setattr(symbols, "startup_instances", lambda: kept)
    print("start-up without XHC: expect a CensusStudyError")
    with pytest.raises(study.CensusStudyError, match="XHC.G no longer on G"):
        study.assembled(0.0, True)


# Read the start-up threshold

def test_threshold_by_hand():
    # START_N falls from VDD at 0.70 V to 0 at 0.80 V, so it crosses 0.9 V at 0.75 V, where the
    # current, falling linearly from 1.2 uA at 0.7 V by 8 uA/V, is 0.8 uA
    swept = grid(0.0, VDD, 0.02)
    start = [VDD if gate <= 0.7 else max(0.0, VDD * (0.8 - gate) / 0.1) for gate in swept]
    current = [1.2e-6 - 8e-6 * (gate - 0.7) for gate in swept]
    found = study.threshold_of(swept, start, current, VDD)
    print(f"threshold {found['ibranch'] * 1e6:.6f} uA at GS {found['gs']:.6f} V; by hand 0.8 uA at 0.75 V")
    assert found["gs"] == pytest.approx(0.75, abs=1e-9)
    assert found["ibranch"] == pytest.approx(0.8e-6, abs=1e-15)


@pytest.mark.parametrize("place", [0.74, 0.76])
def test_threshold_on_a_sample_counts_once(place):
    swept = grid(0.0, 1.0, 0.02)
    start = [VDD / 2 + (place - gate) for gate in swept]
    found = study.threshold_of(swept, start, [1e-6] * len(swept), VDD)
    print(f"START_N at VDD/2 exactly on the sample at {place} V: {found}")
    assert found["gs"] == pytest.approx(place, abs=1e-12)


@pytest.mark.parametrize("level, word", [(VDD / 2 + 1e-4, "above"), (VDD / 2 - 1e-4, "below")])
def test_threshold_just_off_vdd_over_two_fails(level, word):
    swept = grid(0.0, VDD, 0.1)
    print(f"START_N held at {level:.4f} V: expect a CensusStudyError")
    with pytest.raises(study.CensusStudyError, match=f"START_N stays {word}"):
        study.threshold_of(swept, [level] * len(swept), [1e-6] * len(swept), VDD)


def test_threshold_crossed_twice_fails():
    swept = grid(0.0, VDD, 0.1)
    start = [VDD if 0.5 < gate < 1.2 else 0.0 for gate in swept]
    print("START_N high between 0.5 and 1.2 V only: expect a CensusStudyError")
    with pytest.raises(study.CensusStudyError, match="crosses VDD/2 2 times"):
        study.threshold_of(swept, start, [1e-6] * len(swept), VDD)


@pytest.mark.parametrize("start, current, message", [
    ([1.8, 0.9], [1e-6, 1e-6, 1e-6], "START_N holds 2 points"),
    ([1.8, math.nan, 0.0], [1e-6, 1e-6, 1e-6], "not finite"),
    ([1.8, 0.9, 0.0], [1e-6, "1e-6", 1e-6], "not a number")])
def test_garbled_threshold_series_fails(start, current, message):
    print(f"{message}: expect a CensusError")
    with pytest.raises(census.CensusError, match=message):
        study.threshold_of([0.0, 0.5, 1.0], start, current, VDD)


# Keep a sweep between the rails

def sweep_text(b_values):
    header = " v-sweep " + " ".join(study.VECTORS)
    rows = [f" {gate} {gate} {1.8 - gate} 1e-6 0.55 0.66 {b} 1.8" for gate, b in zip((0.0, 0.9, 1.8), b_values)]
    return "\n".join([header] + rows) + "\n"


@pytest.mark.parametrize("b, passed", [(VDD + 0.099, True), (VDD + 0.101, False), (-0.099, True), (-0.101, False)])
def test_node_just_inside_and_just_past_the_rails(b, passed):
    text = sweep_text([0.66, b, 0.66])
    print(f"B at {b:.3f} V with a {VDD} V supply: {'read' if passed else 'expect a CensusStudyError'}")
    if passed:
        found, _ = study.read_run("rails", text, True, VDD)
        assert [round(entry["swept"], 9) for entry in found] == [0.9]
    else:
        with pytest.raises(study.CensusStudyError, match="outside the rails"):
            study.read_run("rails", text, True, VDD)


def test_sweep_without_the_start_node_fails():
    text = sweep_text([0.66] * 3).replace(study.START, "v(other)")
    print("run without the start-up node: expect a CensusStudyError")
    with pytest.raises(study.CensusStudyError, match="no column"):
        study.read_run("missing", text, True, VDD)


# Pick the worst figures for the doc table

def case(name, false_currents, threshold):
    states = [{"ibranch_ua": value} for value in false_currents]
    return {"name": name, "solutions": [], "threshold": {"ibranch_ua": threshold},
            "bare": {"name": name + "_bare", "false_states": states}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_highest_false_state_and_lowest_threshold_in_either_order(order):
    cases = [case("census_a", [0.10, 0.41], 0.80), case("census_b", [0.40], 0.79)]
    cases = [cases[index] for index in order]
    highest, lowest = study.highest_false_state(cases), study.lowest(cases, study.threshold_ua)
    print(f"highest false state {highest}, lowest threshold {lowest}")
    assert highest == ({"ibranch_ua": 0.41}, "census_a_bare")
    assert lowest == (0.79, "census_b")


def test_no_false_state_gives_none():
    print("one case without false states: expect none")
    assert study.highest_false_state([case("census_a", [], 0.8)]) is None
