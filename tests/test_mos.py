"""Single MOS cells, their matching rules and the trim switch study."""

import dataclasses
import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cliprim import build, magic, matching, mismatch
from cliprim.matching import Device, Drawn, Label, MatchError, judge
from cliprim.matching import mos as mos_judge
from cliprim.primitives import mos

from helpers import DBU, messages, properties, ring_band

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPECS = [mos.TRIM_SWITCH, mos.PULLDOWN, mos.INJECTOR]
CELLS = [spec.cell for spec in SPECS]
TOLERANCE = mos_judge.SIZE_TOLERANCE_UM


def load_study():
    path = ROOT / "benches" / "study" / "trim_switch.py"
    loader = importlib.util.spec_from_file_location("trim_switch_study", path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


study = load_study()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"building {', '.join(CELLS)}")
    assert build.main(["--out", str(out), *CELLS]) == 0
    return out


# Hand-made layouts

def record_of(spec):
    return mos.draw(magic.Layout(spec.cell), spec)


@pytest.fixture(params=SPECS, ids=lambda spec: spec.cell)
def any_record(request):
    return record_of(request.param)


@pytest.fixture
def switch():
    return record_of(mos.TRIM_SWITCH)


@pytest.fixture
def stack():
    return record_of(mos.PULLDOWN)


def finger(record, index, west, east, **nets):
    """One finger at gate place index, its ends listed west to east as Magic may list them."""
    device = record["device"]
    wiring = {"gate": record["terminals"]["gate"], "source": west, "drain": east, "bulk": record["terminals"]["bulk"]}
    wiring.update(nets)
    size = {"w": device["w_um"], "l": device["l_um"]}
    return Device(device["model"], 1.0 + index, 1.0, wiring, size)


def chain(record):
    terminals = record["terminals"]
    return [terminals["drain"], *record["stack"]["internal"], terminals["source"]]


def clean_devices(record):
    nodes = chain(record)
    devices = []
    for link in range(len(nodes) - 1):
        for number in range(record["device"]["fingers"]):
            ends = (nodes[link], nodes[link + 1]) if number % 2 == 0 else (nodes[link + 1], nodes[link])
            devices.append(finger(record, len(devices), *ends))
    return devices


def clean_drawn(record):
    ring = record["rings"][0]
    regions = {layer: ring_band(ring) for layer in ring["layers"] + ["licon", "mcon"]}
    inner, outer = ring["inner_um"], ring["outer_um"]
    label = Label(ring["net"], "met1", (outer[0] + outer[2]) / 2, (outer[1] + inner[1]) / 2)
    return Drawn(clean_devices(record), regions, [label])


def replaced(drawn, index, device):
    devices = list(drawn.devices)
    devices[index] = device
    return dataclasses.replace(drawn, devices=devices)


def resized(drawn, index, **size):
    device = drawn.devices[index]
    return replaced(drawn, index, dataclasses.replace(device, size=dict(device.size, **size)))


def rewired(drawn, index, **nets):
    device = drawn.devices[index]
    return replaced(drawn, index, dataclasses.replace(device, nets=dict(device.nets, **nets)))


# Specs and records

def test_cell_specs():
    switch = mos.TRIM_SWITCH
    assert (switch.model, switch.w, switch.l, switch.fingers) == (mos.NFET, 8.0, 0.5, 12)
    assert (mos.PULLDOWN.model, mos.PULLDOWN.w, mos.PULLDOWN.l, mos.PULLDOWN.stack) == (mos.NFET, 1.0, 8.0, 4)
    assert (mos.INJECTOR.model, mos.INJECTOR.w, mos.INJECTOR.l, mos.INJECTOR.gates) == (mos.PFET, 1.0, 1.0, 1)


def test_stack_record_names_three_inner_nodes(stack):
    assert stack["stack"] == {"devices": 4, "internal": ["N1", "N2", "N3"]}
    assert stack["device"]["fingers"] == 1


@pytest.mark.parametrize("spec, kind", [(mos.TRIM_SWITCH, "ptap"), (mos.INJECTOR, "ntap")], ids=["nfet", "pfet"])
def test_ring_kind_follows_the_model(spec, kind):
    ring = record_of(spec)["rings"][0]
    assert (ring["kind"], ring["net"], ring["layers"]) == (kind, "B", ["tap", "li1", "met1"])


@pytest.mark.parametrize("change, match", [
    ({"l": 0.495}, "on the 0.005 um grid"),
    ({"w": 0.995}, "on the 0.005 um grid"),
    ({"w": 2.0025}, "on the 0.005 um grid"),
    ({"fingers": 0}, "at least 1"),
    ({"fingers": 2, "stack": 2}, "one finger a device"),
    ({"model": "nokit_nfet"}, "no mos of nokit_nfet"),
])
def test_spec_off_the_drawn_range_is_refused(change, match):
    spec = dataclasses.replace(mos.PULLDOWN, **change)
    with pytest.raises(ValueError, match=match):
        mos.draw(magic.Layout("x"), spec)


def test_smallest_finger_is_drawn():
    spec = dataclasses.replace(mos.TRIM_SWITCH, w=mos.MIN_W, l=mos.MIN_L, fingers=1)
    record = record_of(spec)
    assert judge(record, clean_drawn(record)) == []


# Clean layouts

def test_clean_layout_has_no_findings(any_record):
    assert judge(any_record, clean_drawn(any_record)) == []


# Device count

def test_missing_finger_fails_device(switch):
    drawn = clean_drawn(switch)
    findings = judge(switch, dataclasses.replace(drawn, devices=drawn.devices[1:]))
    assert messages(findings, "device") == [f"11 fingers of {mos.NFET}, the record has 12 (1 in series of 12 fingers)"]
    assert messages(findings, "stack") == ["link 1 from D to S has 11 fingers, the record has 12"]


def test_extra_finger_fails_device(switch):
    drawn = clean_drawn(switch)
    extra = finger(switch, 12, "D", "S")
    assert properties(judge(switch, dataclasses.replace(drawn, devices=drawn.devices + [extra]))) == {"device", "stack"}


def test_device_of_another_model_fails_device(stack):
    drawn = clean_drawn(stack)
    other = dataclasses.replace(drawn.devices[0], model=mos.PFET)
    findings = judge(stack, replaced(drawn, 0, other))
    assert any(f"a {mos.PFET}" in message for message in messages(findings, "device"))


# Finger size, just inside and just past the tolerance, in both directions

@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("sign", [1, -1])
def test_finger_just_past_tolerance_fails_unit(switch, key, sign):
    drawn = clean_drawn(switch)
    value = drawn.devices[5].size[key] + sign * (TOLERANCE + 0.0005)
    assert properties(judge(switch, resized(drawn, 5, **{key: value}))) == {"unit"}


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("sign", [1, -1])
def test_finger_just_inside_tolerance_passes(switch, key, sign):
    drawn = clean_drawn(switch)
    value = drawn.devices[5].size[key] + sign * (TOLERANCE - 0.0005)
    assert judge(switch, resized(drawn, 5, **{key: value})) == []


def test_stack_finger_of_another_length_fails_unit(stack):
    drawn = resized(clean_drawn(stack), 2, l=4.0)
    found = messages(judge(stack, drawn), "unit")
    assert found[0].startswith("the finger at (3.000, 1.000) is W = 1.0000 um, L = 4.0000 um")


def test_finger_without_a_size_fails_unit(switch):
    drawn = clean_drawn(switch)
    findings = judge(switch, replaced(drawn, 3, dataclasses.replace(drawn.devices[3], size={})))
    assert any("no drawn W and L" in message for message in messages(findings, "unit"))


# Series order of the stack

def test_broken_inner_node_fails_stack(stack):
    drawn = rewired(clean_drawn(stack), 2, source="a_100_20#")
    found = messages(judge(stack, drawn), "stack")
    assert "link 3 from N2 to N3 has 0 fingers, the record has 1" in found
    assert any("runs between N3 and a_100_20#" in message for message in found)


def test_shorted_inner_node_fails_stack(stack):
    drawn = rewired(clean_drawn(stack), 1, source="N1", drain="N1")
    found = messages(judge(stack, drawn), "stack")
    assert "link 2 from N1 to N2 has 0 fingers, the record has 1" in found
    assert any("has both ends on N1" in message for message in found)


def test_inner_node_shorted_to_an_end_fails_stack(stack):
    drawn = rewired(clean_drawn(stack), 0, source="D", drain="D")
    assert "link 1 from D to N1 has 0 fingers, the record has 1" in messages(judge(stack, drawn), "stack")


def test_stack_out_of_order_fails_stack(stack):
    drawn = clean_drawn(stack)
    drawn = rewired(drawn, 0, source="D", drain="N2")
    drawn = rewired(drawn, 1, source="N1", drain="N2")
    drawn = rewired(drawn, 1, source="N1", drain="N3")
    found = messages(judge(stack, drawn), "stack")
    assert "link 1 from D to N1 has 0 fingers, the record has 1" in found
    assert "link 2 from N1 to N2 has 0 fingers, the record has 1" in found


def test_stack_drawn_as_parallel_fails_stack(stack):
    drawn = clean_drawn(stack)
    for index in range(4):
        drawn = rewired(drawn, index, source="D", drain="S")
    assert properties(judge(stack, drawn)) == {"stack"}


def test_shorted_switch_finger_fails_stack(switch):
    drawn = rewired(clean_drawn(switch), 7, source="D")
    found = messages(judge(switch, drawn), "stack")
    assert found == ["link 1 from D to S has 11 fingers, the record has 12",
                     "the finger at (8.000, 1.000) has both ends on D"]


# Gate and bulk

@pytest.mark.parametrize("terminal, net", [("gate", "D"), ("gate", "B"), ("bulk", "S"), ("bulk", "VSS")])
def test_terminal_on_another_net_fails(any_record, terminal, net):
    drawn = rewired(clean_drawn(any_record), 0, **{terminal: net})
    found = messages(judge(any_record, drawn), "terminals")
    wanted = any_record["terminals"][terminal]
    assert found == [f"the finger at (1.000, 1.000) has its {terminal} on {net}, not {wanted}"]


# Ring

@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_missing_ring_layer_fails_ring(switch, layer):
    drawn = clean_drawn(switch)
    regions = dict(drawn.regions)
    del regions[layer]
    findings = judge(switch, dataclasses.replace(drawn, regions=regions))
    assert "ring" in properties(findings)
    assert any(f"no {layer} in the B ring's band" in message for message in messages(findings, "ring"))


def test_missing_ring_fails_ring(any_record):
    drawn = dataclasses.replace(clean_drawn(any_record), regions={})
    assert properties(judge(any_record, drawn)) == {"ring", "ring contacts"}


def test_ring_labelled_with_another_net_fails(switch):
    drawn = clean_drawn(switch)
    label = dataclasses.replace(drawn.labels[0], text="VSS")
    assert properties(judge(switch, dataclasses.replace(drawn, labels=[label]))) == {"ring"}


# Garbled records, refused without a layout

def drop_device(record):
    del record["device"]


def zero_fingers(record):
    record["device"]["fingers"] = 0


def string_length(record):
    record["device"]["l_um"] = "8"


def inner_nodes_beside_count(record):
    record["stack"]["internal"] = ["N1", "N2"]


def repeated_inner_node(record):
    record["stack"]["internal"] = ["N1", "N1", "N3"]


def inner_node_named_as_a_terminal(record):
    record["stack"]["internal"][1] = "G"


def shared_terminal_nets(record):
    record["terminals"]["bulk"] = record["terminals"]["source"]


def ring_off_the_bulk(record):
    record["rings"][0]["net"] = "VDD"


def no_ring(record):
    record["rings"] = []


def drop_stack(record):
    del record["stack"]


GARBLES = [drop_device, zero_fingers, string_length, inner_nodes_beside_count, repeated_inner_node,
           inner_node_named_as_a_terminal, shared_terminal_nets, ring_off_the_bulk, no_ring, drop_stack]


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_record_is_refused(stack, garble):
    drawn = clean_drawn(stack)
    garble(stack)
    with pytest.raises(MatchError):
        judge(stack, drawn)


# Missing and garbled files, through the command line

CELL = mos.PULLDOWN.cell


def write_record(folder, record):
    (folder / f"{CELL}.match.json").write_text(json.dumps({"cell": CELL, "version": 1, **record}))


def run_check(folder, cell=CELL):
    checked = subprocess.run([sys.executable, "-m", "cliprim.matching", str(folder / cell)], cwd=ROOT,
                             capture_output=True, text=True)
    return checked.returncode, checked.stdout


@pytest.mark.parametrize("garble", [drop_stack, inner_nodes_beside_count, ring_off_the_bulk])
def test_garbled_record_exits_2(tmp_path, stack, garble):
    garble(stack)
    write_record(tmp_path, stack)
    code, out = run_check(tmp_path)
    assert code == 2 and f"MATCH ERROR {CELL}" in out


# Extraction line of a stack finger

NFET_LINE = ('device msubckt sky130_fd_pr__nfet_01v8 1716 88 1717 89 l=1600 w=200 "B" "G" 3200 0 '
             '"N1" 200 5800,258 "N2" 200 5800,258')


def test_parse_ext_reads_an_nfet_line():
    device = matching.parse_ext(f"tech sky130A\n{NFET_LINE}\n", 0.005)[0]
    assert device.nets["gate"] == "G" and device.nets["bulk"] == "B"
    assert device.ends == frozenset({"N1", "N2"})
    assert device.size == pytest.approx({"w": 1.0, "l": 8.0})


# Cells built in Magic

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes_matching(built, cell):
    print(f"matching {cell}")
    code, out = run_check(built, cell)
    assert code == 0, out
    assert f"MATCH PASS {cell}" in out


# Gate place i starts at the generator's first gate offset plus i pitches of L + 0.29 um
HAND = {
    "mos_n_trim_switch": {"gates": 12, "w": 8.0, "l": 0.5, "first": 0.29, "pitch": 0.79, "total_w": 96.0},
    "mos_n_pulldown_L8x4": {"gates": 4, "w": 1.0, "l": 8.0, "first": 0.29, "pitch": 8.29, "total_w": 4.0},
    "mos_p_injector": {"gates": 1, "w": 1.0, "l": 1.0, "first": 0.47, "pitch": 1.29, "total_w": 1.0},
}


@pytest.mark.parametrize("cell", CELLS)
def test_measured_fingers_match_hand_calculation(built, cell):
    print(f"extracting {cell}")
    hand = HAND[cell]
    drawn = matching.read_layout(built / f"{cell}.mag", built / "run" / "hand" / cell)

    # Fingers and their sizes from the extraction
    assert len(drawn.devices) == hand["gates"]
    for device in drawn.devices:
        assert device.size == pytest.approx({"w": hand["w"], "l": hand["l"]}, abs=1e-6)
    assert sum(device.size["w"] for device in drawn.devices) == pytest.approx(hand["total_w"], abs=1e-4)

    # Gate shapes (poly over diffusion) from the flat GDS
    gates = sorted((polygon.bbox() for polygon in (drawn.regions["poly"] & drawn.regions["diff"]).each()),
                   key=lambda box: box.left)
    assert len(gates) == hand["gates"]
    for index, box in enumerate(gates):
        assert box.left * DBU == pytest.approx(hand["first"] + index * hand["pitch"], abs=0.001)
        assert box.width() * DBU == pytest.approx(hand["l"], abs=0.001)
        assert box.height() * DBU == pytest.approx(hand["w"], abs=0.001)


def test_built_stack_runs_through_its_labelled_nodes(built):
    drawn = matching.read_layout(built / f"{CELL}.mag", built / "run" / "chain" / CELL)
    links = sorted((device.x, sorted(device.ends)) for device in drawn.devices)
    assert [ends for _, ends in links] == [["D", "N1"], ["N1", "N2"], ["N2", "N3"], ["N3", "S"]]


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_one_line_a_finger_and_listed_ports(built, cell):
    lines = (built / f"{cell}.spice").read_text().splitlines()
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == HAND[cell]["gates"]
    assert not any(re.search(r"\b(m|mult)\s*=", line, re.I) for line in instances)
    subckt = [line.split() for line in lines if line.startswith(".subckt")]
    ports = [line.split()[0] for line in (built / f"{cell}.ports").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert subckt[0][2:] == ports == ["D", "G", "S", "B"]


# Trim switch study: hand functions, limits and output reading

MODEL = {"u0": 0.03, "ute": 0.0, "toxe": 4e-9, "tnom": 300.0, "epsrox": 3.9}


def test_hand_on_resistance_known_case():
    # mu Cox = 0.03 * 3.9 * 8.854e-12 / 4e-9 = 2.5899e-4 A/V2; W/L 10 and 0.5 V of overdrive give 772.2 ohm
    assert study.hand_on_resistance(5.0, 0.5, 1.2, 0.7, MODEL, 26.85) == pytest.approx(772.2, abs=0.1)


def test_hand_mobility_follows_temperature():
    hot = dict(MODEL, ute=-1.5)
    cold = study.hand_on_resistance(5.0, 0.5, 1.2, 0.7, MODEL, 26.85)
    ratio = study.hand_on_resistance(5.0, 0.5, 1.2, 0.7, hot, 126.85) / cold
    assert ratio == pytest.approx((400.0 / 300.0) ** 1.5, rel=1e-9)


@pytest.mark.parametrize("vth", [1.2, 1.3])
def test_hand_without_overdrive_is_refused(vth):
    with pytest.raises(mismatch.MeasurementError):
        study.hand_on_resistance(5.0, 0.5, 1.2, vth, MODEL, 125.0)


def test_jump_just_inside_and_just_past_five_percent():
    step = 6000.0
    inside = study.jump_share(0.0499 * step / 4, step)
    past = study.jump_share(0.0501 * step / 4, step)
    assert mismatch.within(inside, study.LIMIT) and not mismatch.within(past, study.LIMIT)


def test_jump_of_a_zero_step_is_refused():
    with pytest.raises(mismatch.MeasurementError):
        study.jump_share(50.0, 0.0)


SHOWMOD = """ BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model     x1:nshort_model.6

         u0             0.0291195
       toxe             4.148e-09
        ute              -1.93203
     epsrox                   3.9
       tnom                303.15
"""


def test_read_model_reads_showmod():
    assert study.read_model(SHOWMOD) == {"u0": 0.0291195, "toxe": 4.148e-09, "ute": -1.93203, "epsrox": 3.9,
                                         "tnom": 303.15}


@pytest.mark.parametrize("text", ["", None, SHOWMOD.replace("ute", "uxe"), SHOWMOD + "         u0             0.03\n",
                                  SHOWMOD.replace("303.15", "nan"), SHOWMOD.replace("303.15", "3o3")])
def test_missing_or_garbled_model_output_is_refused(text):
    with pytest.raises(mismatch.MeasurementError):
        study.read_model(text)


def figures(order):
    points = {f"ron_{study.point_tag(volts)}": 30.0 + 100 * volts for volts in study.SOURCE_VOLTAGES}
    names = list(points) if order == "rising" else list(reversed(points))
    switch = {name: points[name] for name in names}
    switch.update({f"unit_{study.point_tag(study.HAND_POINT)}": 740.0, "vth": 0.65})
    return switch


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_summary_takes_the_greatest_resistance_in_either_order(order):
    summary = study.summarise(figures(order), study.read_model(SHOWMOD), 6000.0)
    assert summary["worst"] == {"point": "ron_vs0p45", "ohm": 75.0}
    assert summary["jump_ohm"] == 300.0
    assert summary["jump_share_of_step"] == 0.05 and summary["within_limit"]


def test_recorded_result_agrees_with_its_figures():
    result = json.loads((ROOT / "benches" / "study" / "results" / "trim_switch.json").read_text())
    assert result["generator"] == "benches/study/trim_switch.py"
    assert result["switch"] == {"model": mos.NFET, "w_um": 8.0, "l_um": 0.5, "fingers": 12}
    worst = max(result["on_resistance_ohm"].values())
    assert result["worst"]["ohm"] == worst
    assert result["jump_ohm"] == pytest.approx(4 * worst, abs=0.1)
    assert result["jump_share_of_step"] == pytest.approx(4 * worst / result["step_ohm"], abs=1e-4)
    assert result["jump_share_of_step"] < 0.05 and result["within_limit"]


def test_study_run_against_hand_figure(tmp_path):
    print("running the trim switch study in ngspice, two runs of one thread")
    code = study.main(["--out", str(tmp_path / "decks"), "--results", str(tmp_path)])
    result = json.loads((tmp_path / "trim_switch.json").read_text())
    hand = result["hand_point"]
    print(f"finger at VGS {hand['vgs']} V: {hand['finger_simulated_ohm']} ohm simulated, "
          f"{hand['finger_hand_ohm']} ohm by the square law")
    assert code == 0
    assert 0.85 < hand["simulated_over_hand"] < 1.15
    assert result["on_resistance_ohm"]["ron_vs0p42"] == pytest.approx(hand["finger_simulated_ohm"] / 12, rel=0.01)
