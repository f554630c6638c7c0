"""Resistor string: built cells, matching rules and inputs."""

import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from cliprim import build, magic, matching, sizing
from cliprim.matching import Device, Drawn, Label, MatchError, judge
from cliprim.primitives import core_cells, res_string

from helpers import messages, properties, ring_band, to_dbu

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = "sky130_fd_pr__res_xhigh_po_1p41"
NARROW_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
TWO = "res_string_A2B4_L5p30"
THREE = "res_string_A4B2C1_L3p00"
RF = "res_string_RF_W0p35"
RS = "res_string_RS_L42p40"

# Pitch, unit width and head length in um, as the hand calculation takes them
PITCH = 2.00
WIDTH = 1.41
HEAD = 2.16


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"building {TWO}, {THREE}, {RF} and {RS}")
    assert build.main(["--out", str(out), TWO, THREE, RF, RS]) == 0
    return out


def hand_x(position):
    return position * PITCH + WIDTH / 2


def mean(values):
    return sum(values) / len(values)


# Matching check on the built cells

@pytest.mark.parametrize("cell", [TWO, THREE, RF, RS])
def test_built_cell_passes_matching(built, capsys, cell):
    print(f"matching {cell}")
    assert matching.main([str(built / cell)]) == 0
    assert f"MATCH PASS {cell}" in capsys.readouterr().out


# Hand calculation against the measured layout

HAND = {
    TWO: {"length": 5.30, "positions": {"A": [2, 5], "B": [1, 3, 4, 6]}, "taps": {"TA1": (2, 5), "TB2": (3, 4)}},
    THREE: {"length": 3.00, "positions": {"A": [1, 3, 5, 7], "B": [2, 6], "C": [4]},
            "taps": {"TA2": (3, 5), "TB1": (2, 6)}},
}


@pytest.mark.parametrize("cell", [TWO, THREE])
def test_measured_centroids_and_taps_match_hand_calculation(built, cell):
    hand = HAND[cell]
    count = sum(len(positions) for positions in hand["positions"].values()) + 2
    centre = ((count - 1) * PITCH + WIDTH) / 2
    body_y = HEAD + (hand["length"] - 0.16) / 2
    assert centre == pytest.approx({TWO: 7.705, THREE: 8.705}[cell], abs=1e-9)
    print(f"extracting {cell}")
    drawn = matching.read_layout(built / f"{cell}.mag", built / "run" / "hand" / cell)

    # Units on the pitch, each resistor's chain of nets from its first port
    units = sorted(drawn.devices, key=lambda device: device.x)
    assert [device.x for device in units] == pytest.approx([hand_x(position) for position in range(count)], abs=0.005)
    assert all(device.y == pytest.approx(body_y, abs=0.005) for device in units)
    for name, positions in hand["positions"].items():
        joined = [index for index, device in enumerate(units) if device.ends & {f"R{name}1", f"R{name}2"}]
        assert joined[0] == positions[0] and joined[-1] == positions[-1]
        xs = [units[position].x for position in positions]
        assert mean(xs) == pytest.approx(centre, abs=0.005)
        assert mean(xs) == pytest.approx(mean([hand_x(position) for position in positions]), abs=0.005)

    # Each tap joins the two units of the hand's boundary, and its label sits half a pitch past the left one
    for net, (left, right) in hand["taps"].items():
        on = [index for index, device in enumerate(units) if net in device.ends]
        assert on == [left, right]
        label = [item for item in drawn.labels if item.text == net]
        assert len(label) == 1 and label[0].layer == "met2"
        assert label[0].x == pytest.approx(hand_x(left) + PITCH / 2, abs=0.005)


# Netlist, port list and record

@pytest.mark.parametrize("cell", [TWO, THREE])
def test_netlist_repeats_one_unit_with_only_l(built, cell):
    hand = HAND[cell]
    lines = (built / f"{cell}.spice").read_text().splitlines()
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == sum(len(positions) for positions in hand["positions"].values()) + 2
    for line in instances:
        words = line.split()
        assert words[4] == MODEL and words[5:] == [f"l={hand['length']:.2f}"]
        assert words[3] == "VSS"
    assert not any(re.search(r"\b(m|mult|w)\s*=", line, re.I) for line in instances)
    assert sum(line.split()[1:3] == ["VSS", "VSS"] for line in instances) == 2

    subckt = [line.split() for line in lines if line.startswith(".subckt")]
    ports = [line.split()[0] for line in (built / f"{cell}.ports").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert subckt[0][2:] == ports
    assert ports[-1] == "VSS" and set(hand["taps"]) <= set(ports)


@pytest.mark.parametrize("cell", [TWO, THREE])
def test_record_is_palindromic_with_end_dummies(built, cell):
    record = matching.load_record(built / f"{cell}.match.json")
    order = record["order"]
    assert order == order[::-1]
    assert order[0] == order[-1] == "D" and record["dummies"]["count"] == 2
    for name, resistor in record["resistors"].items():
        assert [position for position, role in enumerate(order) if role == name] == HAND[cell]["positions"][name]
        assert resistor["centroid_um"][0] == pytest.approx(hand_x((len(order) - 1) / 2), abs=1e-9)
    assert {tap["net"]: tuple(tap["between"]) for tap in record["taps"]} == HAND[cell]["taps"]


def test_core_unit_value_matches_hand_calculation(tmp_path):
    # Hand value: 2000 ohm/sq over 5.30 um by 1.41 um, plus the generator's 188.2 ohm for each head
    hand = 2000 * res_string.CORE_LENGTH / WIDTH + 2 * 188.2
    assert hand == pytest.approx(7894, abs=1)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    deck = tmp_path / "unit.sp"
    deck.write_text(f"""* one core unit of {MODEL} at tt, written by tests/test_res_string.py
.lib {Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"} tt
V1 a 0 1
X1 a 0 0 {MODEL} l={res_string.CORE_LENGTH:.2f}
.control
set num_threads=1
op
print -1/i(V1)
.endc
.end
""")
    print("simulating one core unit in ngspice")
    done = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    found = re.search(r"-1/i\(v1\) = (\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    value = float(found[1])
    print(f"unit: {value:.0f} ohm, hand {hand:.0f} ohm")
    assert value == pytest.approx(hand, rel=0.02)
    assert value == pytest.approx(8000, rel=0.03)


# Orders that can share a centroid

@pytest.mark.parametrize("units", [{"A": 2, "B": 4}, {"A": 4, "B": 2, "C": 1}, {"A": 3, "B": 6}, {"A": 8, "B": 8},
                                   {"A": 1, "B": 2, "C": 2, "E": 4}])
def test_order_shares_every_centroid(units):
    plan = res_string.order(units)
    assert plan == plan[::-1] and plan[0] == plan[-1] == "D"
    middle = (len(plan) - 1) / 2
    for name, count in units.items():
        positions = [position for position, role in enumerate(plan) if role == name]
        assert len(positions) == count
        assert mean(positions) == pytest.approx(middle)


@pytest.mark.parametrize("units, taps, message", [
    ({"A": 3, "B": 1}, [], "odd unit counts"),
    ({}, [], "at least one resistor"),
    ({"A": 0, "B": 2}, [], "at least 1"),
    ({"A": 2, "B": 2}, [("A", 2)], "not a boundary"),
    ({"A": 2, "B": 2}, [("C", 1)], "not a boundary"),
    ({"A": 2, "B": 2}, [("A", 1), ("A", 1)], "twice"),
    ({"A": 2, "D": 2}, [], "resistor name"),
    ({"A": 2, "B": 2}, [], "under the kit's 0.50 um"),
])
def test_build_refuses_what_cannot_share_a_centroid(tmp_path, units, taps, message):
    length = 0.49 if "0.50" in message else 3.0
    with pytest.raises(ValueError, match=message):
        res_string.build(tmp_path, units, length, taps)


# Hand-made layouts for the rules

def make(units, length, taps, width=res_string.WIDTH):
    plan = res_string.order(units)
    drawn = res_string.draw(magic.Layout("x"), plan, length, taps, res_string.UNITS[width])
    return plan, drawn["record"], drawn["nodes"]


@pytest.fixture
def three():
    return make({"A": 4, "B": 2, "C": 1}, 3.00, [("A", 2), ("B", 1)])


def body_box(record, position, width=None, length=None):
    """The body marker of one unit from the record's left edge, as wide as the record's unit unless width is given."""
    x, y = record["units"][position]["centre_um"]
    left = x - record["unit"]["w_um"] / 2
    width = record["unit"]["w_um"] if width is None else width
    length = record["unit"]["body_um"] if length is None else length
    return db.Box(*to_dbu([left, y - length / 2, left + width, y + length / 2]))


def clean_drawn(plan, record, nodes, rename=None):
    """One device per unit, wired from the nodes of each chain; rename moves a net name to another node."""
    body = record["unit"]["body_um"]
    ends = {}
    for name, nets in nodes.items():
        nets = [(rename or {}).get((name, index), net) for index, net in enumerate(nets)]
        positions = [position for position, role in enumerate(plan) if role == name]
        for step, position in enumerate(positions):
            ends[position] = (nets[step], nets[step + 1])
    devices = []
    for unit in record["units"]:
        first, second = ends.get(unit["position"], ("VSS", "VSS"))
        x, y = unit["centre_um"]
        devices.append(Device(record["model"], x, y, {"bulk": "VSS", "body": f"b{unit['position']}", "end1": first,
                                                      "end2": second}, {"l": body}))
    ring = record["rings"][0]
    inner, outer = ring["inner_um"], ring["outer_um"]
    labels = [Label("VSS", "met1", (outer[0] + outer[2]) / 2, (outer[1] + inner[1]) / 2)]
    labels += [Label(tap["net"], "met2", tap["boundary_um"], outer[3] + 1.0) for tap in record["taps"]]
    regions = {layer: ring_band(ring) for layer in ring["layers"] + ["licon", "mcon"]}
    regions["polyres"] = db.Region([body_box(record, position) for position in range(len(plan))])
    return Drawn(devices, regions, labels)


def shifted(drawn, net, dx):
    devices = [dataclasses.replace(device, x=device.x + dx) if net in device.ends else device for device in drawn.devices]
    return dataclasses.replace(drawn, devices=devices)


def replaced(drawn, position, **changes):
    devices = list(drawn.devices)
    devices[position] = dataclasses.replace(devices[position], **changes)
    return dataclasses.replace(drawn, devices=devices)


def test_clean_layout_has_no_findings(three):
    assert judge(three[1], clean_drawn(*three)) == []


# Centroid tolerance, on the one unit of C

def test_unit_just_past_tolerance_fails(three):
    plan, record, nodes = three
    tolerance = record["centroid_tolerance_um"]
    findings = judge(record, shifted(clean_drawn(*three), "RC1", tolerance * 1.1))
    assert "centroid" in properties(findings)
    assert any(message.startswith("C lies at") for message in messages(findings, "centroid"))


def test_unit_just_inside_tolerance_passes(three):
    plan, record, nodes = three
    tolerance = record["centroid_tolerance_um"]
    assert judge(record, shifted(clean_drawn(*three), "RC1", tolerance * 0.9)) == []


# Unequal centroids, with the record's resistors in either order

@pytest.mark.parametrize("moved, other", [("A", "B"), ("B", "A")])
def test_unequal_centroids_fail_in_either_order(moved, other):
    plan, record, nodes = make({"A": 2, "B": 4}, 5.30, [("A", 1), ("B", 2)])
    swapped = dict(record, resistors=dict(reversed(list(record["resistors"].items()))),
                   common_centroid=list(reversed(record["common_centroid"])))
    assert list(swapped["resistors"]) == ["B", "A"]

    # Each resistor stays inside the tolerance of the record, but the two lie 0.011 um apart
    drawn = clean_drawn(plan, record, nodes)
    step = {moved: 0.005, other: -0.006}
    devices = [dataclasses.replace(device, x=device.x + next(dx for name, dx in step.items()
                                                              if device.ends & set(nodes[name])))
               if device.ends != {"VSS"} else device for device in drawn.devices]
    drawn = dataclasses.replace(drawn, devices=devices)
    for findings, first, second in ((judge(record, drawn), "A", "B"), (judge(swapped, drawn), "B", "A")):
        assert messages(findings, "centroid") == [f"{first} and {second} centroids are 0.011 um apart; tolerance 0.01 um"]
        assert properties(findings) == {"centroid"}


@pytest.mark.parametrize("moved, other", [("A", "B"), ("B", "A")])
def test_centroids_just_inside_tolerance_apart_pass(moved, other):
    plan, record, nodes = make({"A": 2, "B": 4}, 5.30, [("A", 1), ("B", 2)])
    drawn = clean_drawn(plan, record, nodes)
    step = {moved: 0.004, other: -0.005}
    devices = [dataclasses.replace(device, x=device.x + next(dx for name, dx in step.items()
                                                              if device.ends & set(nodes[name])))
               if device.ends != {"VSS"} else device for device in drawn.devices]
    assert judge(record, dataclasses.replace(drawn, devices=devices)) == []


@pytest.mark.parametrize("moved", ["A", "B"])
def test_one_resistor_off_the_record_fails_in_either_order(moved):
    plan, record, nodes = make({"A": 2, "B": 4}, 5.30, [("A", 1), ("B", 2)])
    swapped = dict(record, resistors=dict(reversed(list(record["resistors"].items()))),
                   common_centroid=list(reversed(record["common_centroid"])))
    drawn = clean_drawn(plan, record, nodes)
    devices = [dataclasses.replace(device, x=device.x + 0.5) if device.ends & set(nodes[moved]) else device
               for device in drawn.devices]
    drawn = dataclasses.replace(drawn, devices=devices)
    for findings in (judge(record, drawn), judge(swapped, drawn)):
        found = messages(findings, "centroid")
        assert any(message.startswith(f"{moved} lies at") for message in found)
        assert any("0.500 um apart" in message for message in found)
        assert len(found) == 2


# Taps

@pytest.mark.parametrize("after", [1, 3])
def test_tap_one_boundary_off_fails(three, after):
    plan, record, nodes = three
    rename = {("A", 2): "A_2", ("A", after): "TA2"}
    findings = judge(record, clean_drawn(plan, record, nodes, rename))
    assert properties(findings) == {"tap"}
    assert messages(findings, "tap") == [f"TA2 lies after unit {after} of A (positions "
                                         f"{[1, 3, 5, 7][after - 1]} and {[1, 3, 5, 7][after]}), the record says "
                                         "after unit 2 (positions 3 and 5)"]


def test_tap_without_its_label_fails(three):
    plan, record, nodes = three
    drawn = clean_drawn(*three)
    drawn = dataclasses.replace(drawn, labels=[label for label in drawn.labels if label.text != "TB1"])
    assert messages(judge(record, drawn), "tap") == ["no metal label TB1"]


def test_tap_on_another_resistor_fails(three):
    plan, record, nodes = three
    rename = {("B", 1): "B_1", ("A", 1): "TB1"}
    findings = judge(record, clean_drawn(plan, record, nodes, rename))
    assert "TB1 is not a node between two units of B" in messages(findings, "tap")


# Dummies

def test_one_dummy_rewired_fails(three):
    plan, record, nodes = three
    drawn = clean_drawn(*three)
    drawn = replaced(drawn, 0, nets=dict(drawn.devices[0].nets, end2="NX"))
    findings = judge(record, drawn)
    assert messages(findings, "dummy count") == ["1 dummies with both ends on VSS, the record says 2"]
    assert any("position 0 is D" in message for message in messages(findings, "order"))


def test_third_dummy_fails(three):
    plan, record, nodes = three
    drawn = clean_drawn(*three)
    drawn = replaced(drawn, 4, nets=dict(drawn.devices[4].nets, end1="VSS", end2="VSS"))
    findings = judge(record, drawn)
    assert messages(findings, "dummy count")[0].startswith("3 dummies")
    assert "C: no unit joins RC1" in messages(findings, "order")


# Unit size

@pytest.mark.parametrize("step, fails", [(0.005, True), (-0.005, True), (0.002, False), (-0.002, False)])
def test_unit_length_one_grid_step_off(three, step, fails):
    plan, record, nodes = three
    drawn = replaced(clean_drawn(*three), 6, size={"l": record["unit"]["body_um"] + step})
    findings = judge(record, drawn)
    assert properties(findings) == ({"unit"} if fails else set())


def test_unit_of_another_width_fails(three):
    plan, record, nodes = three
    drawn = replaced(clean_drawn(*three), 6, model="sky130_fd_pr__res_xhigh_po_0p69")
    findings = judge(record, drawn)
    assert any("sky130_fd_pr__res_xhigh_po_0p69" in message for message in messages(findings, "unit"))
    assert "order" in properties(findings)


def test_unit_without_length_is_an_error(three):
    plan, record, nodes = three
    with pytest.raises(MatchError, match="no length"):
        judge(record, replaced(clean_drawn(*three), 6, size={}))


# Order

def test_two_units_swapped_fail_order(three):
    plan, record, nodes = three
    drawn = clean_drawn(*three)
    devices = list(drawn.devices)
    devices[1], devices[2] = (dataclasses.replace(devices[2], x=devices[1].x),
                              dataclasses.replace(devices[1], x=devices[2].x))
    findings = judge(record, dataclasses.replace(drawn, devices=devices))
    assert "order" in properties(findings)
    assert "the unit at position 1 is A in the record but is wired as B" in messages(findings, "order")


@pytest.mark.parametrize("where", ["stray first", "stray second"])
def test_second_unit_on_a_node_fails_in_either_order(three, where):
    plan, record, nodes = three
    drawn = clean_drawn(*three)
    stray = dataclasses.replace(drawn.devices[1], nets=dict(drawn.devices[1].nets, end2="NX"))
    devices = list(drawn.devices)
    devices.insert(1 if where == "stray first" else 2, stray)
    findings = judge(record, dataclasses.replace(drawn, devices=devices))
    assert any("branches at RA1" in message for message in messages(findings, "order"))


def test_missing_unit_breaks_the_chain(three):
    plan, record, nodes = three
    drawn = clean_drawn(*three)
    drawn = dataclasses.replace(drawn, devices=[device for index, device in enumerate(drawn.devices) if index != 5])
    found = messages(judge(record, drawn), "order")
    assert "no unit at position 5 (10.705, 3.580)" in found
    assert "A: the chain from RA1 ends at TA2 after 2 units, short of RA2" in found


# Records and layouts that the check cannot read

def good_record():
    plan, record, nodes = make({"A": 4, "B": 2, "C": 1}, 3.00, [("A", 2), ("B", 1)])
    return {"cell": THREE, "version": 1, **record}


def write_record(folder, record):
    (folder / f"{THREE}.match.json").write_text(json.dumps(record, indent=1) + "\n")


def run_check(folder, capsys):
    code = matching.main([str(folder / THREE)])
    return code, capsys.readouterr().out


GARBLES = {
    "no taps": lambda record: record.pop("taps"),
    "no body length": lambda record: record["unit"].pop("body_um"),
    "string tolerance": lambda record: record.update(centroid_tolerance_um="0.01"),
    "resistor missing": lambda record: record["resistors"].pop("B"),
    "no resistor": lambda record: record["resistors"].clear(),
    "unknown resistor in order": lambda record: record["order"].__setitem__(1, "E"),
    "order longer than row": lambda record: record["order"].append("D"),
    "unit off the row": lambda record: record["units"][3]["centre_um"].__setitem__(0, 6.71),
    "dummy count": lambda record: record["dummies"].update(count=3),
    "tap past the last unit": lambda record: record["taps"][1].update(after_unit=2),
    "tap between another resistor": lambda record: record["taps"][0].update(between=[2, 6]),
    "tap boundary": lambda record: record["taps"][0].update(boundary_um=7.705),
    "one port": lambda record: record["resistors"]["A"].update(ports=["RA1"]),
    "string centroid": lambda record: record["resistors"]["C"].update(centroid_um=["8.705", 3.58]),
    "no ring box": lambda record: record["rings"][0].pop("inner_um"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_record_is_an_error(tmp_path, capsys, garble):
    record = good_record()
    GARBLES[garble](record)
    write_record(tmp_path, record)
    code, out = run_check(tmp_path, capsys)
    assert code == 2, out
    assert f"MATCH ERROR {THREE}" in out


def test_built_layout_with_a_broken_rect_is_an_error(built, tmp_path, capsys):
    shutil.copy(built / f"{THREE}.match.json", tmp_path)
    lines = (built / f"{THREE}.mag").read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("<< xpolycontact >>")) + 1
    lines[index] = "rect 0 1460 zz 892"
    (tmp_path / f"{THREE}.mag").write_text("\n".join(lines) + "\n")
    print("extracting the built layout with one broken rect line")
    code, out = run_check(tmp_path, capsys)
    assert code == 2 and "format error" in out


# Extraction lines of a resistor

RES_LINE = ('device rsubckt sky130_fd_pr__res_xhigh_po_1p41 2800 432 2801 433 l=1028 "VSS" "a_2800_432#" 0 0 '
            '"TA1" 564 121824,1428 "RA2" 0 0')


def test_parse_ext_reads_a_resistor_line():
    devices = matching.parse_ext(f"tech sky130A\n{RES_LINE}\n", 0.005)
    assert len(devices) == 1
    assert devices[0].ends == frozenset({"TA1", "RA2"}) and devices[0].nets["bulk"] == "VSS"
    assert devices[0].size["l"] == pytest.approx(5.14)
    assert devices[0].x == pytest.approx(14.0)


def test_parse_ext_refuses_a_resistor_line_with_two_terminals():
    line = RES_LINE.rsplit(' "RA2"', 1)[0]
    with pytest.raises(MatchError, match="2 terminals"):
        matching.parse_ext(f"tech sky130A\n{line}\n", 0.005)


# Narrow unit and the single-resistor cells

RF_TARGET = 32e6
RF_CURRENT = 10e-9

# Current crowding term of the combined models for units narrower than 0.69 um
CROWDING = 0.0672
CROWDING_WIDTH = 0.69


def run_ngspice(work, name, lines):
    """Runs one deck in batch on one thread; returns each printed value by its name."""
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    done = subprocess.run([ngspice, "-b", deck.name], capture_output=True, text=True, cwd=work,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M))
    assert values, done.stdout + done.stderr
    return {key: float(value) for key, value in values.items()}


def tt_header():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return [f".lib {sizing.library_path()} tt"]


def narrow_hand(length):
    """Body and heads of one 0.35 um unit, from the sheet resistance and head figure of the combined models."""
    width = res_string.NARROW - sizing.COMBINED_WIDTH_LOSS - CROWDING * (CROWDING_WIDTH - res_string.NARROW)
    body = sizing.COMBINED_SHEET_OHM["typical"] * (length - sizing.COMBINED_LENGTH_LOSS) / width
    head = sizing.COMBINED_HEAD_OHM_UM / (width + sizing.COMBINED_HEAD_WIDTH)
    return body + 2 * head


def test_models_state_the_narrow_terms():
    folder = sizing.library_path().parent
    print(f"reading the resistor models under {folder}")
    body = re.sub(r"\s+", " ", (folder / "continuous" / "models_resistors.spice").read_text())
    assert "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}" in body
    assert "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}" in body
    wrapper = re.sub(r"\s+", " ", (folder / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text())
    assert f"x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w={res_string.NARROW} mult=mult" in wrapper


def test_narrow_unit_value_matches_hand_calculation(tmp_path):
    hand = narrow_hand(core_cells.RF_LENGTH)
    print(f"simulating one {NARROW_MODEL} unit of {core_cells.RF_LENGTH} um at tt, 27 C")
    values = run_ngspice(tmp_path, "narrow", [
        f"* one {NARROW_MODEL} unit at tt, written by tests/test_res_string.py", *tt_header(),
        f"I1 0 a {RF_CURRENT}", f"X1 a 0 0 {NARROW_MODEL} l={core_cells.RF_LENGTH:.2f}",
        ".control", "set num_threads=1", "op", f"print v(a)/{RF_CURRENT}", ".endc", ".end"])
    value = next(iter(values.values()))
    print(f"unit: {value:.0f} ohm, hand {hand:.0f} ohm")
    assert value == pytest.approx(hand, rel=0.02)


def test_filter_resistor_total_at_tt(built, tmp_path):
    print(f"simulating {RF} at tt, 27 C, {RF_CURRENT * 1e9:.0f} nA")
    values = run_ngspice(tmp_path, "rf", [
        f"* {RF} at tt, written by tests/test_res_string.py", *tt_header(), f".include {built / f'{RF}.spice'}",
        f"I1 0 a {RF_CURRENT}", f"X1 a 0 0 {RF}",
        ".control", "set num_threads=1", "op", f"print v(a)/{RF_CURRENT}", ".endc", ".end"])
    total = next(iter(values.values()))
    hand = core_cells.RF_UNITS * narrow_hand(core_cells.RF_LENGTH)
    print(f"{RF}: {total / 1e6:.3f} Mohm, hand {hand / 1e6:.3f} Mohm, target {RF_TARGET / 1e6:.0f} Mohm")
    assert total == pytest.approx(RF_TARGET, rel=0.03)
    assert total == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("cell, model, count, length", [
    (RF, NARROW_MODEL, core_cells.RF_UNITS, core_cells.RF_LENGTH),
    (RS, MODEL, core_cells.RS_UNITS, core_cells.RS_LENGTH),
])
def test_single_resistor_cell_netlist_and_record(built, cell, model, count, length):
    lines = (built / f"{cell}.spice").read_text().splitlines()
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) == count + 2
    assert all(words[3:] == ["VSS", model, f"l={length:.2f}"] for words in instances)
    assert sum(words[1:3] == ["VSS", "VSS"] for words in instances) == 2
    nets = [words[1:3] for words in instances if words[0].startswith("XA")]
    assert nets[0][0] == "RA1" and nets[-1][1] == "RA2"
    assert all(nets[index][1] == nets[index + 1][0] for index in range(count - 1))
    assert [line.split()[2:] for line in lines if line.startswith(".subckt")] == [["RA1", "RA2", "VSS"]]

    record = matching.load_record(built / f"{cell}.match.json")
    width = float(model[-4:].replace("p", "."))
    print(f"{cell}: {record['unit']}, pitch {record['row']['pitch_um']} um")
    assert record["model"] == model and record["unit"]["w_um"] == width
    assert record["order"] == ["D"] + ["A"] * count + ["D"]
    assert record["common_centroid"] == [] and list(record["resistors"]) == ["A"]
    assert record["row"]["pitch_um"] == res_string.UNITS[width].pitch


def test_width_names_the_model():
    assert res_string.UNITS[res_string.WIDTH].model == MODEL
    assert res_string.UNITS[res_string.NARROW].model == NARROW_MODEL
    assert res_string.cell_name({"A": 3}, 12.5, res_string.NARROW) == "res_string_A3_L12p50_W0p35"
    assert res_string.cell_name({"A": 2, "B": 4}, 5.30) == TWO


def test_build_refuses_a_width_without_kit_geometry(tmp_path):
    with pytest.raises(ValueError, match="no unit of width 0.69"):
        res_string.build(tmp_path, {"A": 2}, 5.0, width=0.69)


@pytest.mark.parametrize("units, plan", [({"A": 1}, ["D", "A", "D"]), ({"A": 4}, ["D", "A", "A", "A", "A", "D"]),
                                         ({"A": 3}, ["D", "A", "A", "A", "D"])])
def test_single_resistor_order_keeps_end_dummies(units, plan):
    assert res_string.order(units) == plan


# Rules on a single narrow resistor

@pytest.fixture
def single():
    return make({"A": 5}, 10.00, [], res_string.NARROW)


def with_body(drawn, record, position, width=None, length=None):
    """Redraws the body marker of one unit."""
    boxes = [body_box(record, index, *((width, length) if index == position else (None, None)))
             for index in range(len(record["units"]))]
    return dataclasses.replace(drawn, regions=dict(drawn.regions, polyres=db.Region(boxes)))


def test_single_clean_layout_has_no_findings(single):
    plan, record, nodes = single
    assert plan == ["D", "A", "A", "A", "A", "A", "D"]
    assert judge(record, clean_drawn(*single)) == []


@pytest.mark.parametrize("step, fails", [(0.003, True), (-0.003, True), (0.002, False), (-0.002, False)])
def test_unit_width_just_past_tolerance(single, step, fails):
    plan, record, nodes = single
    drawn = with_body(clean_drawn(*single), record, 3, width=res_string.NARROW + step)
    findings = judge(record, drawn)
    print([str(finding) for finding in findings])
    if fails:
        assert messages(findings, "width") == [f"the unit at (3.175, 7.080) is {res_string.NARROW + step:.3f} um wide "
                                               "at its widest, the record's unit 0.350 um"]
        assert properties(findings) == {"width"}
    else:
        assert findings == []


def test_body_narrowed_over_most_of_its_length_fails_on_average(single):
    plan, record, nodes = single
    drawn = clean_drawn(*single)
    x, y = record["units"][2]["centre_um"]
    body = record["unit"]["body_um"]
    narrow = db.Box(*to_dbu([x - 0.175, y - body / 2, x + 0.170, y + body / 2]))
    wide = db.Box(*to_dbu([x - 0.175, y - 0.5, x + 0.175, y + 0.5]))
    boxes = [body_box(record, index) for index in range(len(plan)) if index != 2] + [narrow, wide]
    drawn = dataclasses.replace(drawn, regions=dict(drawn.regions, polyres=db.Region(boxes)))
    found = messages(judge(record, drawn), "width")
    print(found)
    assert len(found) == 1 and found[0].endswith("um wide on average, the record's unit 0.350 um")
    average = float(re.search(r"is (\S+) um wide", found[0])[1])
    assert average == pytest.approx(0.345 + 0.005 * 1.0 / (body - 0.02), abs=0.0006)


def test_unit_without_a_body_shape_fails(single):
    plan, record, nodes = single
    drawn = clean_drawn(*single)
    boxes = [body_box(record, index) for index in range(len(plan)) if index != 4]
    drawn = dataclasses.replace(drawn, regions=dict(drawn.regions, polyres=db.Region(boxes)))
    assert messages(judge(record, drawn), "width") == ["no single body shape holds the unit at (4.175, 7.080)"]


def test_layout_read_without_the_body_layer_is_an_error(single):
    plan, record, nodes = single
    drawn = clean_drawn(*single)
    regions = {layer: region for layer, region in drawn.regions.items() if layer != "polyres"}
    with pytest.raises(MatchError, match="resistor body layer"):
        judge(record, dataclasses.replace(drawn, regions=regions))


def test_single_unit_of_the_wide_model_fails(single):
    plan, record, nodes = single
    drawn = replaced(clean_drawn(*single), 3, model=MODEL)
    findings = judge(record, drawn)
    assert f"a {MODEL} at (3.175, 7.080) is not of the record's model" in messages(findings, "unit")
    assert "A: the chain from RA1 ends at A_2 after 2 units, short of RA2" in messages(findings, "order")


def test_single_unit_length_off_fails(single):
    plan, record, nodes = single
    drawn = replaced(clean_drawn(*single), 2, size={"l": record["unit"]["body_um"] + 0.005})
    assert properties(judge(record, drawn)) == {"unit"}


def test_single_dummy_rewired_fails(single):
    plan, record, nodes = single
    drawn = clean_drawn(*single)
    drawn = replaced(drawn, 6, nets=dict(drawn.devices[6].nets, end1="NX"))
    findings = judge(record, drawn)
    assert messages(findings, "dummy count") == ["1 dummies with both ends on VSS, the record says 2"]


def test_single_units_swapped_with_a_dummy_fail_order(single):
    plan, record, nodes = single
    drawn = clean_drawn(*single)
    devices = list(drawn.devices)
    devices[0], devices[1] = (dataclasses.replace(devices[1], x=devices[0].x),
                              dataclasses.replace(devices[0], x=devices[1].x))
    found = messages(judge(record, dataclasses.replace(drawn, devices=devices)), "order")
    assert "the unit at position 0 is D in the record but is wired as A" in found
    assert "the unit at position 1 is A in the record but is wired as D" in found


def test_single_missing_unit_fails_order(single):
    plan, record, nodes = single
    drawn = clean_drawn(*single)
    drawn = dataclasses.replace(drawn, devices=[device for index, device in enumerate(drawn.devices) if index != 5])
    found = messages(judge(record, drawn), "order")
    assert "no unit at position 5 (5.175, 7.080)" in found


def test_single_ring_missing_fails(single):
    plan, record, nodes = single
    drawn = clean_drawn(*single)
    regions = dict(drawn.regions, met1=db.Region())
    assert "ring" in properties(judge(record, dataclasses.replace(drawn, regions=regions)))


# Records whose width is garbled or missing

def narrow_record():
    plan, record, nodes = make({"A": 5}, 10.00, [], res_string.NARROW)
    return {"cell": THREE, "version": 1, **record}


WIDTH_GARBLES = {
    "width missing": lambda record: record["unit"].pop("w_um"),
    "width as text": lambda record: record["unit"].update(w_um="0.35"),
    "width zero": lambda record: record["unit"].update(w_um=0),
    "width of another model": lambda record: record["unit"].update(w_um=0.69),
    "wide model on a narrow unit": lambda record: record.update(model=MODEL),
    "generic model": lambda record: record.update(model="sky130_fd_pr__res_xhigh_po"),
}


def test_narrow_record_reads(tmp_path):
    write_record(tmp_path, narrow_record())
    assert matching.load_record(tmp_path / f"{THREE}.match.json")["unit"]["w_um"] == res_string.NARROW


@pytest.mark.parametrize("garble", sorted(WIDTH_GARBLES))
def test_garbled_width_is_an_error(tmp_path, capsys, garble):
    record = narrow_record()
    WIDTH_GARBLES[garble](record)
    write_record(tmp_path, record)
    code, out = run_check(tmp_path, capsys)
    print(out)
    assert code == 2, out
    assert f"MATCH ERROR {THREE}" in out


# Planted narrowed unit of R_F

def test_narrowed_unit_fails_only_on_width(tmp_path):
    shutil.copytree(ROOT / "cliprim", tmp_path / "cliprim", ignore=shutil.ignore_patterns("__pycache__"))
    with open(ROOT / "tests" / "faults" / "res_rf_unit_narrowed.patch") as patch:
        planted = subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=patch, capture_output=True, text=True)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    print(f"building {RF} with one unit narrowed")
    built = subprocess.run([sys.executable, "-m", "cliprim.build", "--out", "build", RF], cwd=tmp_path,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    checked = subprocess.run([sys.executable, "-m", "cliprim.matching", f"build/{RF}"], cwd=tmp_path,
                             capture_output=True, text=True)
    print(checked.stdout)
    assert checked.returncode == 1
    assert [line for line in checked.stdout.splitlines() if line.startswith("  fail")] == [
        "  fail width: the unit at (5.175, 51.380) is 0.345 um wide at its widest, the record's unit 0.350 um"]
    assert f"MATCH FAIL {RF}: width" in checked.stdout
