"""MIM array cells and their matching rules."""

import dataclasses
import json
import re
from pathlib import Path

import pytest

from cliprim import build, magic, matching
from cliprim.matching import Device, Drawn, MatchError, judge
from cliprim.primitives import mim_array

from helpers import index_of, messages, nudged, properties

CASES = Path(__file__).resolve().parent / "cases"
SPECS = {spec.cell: spec for spec in (mim_array.MILLER, mim_array.FILTER)}
CELLS = list(SPECS)

# Unit side, pitch in x and y, and the centroid of every capacitor in um, as the hand calculation takes them
HAND = {"mim_array_miller": (12.3, 15.36, 13.90, (44.75, 41.10)),
        "mim_array_filter": (17.5, 20.56, 19.10, (60.35, 56.70))}


def record_of(cell):
    return mim_array.draw(magic.Layout("x"), SPECS[cell])


@pytest.fixture(params=CELLS)
def record(request):
    return record_of(request.param)


@pytest.fixture
def pair():
    return record_of("mim_array_filter")


def unit_device(record, unit, size=None, **nets):
    role = unit["device"]
    if role == "D":
        wiring = {"top": "VSS", "bottom": "VSS"}
    else:
        wiring = {"top": record["capacitors"][role]["top"], "bottom": record["capacitors"][role]["bottom"]}
    wiring["bulk"] = "None"
    wiring.update(nets)
    x, y = unit["centre_um"]
    return Device(record["model"], x, y, wiring, size or {"w": record["unit"]["w_um"], "l": record["unit"]["l_um"]})


def clean_drawn(record):
    return Drawn([unit_device(record, unit) for unit in record["units"]], {}, [])


def rewired(record, drawn, row, col, size=None, **nets):
    devices = list(drawn.devices)
    index = index_of(record, row, col)
    devices[index] = unit_device(record, record["units"][index], size, **nets)
    return dataclasses.replace(drawn, devices=devices)


def shifted(drawn, top, dx, dy=0.0):
    devices = [dataclasses.replace(device, x=device.x + dx, y=device.y + dy) if device.nets["top"] == top else device
               for device in drawn.devices]
    return dataclasses.replace(drawn, devices=devices)


def first_active(record, role):
    unit = next(unit for unit in record["units"] if unit["device"] == role)
    return unit["row"], unit["col"]


# Clean layout and plan

def test_clean_layout_has_no_findings(record):
    assert record["dummies"] == {"count": 20, "net": "VSS"}
    assert record["rings"] == []
    assert judge(record, clean_drawn(record)) == []


def test_plan_puts_the_pattern_inside_a_ring_of_dummies():
    lines = ["".join(line) for line in mim_array.roles(mim_array.FILTER.pattern)]
    assert lines == ["DDDDDD", "DBAABD", "DABBAD", "DABBAD", "DBAABD", "DDDDDD"]
    lines = ["".join(line) for line in mim_array.roles(mim_array.MILLER.pattern)]
    assert lines == ["DDDDDD"] + ["DCCCCD"] * 4 + ["DDDDDD"]


# Centroid tolerance

def test_capacitor_just_past_tolerance_fails_centroid(record):
    tolerance = record["centroid_tolerance_um"]
    role, capacitor = next(iter(record["capacitors"].items()))
    findings = judge(record, shifted(clean_drawn(record), capacitor["top"], tolerance * 1.1))
    found = messages(findings, "centroid")
    assert any(message.startswith(f"{role} lies at") for message in found)
    if len(record["capacitors"]) > 1:
        assert any("um apart" in message for message in found)


def test_capacitor_just_inside_tolerance_passes(record):
    tolerance = record["centroid_tolerance_um"]
    capacitor = next(iter(record["capacitors"].values()))
    assert judge(record, shifted(clean_drawn(record), capacitor["top"], tolerance * 0.9)) == []


def test_unit_just_off_its_place_fails_grid(record):
    tolerance = record["centroid_tolerance_um"]
    row, col = first_active(record, next(iter(record["capacitors"])))
    found = messages(judge(record, nudged(record, clean_drawn(record), row, col, tolerance * 1.1)), "grid")
    assert any(message.startswith(f"no unit at row {row} col {col}") for message in found)


def test_unit_just_inside_its_place_passes(record):
    tolerance = record["centroid_tolerance_um"]
    row, col = first_active(record, next(iter(record["capacitors"])))
    assert judge(record, nudged(record, clean_drawn(record), row, col, tolerance * 0.9)) == []


# Unequal centroids, with the record's capacitors in either order

@pytest.mark.parametrize("role", ["A", "B"])
def test_unequal_centroids_fail_in_either_order(pair, role):
    drawn = shifted(clean_drawn(pair), pair["capacitors"][role]["top"], 0.0, 0.5)
    swapped = dict(pair, capacitors=dict(reversed(list(pair["capacitors"].items()))),
                   common_centroid=list(reversed(pair["common_centroid"])))
    assert list(swapped["capacitors"]) == ["B", "A"]

    for findings in (judge(pair, drawn), judge(swapped, drawn)):
        found = messages(findings, "centroid")
        assert any(message.startswith(f"{role} lies at") for message in found)
        assert any("0.500 um apart" in message for message in found)
        assert len(found) == 2


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_common_centroid_broken_by_one_swapped_pair_of_units_fails(pair, order):
    # Swap an A unit of the lower half with a B unit of the upper half, which moves A up and B down
    drawn = clean_drawn(pair)
    low = index_of(pair, 1, 2)
    high = index_of(pair, 3, 2)
    assert (pair["units"][low]["device"], pair["units"][high]["device"]) == ("A", "B")
    devices = list(drawn.devices)
    devices[low] = dataclasses.replace(devices[low], nets=dict(devices[low].nets, top="TB"))
    devices[high] = dataclasses.replace(devices[high], nets=dict(devices[high].nets, top="TA"))
    record = dict(pair, common_centroid=list(order))
    findings = judge(record, dataclasses.replace(drawn, devices=devices))
    assert {"grid", "centroid"} == properties(findings)
    assert any("um apart" in message for message in messages(findings, "centroid"))


# Wiring and unit size

def test_unit_wired_as_the_other_capacitor_fails_grid(pair):
    row, col = first_active(pair, "A")
    found = messages(judge(pair, rewired(pair, clean_drawn(pair), row, col, top="TB")), "grid")
    assert any("wired as B" in message for message in found)


def test_unit_with_its_bottom_plate_off_its_net_fails_grid(record):
    role, capacitor = next(iter(record["capacitors"].items()))
    row, col = first_active(record, role)
    other = "CT" if capacitor["bottom"] != "CT" else "CB"
    found = messages(judge(record, rewired(record, clean_drawn(record), row, col, bottom=other)), "grid")
    assert len(found) == 1 and f"bottom plate on {other}" in found[0]


@pytest.mark.parametrize("key, step", [("w", 0.0011), ("w", -0.0011), ("l", 0.0011), ("l", -0.0011)])
def test_unit_of_another_size_fails_unit(record, key, step):
    size = {"w": record["unit"]["w_um"], "l": record["unit"]["l_um"]}
    size[key] += step
    row, col = first_active(record, next(iter(record["capacitors"])))
    drawn = rewired(record, clean_drawn(record), row, col, size=size)
    assert properties(judge(record, drawn)) == {"unit"}


@pytest.mark.parametrize("key", ["w", "l"])
def test_unit_size_just_inside_tolerance_passes(record, key):
    size = {"w": record["unit"]["w_um"], "l": record["unit"]["l_um"]}
    size[key] -= 0.0009
    row, col = first_active(record, next(iter(record["capacitors"])))
    assert judge(record, rewired(record, clean_drawn(record), row, col, size=size)) == []


def test_dummy_of_another_size_fails_unit(record):
    drawn = rewired(record, clean_drawn(record), 0, 0, size={"w": 10.0, "l": 10.0})
    assert properties(judge(record, drawn)) == {"unit"}


def test_unit_without_a_size_fails_unit(record):
    drawn = rewired(record, clean_drawn(record), 5, 5, size={"w": record["unit"]["w_um"]})
    assert properties(judge(record, drawn)) == {"unit"}


def test_device_of_another_model_fails_grid(record):
    drawn = clean_drawn(record)
    extra = Device("sky130_fd_pr__cap_mim_m3_2", 1.0, 1.0, {"top": "VSS", "bottom": "VSS", "bulk": "None"})
    findings = judge(record, dataclasses.replace(drawn, devices=drawn.devices + [extra]))
    assert properties(findings) == {"grid"}


# Dummies

@pytest.mark.parametrize("cell, net", [("mim_array_miller", "CB"), ("mim_array_filter", "TA")])
def test_dummy_with_its_bottom_plate_rewired_fails_dummy_count(cell, net):
    record = record_of(cell)
    drawn = rewired(record, clean_drawn(record), 0, 3, bottom=net)
    findings = judge(record, drawn)
    assert properties(findings) == {"dummy count"}
    assert messages(findings, "dummy count")[0].startswith("19 dummies")


def test_dummy_with_its_top_plate_on_a_capacitor_fails_grid_and_dummy_count(record):
    top = next(iter(record["capacitors"].values()))["top"]
    drawn = rewired(record, clean_drawn(record), 5, 2, top=top)
    assert {"grid", "dummy count"} <= properties(judge(record, drawn))


def test_one_dummy_too_many_fails(record):
    row, col = first_active(record, next(iter(record["capacitors"])))
    drawn = rewired(record, clean_drawn(record), row, col, top="VSS", bottom="VSS")
    found = messages(judge(record, drawn), "dummy count")
    assert found and found[0].startswith("21 dummies")


# Records that the check refuses

def shared_top(record):
    first = next(iter(record["capacitors"].values()))
    record["capacitors"]["E"] = dict(first, units=0)


def top_on_the_dummy_net(record):
    next(iter(record["capacitors"].values()))["top"] = "VSS"


def dummy_named_capacitor(record):
    record["capacitors"]["D"] = record["capacitors"].pop(next(iter(record["capacitors"])))


def no_capacitors(record):
    record["capacitors"] = {}


def single_pitch(record):
    record["grid"]["pitch_um"] = record["grid"]["pitch_um"][0]


def no_unit_size(record):
    del record["unit"]


def zero_side(record):
    record["unit"]["w_um"] = 0


def wide_tolerance(record):
    record["centroid_tolerance_um"] = min(record["grid"]["pitch_um"]) / 2


def no_tolerance(record):
    del record["centroid_tolerance_um"]


def unit_count(record):
    next(iter(record["capacitors"].values()))["units"] += 1


def bottom_not_a_string(record):
    next(iter(record["capacitors"].values()))["bottom"] = 7


def off_grid(record):
    record["units"][9]["centre_um"][1] += 0.005


def unknown_capacitor(record):
    record["units"][7]["device"] = "Z"


def short_unit_list(record):
    del record["units"][-1]


def empty_common_centroid(record):
    record["common_centroid"] = []


def unknown_in_common_centroid(record):
    record["common_centroid"] = ["Z"]


def dummy_count(record):
    record["dummies"]["count"] = 19


def no_dummy_net(record):
    del record["dummies"]["net"]


GARBLES = [shared_top, top_on_the_dummy_net, dummy_named_capacitor, no_capacitors, single_pitch, no_unit_size,
           zero_side, wide_tolerance, no_tolerance, unit_count, bottom_not_a_string, off_grid, unknown_capacitor,
           short_unit_list, empty_common_centroid, unknown_in_common_centroid, dummy_count, no_dummy_net]


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_record_is_refused(record, garble):
    drawn = clean_drawn(record)
    garble(record)
    with pytest.raises(MatchError):
        judge(record, drawn)


def test_tolerance_just_under_half_the_pitch_is_taken(record):
    record["centroid_tolerance_um"] = min(record["grid"]["pitch_um"]) / 2 - 0.01
    assert judge(record, clean_drawn(record)) == []


CELL = "mim_array_miller"


def write_record(folder, record):
    (folder / f"{CELL}.match.json").write_text(json.dumps({"cell": CELL, "version": 1, **record}, indent=1) + "\n")


def run_check(folder, capsys):
    code = matching.main([str(folder / CELL)])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("garble", [shared_top, no_unit_size, wide_tolerance, unknown_capacitor])
def test_garbled_record_on_the_command_line_is_an_error(tmp_path, capsys, garble):
    record = record_of(CELL)
    garble(record)
    write_record(tmp_path, record)
    code, out = run_check(tmp_path, capsys)
    assert code == 2 and f"MATCH ERROR {CELL}" in out


def test_capacitor_line_with_one_plate_is_an_error():
    line = 'device csubckt sky130_fd_pr__cap_mim_m3_1 40 40 41 41 w=2460 l=2460 "None" "CT" 9840 0\n'
    with pytest.raises(MatchError, match="has 1 terminals, a capacitor has 2"):
        matching.parse_ext(line, 0.005)


def test_capacitor_line_is_read_with_its_plates_and_size():
    line = ('device csubckt sky130_fd_pr__cap_mim_m3_1 40 40 41 41 w=2460 l=2460 "None" "CT" 9840 0 '
            '"CB" 0 6182080,10576\n')
    device, = matching.parse_ext(line, 0.005)
    assert device.nets == {"top": "CT", "bottom": "CB", "bulk": "None"}
    assert device.size == pytest.approx({"w": 12.3, "l": 12.3})
    assert (device.x, device.y) == pytest.approx((0.2, 0.2))


# Arrays that the primitive refuses

@pytest.mark.parametrize("change, says", [
    ({"side": 1.99}, "unit side"),
    ({"side": 30.01}, "unit side"),
    ({"side": 12.305}, "unit side"),
    ({"pattern": ("CCCC", "CCC")}, "differ in length"),
    ({"pattern": ("CCCC", "CCCD")}, "pattern holds"),
    ({"capacitors": {"D": ("CT", "CB")}, "pattern": ("DD",)}, "must not be called"),
    ({"capacitors": {"C": ("VSS", "CB")}}, "top plate net of its own"),
    ({"capacitors": {"A": ("T", "VSS"), "B": ("T", "VSS")}, "pattern": ("AB",)}, "top plate net of its own"),
    ({"capacitors": {"A": ("TA", "BA"), "B": ("TB", "VSS")}, "pattern": ("AB",)}, "two signal nets"),
])
def test_array_that_cannot_be_drawn_is_refused(change, says):
    with pytest.raises(ValueError, match=says):
        mim_array.draw(magic.Layout("x"), dataclasses.replace(mim_array.MILLER, **change))


@pytest.mark.parametrize("spec, smallest", [(mim_array.MILLER, 4.3), (mim_array.FILTER, 5.57)])
def test_smallest_side_with_room_for_the_lines_is_drawn(spec, smallest):
    mim_array.draw(magic.Layout("x"), dataclasses.replace(spec, side=smallest))
    with pytest.raises(ValueError, match="no room"):
        mim_array.draw(magic.Layout("x"), dataclasses.replace(spec, side=round(smallest - 0.01, 2)))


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


def mean(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


@pytest.mark.parametrize("cell", CELLS)
def test_measured_centroids_match_hand_calculation(built, cell):
    side, pitch_x, pitch_y, expected = HAND[cell]

    # Work out every centroid from the pitch alone: the units fill columns and rows 1 to 4, so each
    # capacitor centres 2.5 pitches from unit (0, 0), whose cap layer centres 0.2 um plus half a side inside it
    assert (side + 1.86 + 1.2, side + 0.4 + 1.2) == pytest.approx((pitch_x, pitch_y), abs=1e-9)
    hand = (2.5 * pitch_x + 0.2 + side / 2, 2.5 * pitch_y + 0.2 + side / 2)
    assert hand == pytest.approx(expected, abs=1e-9)

    # Compare with the units that the check read from the layout
    print(f"extracting {cell}")
    drawn = matching.read_layout(built / f"{cell}.mag", built / "run" / "hand" / cell)
    record = matching.load_record(built / f"{cell}.match.json")
    tops = {capacitor["top"] for capacitor in record["capacitors"].values()}
    for top in tops:
        points = [(device.x, device.y) for device in drawn.devices if device.nets.get("top") == top]
        assert len(points) == 16 // len(tops)
        assert mean(points) == pytest.approx(hand, abs=0.005)
    assert sum(device.nets.get("top") == "VSS" for device in drawn.devices) == 20
    assert {(round(device.size["w"], 3), round(device.size["l"], 3)) for device in drawn.devices} == {(side, side)}


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_one_line_a_unit_and_listed_ports(built, cell):
    lines = (built / f"{cell}.spice").read_text().splitlines()
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == 36
    assert all(line.split()[3] == mim_array.MODEL for line in instances)
    assert not any(re.search(r"\b(m|mult)\s*=", line, re.I) for line in instances)
    assert sum(line.split()[1:3] == ["VSS", "VSS"] for line in instances) == 20

    subckt = [line.split() for line in lines if line.startswith(".subckt")]
    assert len(subckt) == 1 and subckt[0][1] == cell
    ports = [line.split()[0] for line in (built / f"{cell}.ports").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    expected = {"mim_array_miller": ["CT", "CB", "VSS"], "mim_array_filter": ["TA", "TB", "VSS"]}[cell]
    assert subckt[0][2:] == ports == expected


@pytest.mark.parametrize("cell", CELLS)
def test_record_holds_the_array(built, cell):
    side, pitch_x, pitch_y, centroid = HAND[cell]
    record = matching.load_record(built / f"{cell}.match.json")
    assert record["unit"] == {"w_um": side, "l_um": side}
    assert (record["grid"]["rows"], record["grid"]["cols"]) == (6, 6)
    assert record["grid"]["pitch_um"] == pytest.approx([pitch_x, pitch_y], abs=1e-9)
    assert record["common_centroid"] == list(record["capacitors"])
    for capacitor in record["capacitors"].values():
        assert capacitor["centroid_um"] == pytest.approx(list(centroid), abs=1e-9)
    plates = {role: (capacitor["top"], capacitor["bottom"], capacitor["units"])
              for role, capacitor in record["capacitors"].items()}
    expected = {"mim_array_miller": {"C": ("CT", "CB", 16)},
                "mim_array_filter": {"A": ("TA", "VSS", 8), "B": ("TB", "VSS", 8)}}[cell]
    assert plates == expected


# Capacitance read from an extracted netlist

def extracted_case():
    return (CASES / "mim_extracted.spice").read_text()


def test_unit_capacitance_matches_hand_calculation():
    # Take 2.00 fF/um2 over 12.3 by 12.3 um and 0.19 fF/um along its 49.2 um edge
    assert 2.00 * 12.3 * 12.3 == pytest.approx(302.58)
    assert mim_array.unit_capacitance(12.3) == pytest.approx(302.58 + 9.348, abs=1e-9)
    assert 16 * mim_array.unit_capacitance(12.3) / 1000 == pytest.approx(4.991, abs=0.001)
    assert 8 * mim_array.unit_capacitance(17.5) / 1000 == pytest.approx(5.006, abs=0.001)


def test_extracted_case_gives_its_units_and_wiring():
    found = mim_array.extracted_capacitance(extracted_case(), "CT", "CB")
    assert found["units"] == 2 and found["size_um"] == (12.3, 12.3)
    assert found["device_fF"] == pytest.approx(2 * 311.928, abs=1e-9)
    assert found["plates_fF"] == pytest.approx(31.0, abs=1e-9)
    assert found["total_fF"] == pytest.approx(623.856 + 31.0, abs=1e-9)
    assert found["top_to"] == pytest.approx({"VSS": 2.0})
    assert found["bottom_to"] == pytest.approx({"untied_substrate": 4.0})


def test_dummies_are_read_as_their_own_capacitor():
    found = mim_array.extracted_capacitance(extracted_case(), "VSS", "VSS")
    assert found["units"] == 1


@pytest.mark.parametrize("old, new, says", [
    ("X2 CT CB", "X2 CB CT", "swapped"),
    ("l=12.3 w=12.3\nCw0", "w=12.3\nCw0", "two plates, w and l"),
    ("X2 CT CB sky130_fd_pr__cap_mim_m3_1 l=12.3 w=12.3", "X2 CT CB sky130_fd_pr__cap_mim_m3_1 l=12.4 w=12.4",
     "more than one size"),
    ("Cw2 CT VSS 2.0e-15", "Cw2 CT VSS two", "no value in farad"),
    ("Cw2 CT VSS 2.0e-15", "Cw2 CT 2.0e-15", "two nets and a value"),
    ("X1 CT CB", "X1 CT CX", None),
])
def test_garbled_extracted_netlist_is_refused(old, new, says):
    text = extracted_case()
    assert text.count(old) == 1
    text = text.replace(old, new)
    if says is None:
        found = mim_array.extracted_capacitance(text, "CT", "CB")
        assert found["units"] == 1
        text = text.replace("X2 CT CB", "X2 CT CX")
        says = "no sky130_fd_pr__cap_mim_m3_1 unit"
    with pytest.raises(ValueError, match=says):
        mim_array.extracted_capacitance(text, "CT", "CB")


def test_empty_netlist_is_refused():
    with pytest.raises(ValueError, match="no sky130_fd_pr__cap_mim_m3_1 unit"):
        mim_array.extracted_capacitance("", "CT", "CB")


def test_table_command_prints_the_case(capsys):
    assert mim_array.main([str(CASES / "mim_extracted.spice")]) == 0
    out = capsys.readouterr().out
    assert "mim_array_miller C CT-CB: 2 units, hand 4990.8 fF, devices 623.9 fF" in out
    assert "between the plates 31.0 fF, total 654.9 fF" in out


@pytest.mark.parametrize("case", ["missing", "other cell"])
def test_table_command_stops_on_a_missing_or_foreign_netlist(tmp_path, capsys, case):
    path = tmp_path / "cell.spice"
    if case == "other cell":
        path.write_text(extracted_case().replace("mim_array_miller", "mirror_p_core"))
    assert mim_array.main([str(path)]) == 2
    assert "MIM ERROR" in capsys.readouterr().out
