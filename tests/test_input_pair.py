"""Input pair cells and their matching rules."""

import dataclasses
import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from cliprim import build, magic, matching
from cliprim.matching import Device, Drawn, Label, MatchError, judge
from cliprim.matching import input_pair as pair_judge
from cliprim.primitives import input_pair

CASES = Path(__file__).resolve().parent / "cases"
DBU = 0.001
CELLS = [input_pair.cell_name(kind) for kind in input_pair.SIZES]

# Pitch in x and y and unit W and L in um, as the hand calculation takes them
HAND = {"input_pair_lvt_amp": (3.44, 6.60, 5.0, 2.0), "input_pair_lvt_small": (2.44, 3.60, 2.0, 1.0)}


def plan_of(lower, upper):
    plan = [["D"] * 6 for _ in range(4)]
    plan[1][1:5], plan[2][1:5] = list(lower), list(upper)
    return plan


def record_of(plan=None):
    return input_pair.draw(magic.Layout("x"), 5.0, 2.0, plan or input_pair.roles())


@pytest.fixture
def record():
    return record_of()


def to_dbu(values):
    return [round(value / DBU) for value in values]


def ring_band(ring):
    return db.Region(db.Box(*to_dbu(ring["outer_um"]))) - db.Region(db.Box(*to_dbu(ring["inner_um"])))


def unit_device(record, unit, size=None, **nets):
    role = unit["device"]
    if role == "D":
        wiring = dict.fromkeys(("gate", "source", "drain", "bulk"), "W")
    else:
        device = record["devices"][role]
        wiring = {"gate": device["gate"], "source": "S", "drain": device["drain"], "bulk": "W"}
    wiring.update(nets)
    x, y = unit["centre_um"]
    return Device(record["model"], x, y, wiring, size or {"w": record["unit"]["w_um"], "l": record["unit"]["l_um"]})


def clean_drawn(record):
    ring = record["rings"][0]
    devices = [unit_device(record, unit) for unit in record["units"]]
    regions = {layer: ring_band(ring) for layer in ring["layers"] + ["licon", "mcon"]}
    inner, outer = ring["inner_um"], ring["outer_um"]
    label = Label(ring["net"], "met1", (outer[0] + outer[2]) / 2, (outer[1] + inner[1]) / 2)
    return Drawn(devices, regions, [label])


def index_of(record, row, col):
    return next(index for index, unit in enumerate(record["units"]) if (unit["row"], unit["col"]) == (row, col))


def rewired(record, drawn, row, col, size=None, **nets):
    devices = list(drawn.devices)
    index = index_of(record, row, col)
    devices[index] = unit_device(record, record["units"][index], size, **nets)
    return dataclasses.replace(drawn, devices=devices)


def shifted(drawn, gate, dx, dy=0.0):
    devices = [dataclasses.replace(device, x=device.x + dx, y=device.y + dy) if device.nets["gate"] == gate else device
               for device in drawn.devices]
    return dataclasses.replace(drawn, devices=devices)


def nudged(record, drawn, row, col, dx):
    devices = list(drawn.devices)
    index = index_of(record, row, col)
    devices[index] = dataclasses.replace(devices[index], x=devices[index].x + dx)
    return dataclasses.replace(drawn, devices=devices)


def properties(findings):
    return {finding.property for finding in findings}


def messages(findings, name):
    return [finding.message for finding in findings if finding.property == name]


# Clean layout

def test_clean_layout_has_no_findings(record):
    assert record["dummies"]["count"] == 16
    assert judge(record, clean_drawn(record)) == []


def test_pattern_is_abba_over_baab():
    plan = input_pair.roles()
    assert ["".join(line) for line in plan] == ["DDDDDD", "DBAABD", "DABBAD", "DDDDDD"]


# Centroid tolerance

def test_pair_device_just_past_tolerance_fails_centroid(record):
    tolerance = record["centroid_tolerance_um"]
    findings = judge(record, shifted(clean_drawn(record), "INP", tolerance * 1.1))
    assert any(message.startswith("A lies at") for message in messages(findings, "centroid"))
    assert any("um apart" in message for message in messages(findings, "centroid"))


def test_pair_device_just_inside_tolerance_passes(record):
    tolerance = record["centroid_tolerance_um"]
    assert judge(record, shifted(clean_drawn(record), "INP", tolerance * 0.9)) == []


def test_unit_just_off_its_place_fails_grid(record):
    tolerance = record["centroid_tolerance_um"]
    findings = judge(record, nudged(record, clean_drawn(record), 2, 1, tolerance * 1.1))
    assert any(message.startswith("no unit at row 2 col 1") for message in messages(findings, "grid"))


def test_unit_just_inside_its_place_passes(record):
    tolerance = record["centroid_tolerance_um"]
    assert judge(record, nudged(record, clean_drawn(record), 2, 1, tolerance * 0.9)) == []


# Unequal centroids, with the record's devices in either order

@pytest.mark.parametrize("role", ["A", "B"])
def test_unequal_centroids_fail_in_either_order(record, role):
    gate = record["devices"][role]["gate"]
    drawn = shifted(clean_drawn(record), gate, 0.0, 0.5)
    swapped = dict(record, devices=dict(reversed(list(record["devices"].items()))),
                   common_centroid=list(reversed(record["common_centroid"])))
    assert list(swapped["devices"]) == ["B", "A"]

    for findings in (judge(record, drawn), judge(swapped, drawn)):
        found = messages(findings, "centroid")
        assert any(message.startswith(f"{role} lies at") for message in found)
        assert any("0.500 um apart" in message for message in found)
        assert len(found) == 2


# Pattern

@pytest.mark.parametrize("lower, upper, expected", [
    ("BBAA", "AABB", {"pattern"}),
    ("AABB", "AABB", {"centroid", "pattern"}),
    ("ABBA", "ABBA", {"pattern"}),
    ("BABA", "ABAB", {"pattern"}),
])
def test_pattern_other_than_abba_over_baab_fails(lower, upper, expected):
    record = record_of(plan_of(lower, upper))
    findings = judge(record, clean_drawn(record))
    print(f"{upper} over {lower}: {', '.join(str(finding) for finding in findings)}")
    assert properties(findings) == expected


def test_aabb_over_bbaa_balances_rows_and_columns_yet_fails_on_the_row_centres():
    record = record_of(plan_of("BBAA", "AABB"))
    found = messages(judge(record, clean_drawn(record)), "pattern")
    assert len(found) == 2
    assert all("centre at x" in message for message in found)


def row_places(record, drawn, dx):
    """Grid places of the drawn units, with the A units of row 2 moved by dx."""
    places = {}
    for unit, device in zip(record["units"], drawn.devices):
        if unit["row"] == 2 and unit["device"] == "A":
            device = dataclasses.replace(device, x=device.x + dx)
        places[unit["row"], unit["col"]] = (unit["device"], device)
    return pair_judge.pattern(record, places, record["centroid_tolerance_um"])


def test_row_centres_just_past_tolerance_fail_pattern(record):
    found = row_places(record, clean_drawn(record), record["centroid_tolerance_um"] * 1.1)
    assert len(found) == 1 and found[0].message.startswith("in row 2")


def test_row_centres_just_inside_tolerance_pass_pattern(record):
    assert row_places(record, clean_drawn(record), record["centroid_tolerance_um"] * 0.9) == []


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_pattern_fails_in_either_order_of_the_devices(order):
    record = record_of(plan_of("BBAA", "AABB"))
    if order == "B first":
        record["common_centroid"] = ["B", "A"]
    assert properties(judge(record, clean_drawn(record))) == {"pattern"}


# Wiring, terminals and unit size

def test_unit_wired_as_the_other_device_fails_grid(record):
    drawn = rewired(record, clean_drawn(record), 2, 1, gate="INN", drain="DB")
    found = messages(judge(record, drawn), "grid")
    assert any("wired as B" in message for message in found)


def test_unit_with_the_other_drain_fails_grid(record):
    drawn = rewired(record, clean_drawn(record), 2, 1, drain="DB")
    found = messages(judge(record, drawn), "grid")
    assert len(found) == 1 and "drain DA" in found[0]


@pytest.mark.parametrize("nets", [{"source": "W"}, {"bulk": "S"}])
def test_source_off_the_tail_or_bulk_off_the_well_fails_terminals(record, nets):
    drawn = rewired(record, clean_drawn(record), 1, 2, **nets)
    assert properties(judge(record, drawn)) == {"terminals"}


@pytest.mark.parametrize("key, step", [("w", 0.0011), ("w", -0.0011), ("l", 0.0011), ("l", -0.0011)])
def test_unit_of_another_size_fails_unit(record, key, step):
    size = {"w": record["unit"]["w_um"], "l": record["unit"]["l_um"]}
    size[key] += step
    drawn = rewired(record, clean_drawn(record), 1, 2, size=size)
    assert properties(judge(record, drawn)) == {"unit"}


@pytest.mark.parametrize("key", ["w", "l"])
def test_unit_size_just_inside_tolerance_passes(record, key):
    size = {"w": record["unit"]["w_um"], "l": record["unit"]["l_um"]}
    size[key] += 0.0009
    assert judge(record, rewired(record, clean_drawn(record), 1, 2, size=size)) == []


def test_unit_of_another_w_in_the_record_fails_every_unit(record):
    drawn = clean_drawn(record)
    record["unit"]["w_um"] = 4.0
    assert len(messages(judge(record, drawn), "unit")) == 24


def test_device_of_another_model_fails_grid(record):
    drawn = clean_drawn(record)
    extra = Device("sky130_fd_pr__pfet_01v8", 1.47, 3.0, {})
    findings = judge(record, dataclasses.replace(drawn, devices=drawn.devices + [extra]))
    assert properties(findings) == {"grid"}


# Dummies

def test_dummy_with_its_drain_on_the_tail_fails_dummy_count(record):
    drawn = rewired(record, clean_drawn(record), 0, 0, drain="S")
    found = messages(judge(record, drawn), "dummy count")
    assert properties(judge(record, drawn)) == {"dummy count"}
    assert found[0].startswith("15 dummies")


def test_dummy_with_its_gate_on_inn_fails_grid_and_dummy_count(record):
    drawn = rewired(record, clean_drawn(record), 3, 5, gate="INN")
    assert {"grid", "dummy count"} <= properties(judge(record, drawn))


def test_seventeen_dummies_fail(record):
    drawn = rewired(record, clean_drawn(record), 1, 2, gate="W", source="W", drain="W")
    found = messages(judge(record, drawn), "dummy count")
    assert found and found[0].startswith("17 dummies")


# Records that the check refuses

def shared_gate(record):
    record["devices"]["B"]["gate"] = "INP"


def single_pitch(record):
    record["grid"]["pitch_um"] = 3.44


def third_device(record):
    record["devices"]["C"] = dict(record["devices"]["A"], units=0)


def no_unit_size(record):
    del record["unit"]


def zero_length(record):
    record["unit"]["l_um"] = 0


def wide_tolerance(record):
    record["centroid_tolerance_um"] = 1.72


def unit_count(record):
    record["devices"]["A"]["units"] = 3


def string_drain(record):
    record["devices"]["A"]["drain"] = 7


def no_bulk(record):
    del record["terminals"]["bulk"]


def off_grid(record):
    record["units"][9]["centre_um"][1] += 0.005


GARBLES = [shared_gate, single_pitch, third_device, no_unit_size, zero_length, wide_tolerance, unit_count,
           string_drain, no_bulk, off_grid]


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_record_is_refused(record, garble):
    drawn = clean_drawn(record)
    garble(record)
    with pytest.raises(MatchError):
        judge(record, drawn)


def test_tolerance_just_under_half_the_pitch_is_taken(record):
    record["centroid_tolerance_um"] = 1.71
    assert judge(record, clean_drawn(record)) == []


CELL = "input_pair_lvt_amp"


def write_record(folder, record):
    (folder / f"{CELL}.match.json").write_text(json.dumps({"cell": CELL, "version": 1, **record}, indent=1) + "\n")


def run_check(folder, capsys):
    code = matching.main([str(folder / CELL)])
    return code, capsys.readouterr().out


def test_missing_record_is_an_error(tmp_path, capsys):
    code, out = run_check(tmp_path, capsys)
    assert code == 2 and f"MATCH ERROR {CELL}" in out


def test_record_that_is_not_json_is_an_error(tmp_path, capsys):
    shutil.copy(CASES / "not_json.match.json", tmp_path / f"{CELL}.match.json")
    code, out = run_check(tmp_path, capsys)
    assert code == 2 and "is not JSON" in out


@pytest.mark.parametrize("garble", [shared_gate, no_unit_size, wide_tolerance])
def test_garbled_record_on_the_command_line_is_an_error(tmp_path, capsys, record, garble):
    garble(record)
    write_record(tmp_path, record)
    code, out = run_check(tmp_path, capsys)
    assert code == 2 and f"MATCH ERROR {CELL}" in out


def test_missing_layout_is_an_error(tmp_path, capsys, record):
    write_record(tmp_path, record)
    code, out = run_check(tmp_path, capsys)
    assert code == 2 and "no layout" in out


@pytest.mark.parametrize("layout", ["garbled", "empty"])
def test_garbled_layout_is_an_error(tmp_path, capsys, record, layout):
    write_record(tmp_path, record)
    target = tmp_path / f"{CELL}.mag"
    if layout == "garbled":
        shutil.copy(CASES / "garbled.mag", target)
    else:
        target.write_text("")
    print(f"extracting the {layout} layout in Magic")
    code, out = run_check(tmp_path, capsys)
    assert code == 2 and f"MATCH ERROR {CELL}" in out


# Sizes that the kit refuses

@pytest.mark.parametrize("w, l, limit", [(5.0, 0.34, "needs W"), (0.41, 2.0, "needs W"), (5.0, 0.695, "is drawn"),
                                         (0.995, 2.0, "is drawn")])
def test_unit_below_the_smallest_size_is_refused(tmp_path, w, l, limit):
    with pytest.raises(ValueError, match=limit):
        input_pair.build(tmp_path, "too_small", w, l)


# Cells built in Magic

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"building {', '.join(CELLS)}")
    assert build.main(["--out", str(out), *CELLS]) == 0
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes_matching(built, capsys, cell):
    print(f"matching {cell}")
    assert matching.main([str(built / cell)]) == 0
    assert f"MATCH PASS {cell}" in capsys.readouterr().out


def hand_centre(cell, row, col):
    pitch_x, pitch_y, w, l = HAND[cell]
    return col * pitch_x + (l + 0.94) / 2, row * pitch_y + (w + 1.0) / 2


def mean(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


@pytest.mark.parametrize("cell", CELLS)
def test_measured_centroids_match_hand_calculation(built, cell):
    print(f"extracting {cell}")
    drawn = matching.read_layout(built / f"{cell}.mag", built / "run" / "hand" / cell)

    # Work out both centroids from the pitch alone: A at (2, 1), (2, 4), (1, 2), (1, 3)
    a = mean([hand_centre(cell, row, col) for row, col in ((2, 1), (2, 4), (1, 2), (1, 3))])
    b = mean([hand_centre(cell, row, col) for row, col in ((1, 1), (1, 4), (2, 2), (2, 3))])
    expected = {"input_pair_lvt_amp": (10.07, 12.9), "input_pair_lvt_small": (7.07, 6.9)}[cell]
    assert a == pytest.approx(expected, abs=1e-9)
    assert b == pytest.approx(expected, abs=1e-9)

    # Compare with the units that the check read from the layout
    gates = {net: [(device.x, device.y) for device in drawn.devices if device.nets.get("gate") == net]
             for net in ("INP", "INN", "W")}
    assert [len(gates[net]) for net in ("INP", "INN", "W")] == [4, 4, 16]
    assert mean(gates["INP"]) == pytest.approx(a, abs=0.005)
    assert mean(gates["INN"]) == pytest.approx(b, abs=0.005)
    assert {(round(device.size["w"], 3), round(device.size["l"], 3)) for device in drawn.devices} == {HAND[cell][2:]}


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_24_single_units_and_listed_ports(built, cell):
    lines = (built / f"{cell}.spice").read_text().splitlines()
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == 24
    assert all(line.split()[5] == input_pair.MODEL for line in instances)
    assert not any(re.search(r"\b(m|mult)\s*=", line, re.I) for line in instances)
    assert sum(line.split()[1:5] == ["W"] * 4 for line in instances) == 16

    subckt = [line.split() for line in lines if line.startswith(".subckt")]
    assert len(subckt) == 1 and subckt[0][1] == cell
    ports = [line.split()[0] for line in (built / f"{cell}.ports").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert subckt[0][2:] == ports == ["INP", "INN", "DA", "DB", "S", "W"]


@pytest.mark.parametrize("cell", CELLS)
def test_record_holds_the_pair_and_its_ring(built, cell):
    record = matching.load_record(built / f"{cell}.match.json")
    pitch_x, pitch_y, w, l = HAND[cell]
    assert record["unit"] == {"w_um": w, "l_um": l}
    assert record["grid"]["pitch_um"] == pytest.approx([pitch_x, pitch_y], abs=1e-9)
    assert {role: device["units"] for role, device in record["devices"].items()} == {"A": 4, "B": 4}
    assert record["dummies"] == {"count": 16, "net": "W"}
    assert [(ring["kind"], ring["net"]) for ring in record["rings"]] == [("ntap", "W")]


def test_smallest_drawn_unit_passes_matching(tmp_path, capsys):
    print("building the pair at W 1 um, L 0.7 um")
    input_pair.build(tmp_path, "input_pair_smallest", 1.0, 0.7)
    assert matching.main([str(tmp_path / "input_pair_smallest")]) == 0
    assert "MATCH PASS input_pair_smallest" in capsys.readouterr().out
