"""Shielded line cells and their matching rules."""

import dataclasses
import json
import math
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cliprim import build, magic, matching
from cliprim.matching import Drawn, Label, MatchError, judge
from cliprim.matching import shield as shield_judge
from cliprim.primitives import shield

from helpers import DBU, messages, properties, to_dbu

CASES = Path(__file__).resolve().parent / "cases"
STEP = magic.GRID_UM
CELLS = list(shield.CELLS)
SIDE = shield.LINE_WIDTH / 2 + shield.GAP + shield.SHIELD_WIDTH / 2


def record_of(cell):
    return shield.draw(magic.Layout("x"), shield.PATHS[cell])


@pytest.fixture(params=CELLS)
def record(request):
    return record_of(request.param)


def region(boxes):
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.Box(*to_dbu(box.as_list())))
    return shapes.merged()


def path_of(record):
    return [tuple(point) for point in record["path_um"]]


def parts(record):
    """The drawn pieces of a clean cell, worked out from the path alone."""
    path = path_of(record)
    pieces = {"line": shield.strip(path, shield.LINE_WIDTH), "plate": shield.strip(path, shield.PLATE_WIDTH)}
    for name, sign in (("left", 1), ("right", -1)):
        line = shield.offset(path, sign * SIDE)
        pieces[name] = shield.strip(line, shield.SHIELD_WIDTH)
        pieces[f"{name} vias"] = [shield.square(centre, 0.15) for centre in shield.via_centres(line)]
    return pieces


def clean_drawn(record, leave_out=()):
    pieces = {name: boxes for name, boxes in parts(record).items() if name not in leave_out}
    vias = [box for name, boxes in pieces.items() if name.endswith("vias") for box in boxes]
    met2 = [box for name in ("line", "left", "right") for box in pieces.get(name, [])]
    path = path_of(record)
    first, final = shield.direction(path[0], path[1]), shield.direction(path[-2], path[-1])
    labels = [Label("IN", "met2", path[0][0] + 0.2 * first[0], path[0][1] + 0.2 * first[1]),
              Label("OUT", "met2", path[-1][0] - 0.2 * final[0], path[-1][1] - 0.2 * final[1])]
    plate_spot = shield.offset(path, shield.LINE_WIDTH / 2 + shield.GAP / 2)[0]
    labels.append(Label("VSS", "met1", plate_spot[0] + 0.2 * first[0], plate_spot[1] + 0.2 * first[1]))
    regions = {"met1": region(pieces.get("plate", []) + vias), "met2": region(met2 + vias), "via1": region(vias),
               "met2res": region([magic.Box(*record["resistor"]["box_um"])])}
    return Drawn([], regions, labels)


def cut(drawn, layer, box):
    regions = dict(drawn.regions)
    regions[layer] = regions[layer] - db.Region(db.Box(*to_dbu(box)))
    return dataclasses.replace(drawn, regions=regions)


def grown(drawn, layer, box):
    regions = dict(drawn.regions)
    regions[layer] = (regions[layer] + db.Region(db.Box(*to_dbu(box)))).merged()
    return dataclasses.replace(drawn, regions=regions)


def side_y(record, name):
    """Bottom and top of a side line on the path's first segment, which runs east from the origin."""
    path = path_of(record)
    assert shield.direction(path[0], path[1]) == (1, 0)
    middle = SIDE if name == "left" else -SIDE
    return middle - shield.SHIELD_WIDTH / 2, middle + shield.SHIELD_WIDTH / 2


# Clean layouts

def test_clean_layout_has_no_findings(record):
    print(f"judging a clean layout of {len(record['path_um'])} path points")
    assert judge(record, clean_drawn(record)) == []


def test_side_lines_follow_every_bend():
    record = record_of("shield_line_L50_B2")
    pieces = parts(record)

    # Put the left line inside the bend and the right line outside it
    assert pieces["left"][1].as_list() == pytest.approx([19.25, 0.45, 19.55, 10.75])
    assert pieces["right"][1].as_list() == pytest.approx([20.45, -0.75, 20.75, 9.55])
    assert judge(record, clean_drawn(record)) == []


# Length

@pytest.mark.parametrize("cell, segments", [("shield_line_L40", [40.0]), ("shield_line_L50_B2", [20.0, 10.0, 20.0])])
def test_measured_length_matches_hand_calculation(cell, segments):
    record = record_of(cell)
    length, width = sum(segments), shield.LINE_WIDTH

    # A path of one width with square bends has area L w and perimeter 2 L + 2 w
    line = next(clean_drawn(record).regions["met2"].interacting(
        db.Region(db.Box(*to_dbu([0.1, -0.01, 0.11, 0.01])))).each())
    assert line.area() * DBU * DBU == pytest.approx(length * width, abs=1e-9)
    assert line.perimeter() * DBU == pytest.approx(2 * length + 2 * width, abs=1e-9)
    assert shield_judge.centre_length(line) == pytest.approx((length, width), abs=1e-9)
    assert record["length_um"] == length


@pytest.mark.parametrize("extra, fails", [(0.01 + STEP, True), (0.01 - STEP, False), (-(0.01 + STEP), True),
                                          (-(0.01 - STEP), False)])
def test_line_length_against_tolerance(record, extra, fails):
    assert record["length_tolerance_um"] == 0.01
    path = path_of(record)
    end = path[-1]
    drawn = clean_drawn(record)
    half = shield.LINE_WIDTH / 2
    if extra > 0:
        drawn = grown(drawn, "met2", [end[0], end[1] - half, end[0] + extra, end[1] + half])
    else:
        drawn = cut(drawn, "met2", [end[0] + extra, end[1] - half, end[0], end[1] + half])
    findings = judge(record, drawn)
    print(f"line {extra:+.3f} um: {findings}")
    assert properties(findings) == ({"length"} if fails else set())


def test_wider_tolerance_takes_a_longer_line(record):
    end = path_of(record)[-1]
    drawn = grown(clean_drawn(record), "met2", [end[0], end[1] - 0.15, end[0] + 0.02, end[1] + 0.15])
    assert properties(judge(record, drawn)) == {"length"}
    record["length_tolerance_um"] = 0.025
    assert judge(record, drawn) == []


def test_line_cut_in_two_fails_length(record):
    drawn = cut(clean_drawn(record), "met2", [5.0, -0.15, 5.1, 0.15])
    findings = judge(record, drawn)
    assert "length" in properties(findings)
    assert any("does not reach a OUT label" in message for message in messages(findings, "length"))


def test_line_without_its_label_fails_length(record):
    drawn = clean_drawn(record)
    drawn = dataclasses.replace(drawn, labels=[label for label in drawn.labels if label.text != "IN"])
    assert any("0 met2 shapes carry the IN label" in message for message in messages(judge(record, drawn), "length"))


# Side lines

@pytest.mark.parametrize("name", ["left", "right"])
def test_side_line_with_a_gap_of_one_step_fails(record, name):
    bottom, top = side_y(record, name)
    drawn = cut(clean_drawn(record), "met2", [3.0, bottom, 3.0 + STEP, top])
    findings = judge(record, drawn)
    assert properties(findings) == {"shield"}
    assert messages(findings, "shield") == [f"the {name} side line is broken from (3.000, {SIDE if name == 'left' else -SIDE:.3f}) "
                                            f"to (3.005, {SIDE if name == 'left' else -SIDE:.3f}), 0.005 um"]


@pytest.mark.parametrize("name", ["left", "right"])
@pytest.mark.parametrize("steps, fails", [(1, False), (2, True)])
def test_side_line_short_of_the_line(record, name, steps, fails):
    bottom, top = side_y(record, name)
    drawn = cut(clean_drawn(record), "met2", [0.0, bottom, steps * STEP, top])
    findings = judge(record, drawn)
    print(f"{name} line {steps} steps short: {findings}")
    assert properties(findings) == ({"shield"} if fails else set())
    if fails:
        assert "stops short" in messages(findings, "shield")[0]


@pytest.mark.parametrize("deleted", [["left"], ["right"], ["left", "right"], ["right", "left"]])
def test_deleted_side_lines_fail_shield(record, deleted):
    drawn = clean_drawn(record)
    for name in deleted:
        print(f"deleting the {name} side line")
        for box in parts(record)[name] + parts(record)[f"{name} vias"]:
            drawn = cut(drawn, "met2", box.as_list())
    findings = judge(record, drawn)
    assert properties(findings) == {"shield"}
    assert sorted(messages(findings, "shield")) == sorted(f"the {name} side line is missing along the whole line"
                                                          for name in deleted)


def test_side_line_moved_away_fails_shield(record):
    bottom, top = side_y(record, "left")
    drawn = cut(clean_drawn(record), "met2", [0.0, bottom, 10.0, top])
    drawn = grown(drawn, "met2", [0.0, top + 0.2, 10.0, top + 0.5])
    assert any("left side line stops short" in message for message in messages(judge(record, drawn), "shield"))


# Plate

def test_plate_cut_short_fails_shield(record):
    path = path_of(record)
    end = path[-1]
    half = shield.PLATE_WIDTH / 2
    final = shield.direction(path[-2], path[-1])
    assert final == (1, 0)
    drawn = cut(clean_drawn(record), "met1", [end[0] - 0.5, end[1] - half, end[0], end[1] + half])
    findings = judge(record, drawn)
    assert properties(findings) == {"shield"}
    assert any(message.startswith("the plate stops short") and message.endswith("0.500 um")
               for message in messages(findings, "shield"))


@pytest.mark.parametrize("steps, fails", [(1, False), (2, True)])
def test_plate_short_by_steps(record, steps, fails):
    half = shield.PLATE_WIDTH / 2
    drawn = cut(clean_drawn(record), "met1", [0.0, -half, steps * STEP, half])
    assert properties(judge(record, drawn)) == ({"shield"} if fails else set())


def test_plate_narrower_than_the_line_fails_shield(record):
    drawn = cut(clean_drawn(record), "met1", [2.0, -0.75, 6.0, -0.1])
    findings = judge(record, drawn)
    assert "shield" in properties(findings)
    assert any("plate under the line's right" in message for message in messages(findings, "shield"))


def test_plate_split_across_fails_shield(record):
    drawn = cut(clean_drawn(record), "met1", [5.0, -0.75, 5.2, 0.75])
    findings = judge(record, drawn)
    assert properties(findings) == {"shield"}
    assert any("the plate is broken" in message for message in messages(findings, "shield"))


# Nets

@pytest.mark.parametrize("name", ["left", "right"])
def test_side_line_without_vias_fails_terminals(record, name):
    drawn = clean_drawn(record, leave_out=[f"{name} vias"])
    findings = judge(record, drawn)
    assert properties(findings) == {"terminals"}
    assert any(f"the {name} side line" in message and "is not on VSS" in message
               for message in messages(findings, "terminals"))


def test_shield_without_its_label_fails_terminals(record):
    drawn = clean_drawn(record)
    drawn = dataclasses.replace(drawn, labels=[label for label in drawn.labels if label.text != "VSS"])
    messages_seen = messages(judge(record, drawn), "terminals")
    assert any("left side line" in message for message in messages_seen)
    assert any("right side line" in message for message in messages_seen)
    assert any("the plate" in message for message in messages_seen)


def test_record_with_another_shield_net_fails_terminals(record):
    record["shield_nets"]["right"] = "GND"
    findings = judge(record, clean_drawn(record))
    assert properties(findings) == {"terminals"}
    assert all("right side line" in message and "GND" in message for message in messages(findings, "terminals"))


def test_line_shorted_to_the_plate_fails_terminals(record):
    via = [3.0 - 0.075, -0.075, 3.0 + 0.075, 0.075]
    drawn = grown(clean_drawn(record), "via1", via)
    findings = judge(record, drawn)
    assert properties(findings) == {"terminals"}
    assert any("the line is joined" in message for message in messages(findings, "terminals"))


# Resistor marker

def marker(record):
    return record["resistor"]["box_um"]


def with_marker(drawn, boxes):
    return dataclasses.replace(drawn, regions={**drawn.regions, "met2res": region([magic.Box(*box) for box in boxes])})


def shifted(box, dx=0.0, dy=0.0):
    return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]


def resistor_messages(record, drawn):
    findings = judge(record, drawn)
    print(f"findings: {findings}")
    assert properties(findings) <= {"resistor"}
    return messages(findings, "resistor")


def test_marker_deleted_fails_resistor(record):
    found = resistor_messages(record, with_marker(clean_drawn(record), []))
    assert found == ["no resistor marker lies on the line, so IN and OUT are one net"]


def test_marker_moved_off_the_line_fails_resistor(record):
    found = resistor_messages(record, with_marker(clean_drawn(record), [shifted(marker(record), dy=2.0)]))
    assert found == ["a resistor marker at [1.000, 1.850, 2.000, 2.150] lies off the IN line's met2",
                     "no resistor marker lies on the line, so IN and OUT are one net"]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("steps, fails", [(1, False), (2, False), (3, True)])
def test_marker_moved_along_the_line(record, sign, steps, fails):
    assert record["length_tolerance_um"] == 2 * STEP
    dx = sign * steps * STEP
    found = resistor_messages(record, with_marker(clean_drawn(record), [shifted(marker(record), dx=dx)]))
    assert found == ([f"the resistor marker covers [{1 + dx:.3f}, -0.150, {2 + dx:.3f}, 0.150], the record says "
                      f"[1.000, -0.150, 2.000, 0.150]; tolerance 0.01 um"] if fails else [])


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_marker_one_step_narrower_than_the_line_fails_resistor(record, side):
    box = list(marker(record))
    box[1 if side == "bottom" else 3] += STEP if side == "bottom" else -STEP
    found = resistor_messages(record, with_marker(clean_drawn(record), [box]))
    assert found == ["the resistor marker does not cut the line into one piece at IN and one at OUT"]


def test_second_marker_on_the_line_fails_resistor(record):
    found = resistor_messages(record, with_marker(clean_drawn(record), [marker(record), shifted(marker(record), dx=3.0)]))
    assert found == ["2 resistor markers lie on the line, the record has one",
                     "the resistor marker does not cut the line into one piece at IN and one at OUT"]


def test_marker_on_a_side_line_fails_resistor(record):
    extra = shifted(marker(record), dx=3.0, dy=SIDE)
    found = resistor_messages(record, with_marker(clean_drawn(record), [marker(record), extra]))
    assert found == [f"a resistor marker at [4.000, {SIDE - 0.15:.3f}, 5.000, {SIDE + 0.15:.3f}] lies off the IN line's met2"]


def test_marker_at_the_start_leaves_no_in_piece(record):
    box = [0.0, -0.15, 1.0, 0.15]
    record["resistor"]["box_um"] = box
    found = resistor_messages(record, with_marker(clean_drawn(record), [box]))
    assert found == ["the resistor marker does not cut the line into one piece at IN and one at OUT"]


# Garbled records

def diagonal(record):
    record["path_um"][1] = [record["path_um"][1][0], 1.0]


def straight_point(record):
    record["path_um"].insert(1, [5.0, 0.0])


def single_point(record):
    record["path_um"] = record["path_um"][:1]


def path_as_text(record):
    record["path_um"] = "0,0 40,0"


def length_off_the_path(record):
    record["length_um"] += 0.5


def zero_tolerance(record):
    record["length_tolerance_um"] = 0


def one_signal_net(record):
    record["signal"]["nets"] = ["IN"]


def same_signal_nets(record):
    record["signal"]["nets"] = ["IN", "IN"]


def no_plate_net(record):
    del record["shield_nets"]["plate"]


def shield_on_the_signal(record):
    record["shield_nets"]["left"] = "IN"


def signal_on_met1(record):
    record["signal"]["layer"] = "met1"


def zero_gap(record):
    record["shield"]["gap_um"] = 0


def no_shield(record):
    del record["shield"]


def text_width(record):
    record["signal"]["width_um"] = "0.3"


def no_resistor(record):
    del record["resistor"]


def no_marker_box(record):
    del record["resistor"]["box_um"]


def marker_box_as_text(record):
    record["resistor"]["box_um"] = "1 -0.15 2 0.15"


def marker_off_the_path(record):
    record["resistor"]["box_um"] = [1.0, 1.85, 2.0, 2.15]


def marker_past_the_segment(record):
    record["resistor"]["box_um"] = [-0.5, -0.15, 0.5, 0.15]


def marker_length_differs(record):
    record["resistor"]["l_um"] = 1.005


def narrow_marker(record):
    record["resistor"]["w_um"] = 0.295


def zero_marker_length(record):
    record["resistor"]["l_um"] = 0


def poly_resistor(record):
    record["resistor"]["model"] = "sky130_fd_pr__res_xhigh_po_1p41"


def no_resistor_model(record):
    del record["resistor"]["model"]


GARBLES = [diagonal, straight_point, single_point, path_as_text, length_off_the_path, zero_tolerance, one_signal_net,
           same_signal_nets, no_plate_net, shield_on_the_signal, signal_on_met1, zero_gap, no_shield, text_width,
           no_resistor, no_marker_box, marker_box_as_text, marker_off_the_path, marker_past_the_segment,
           marker_length_differs, narrow_marker, zero_marker_length, poly_resistor, no_resistor_model]


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_record_is_refused(record, garble):
    drawn = clean_drawn(record)
    garble(record)
    with pytest.raises(MatchError):
        judge(record, drawn)


CELL = "shield_line_L40"


def write_record(folder, record):
    (folder / f"{CELL}.match.json").write_text(json.dumps({"cell": CELL, "version": 1, **record}, indent=1) + "\n")


def run_check(folder, capsys):
    code = matching.main([str(folder / CELL)])
    return code, capsys.readouterr().out


def test_garbled_record_file_is_an_error(tmp_path, capsys):
    shutil.copy(CASES / "shield_garbled.match.json", tmp_path / f"{CELL}.match.json")
    code, out = run_check(tmp_path, capsys)
    assert code == 2 and f"MATCH ERROR {CELL}" in out


@pytest.mark.parametrize("garble", [diagonal, length_off_the_path, no_plate_net, no_resistor, marker_off_the_path])
def test_garbled_record_on_the_command_line_is_an_error(tmp_path, capsys, garble):
    record = record_of(CELL)
    garble(record)
    write_record(tmp_path, record)
    code, out = run_check(tmp_path, capsys)
    assert code == 2 and f"MATCH ERROR {CELL}" in out


# Paths that the primitive refuses

@pytest.mark.parametrize("path, says", [([(0.0, 0.0)], "two points"), ([(0.0, 0.0), (10.0, 5.0)], "axis-parallel"),
                                        ([(0.0, 0.0), (10.0, 0.0), (20.0, 0.0)], "does not bend"),
                                        ([(0.0, 0.0), (10.0, 0.0), (10.0, 1.0), (20.0, 1.0)], "shorter than the plate"),
                                        ([(0.0, 0.0), (2.5, 0.0), (2.5, 10.0)], "too short to hold")])
def test_unusable_path_is_refused(path, says):
    with pytest.raises(ValueError, match=says):
        shield.draw(magic.Layout("x"), path)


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


# Resistor marker of a built cell, edited in its Magic layout

def edit_marker(text, change):
    """Turns the marker rect into plain metal2, then puts a marker 2 um off the line if asked."""
    assert "magscale 1 2" in text.splitlines()
    lines = text.splitlines()
    start = lines.index("<< rmetal2 >>")
    rect = lines[start + 1]
    assert rect.startswith("rect ") and lines[start + 2].startswith("<< ")
    lines[start] = "<< metal2 >>"
    if change == "moved off the line":
        x0, y0, x1, y1 = map(int, rect.split()[1:])
        shift = round(2.0 / STEP)
        lines[start + 2:start + 2] = ["<< rmetal2 >>", f"rect {x0} {y0 + shift} {x1} {y1 + shift}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change", ["deleted", "moved off the line"])
@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_with_its_marker_edited_fails(built, tmp_path, capsys, cell, change):
    shutil.copy(built / f"{cell}.match.json", tmp_path)
    (tmp_path / f"{cell}.mag").write_text(edit_marker((built / f"{cell}.mag").read_text(), change))
    print(f"matching {cell} with its resistor marker {change}")
    assert matching.main([str(tmp_path / cell)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"MATCH FAIL {cell}: resistor" in out.splitlines()
    assert "no resistor marker lies on the line, so IN and OUT are one net" in out
    assert ("lies off the IN line's met2" in out) == (change == "moved off the line")


@pytest.mark.parametrize("cell, length", [("shield_line_L40", 40.0), ("shield_line_L50_B2", 20.0 + 10.0 + 20.0)])
def test_built_line_length_matches_hand_calculation(built, cell, length):
    print(f"extracting {cell}")
    drawn = matching.read_layout(built / f"{cell}.mag", built / "run" / "hand" / cell)
    labels = [label for label in drawn.labels if label.text == "IN"]
    assert len(labels) == 1
    probe = db.Region(db.Box(*to_dbu([labels[0].x, labels[0].y, labels[0].x, labels[0].y])).enlarged(1))
    line = drawn.regions["met2"].interacting(probe)
    assert line.count() == 1
    assert shield_judge.centre_length(next(line.each())) == pytest.approx((length, shield.LINE_WIDTH), abs=1e-6)

    # Keep the resistor segment inside the line, 1 um long from 1 um after IN
    resistors = [device for device in drawn.devices if device.model == shield.MODEL]
    assert len(resistors) == 1
    assert (resistors[0].x, resistors[0].y) == pytest.approx((1.5, 0.0), abs=1e-6)
    assert resistors[0].ends == frozenset({"IN", "OUT"})


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_one_resistor_and_listed_ports(built, cell):
    lines = (built / f"{cell}.spice").read_text().splitlines()
    assert f".subckt {cell} IN OUT VSS" in lines
    devices = [line for line in lines if line and line[0] in "RXCMQ"]
    assert devices == [f"R1 IN OUT {shield.MODEL} w=0.3 l=1"]
    assert not any(" m=" in line or "mult=" in line for line in lines)
    ports = [line.split() for line in (built / f"{cell}.ports").read_text().splitlines() if not line.startswith("#")]
    assert ports == [["IN", "inout", "met2"], ["OUT", "inout", "met2"], ["VSS", "inout", "met1"]]


@pytest.mark.parametrize("cell", CELLS)
def test_record_holds_nets_length_and_path(built, cell):
    record = matching.load_record(built / f"{cell}.match.json")
    assert record["primitive"] == "shield"
    assert record["signal"]["nets"] == ["IN", "OUT"]
    assert record["shield_nets"] == {"left": "VSS", "right": "VSS", "plate": "VSS"}
    assert record["path_um"] == [list(point) for point in shield.PATHS[cell]]
    assert record["length_um"] == shield.length_of(shield.PATHS[cell])


# Capacitance of the line to its shields

# Metal2 figures of the PDK's Magic extraction rules: area and fringe over metal1, and side coupling
AREA_AF_UM2 = 133.86
FRINGE_AF_UM = 67.05
SIDEWALL_AF_UM = 50.0
SIDEWALL_OFFSET_UM = 0.3


def hand_capacitance_af_um():
    """Area under the line, the fringe that reaches the plate inside the gap, and both side couplings."""
    area = AREA_AF_UM2 * shield.LINE_WIDTH

    # Magic lets a fringe reach out only to the next metal2 edge, as 2/pi atan(0.02 C_area d)
    fringe = FRINGE_AF_UM * 2 / math.pi * math.atan(0.02 * AREA_AF_UM2 * shield.GAP)
    side = SIDEWALL_AF_UM / (shield.GAP + SIDEWALL_OFFSET_UM)
    return area + 2 * fringe + 2 * side


def extracted_to_shield_ff(netlist):
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if line.startswith("C") and "VSS" in words[1:3] and "untied_substrate" not in words[1:3]:
            total += float(words[3]) * 1e15
    return total


def test_hand_capacitance_per_um():
    assert hand_capacitance_af_um() == pytest.approx(40.158 + 2 * 28.889 + 2 * 83.333, abs=0.01)


@pytest.mark.parametrize("cell, within", [("shield_line_L40", 0.002), ("shield_line_L50_B2", 0.01)])
def test_extracted_capacitance_matches_hand_calculation(built, tmp_path, cell, within):
    root = Path(__file__).resolve().parents[1]
    config = tmp_path / "extract.toml"
    config.write_text(f'include = "{root / "signoff" / "refbias.limits.toml"}"\n\n[library]\ncells = ["{cell}"]\n'
                      f'layout = "{built}/{{cell}}.mag"\nschematic = "{built}/{{cell}}.spice"\n')
    print(f"signoff extract {cell}")
    done = subprocess.run(["signoff", "extract", str(config), cell], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = extracted_to_shield_ff(tmp_path / "build" / "extracted" / f"{cell}.spice")
    hand = hand_capacitance_af_um() * shield.length_of(shield.PATHS[cell]) / 1000
    print(f"{cell}: extracted {extracted:.3f} fF, hand {hand:.3f} fF")
    assert extracted == pytest.approx(hand, rel=within)
