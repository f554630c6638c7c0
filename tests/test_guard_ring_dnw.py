"""Deep n-well ring."""

import dataclasses
import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cliprim import magic, matching
from cliprim.magic import Box
from cliprim.matching import Drawn, Label, MatchError, judge, rings
from cliprim.primitives import guard_ring

from helpers import bottom_middle, properties, to_dbu

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NET = "VNW"
ENCLOSED = Box(0.0, 0.0, 10.0, 8.0)


@pytest.fixture
def record():
    ring = guard_ring.draw_dnw(magic.Layout("x"), ENCLOSED, NET)
    return {"primitive": "guard_ring", "rings": [ring]}


def band(ring):
    return db.Region(db.Box(*to_dbu(ring["outer_um"]))) - db.Region(db.Box(*to_dbu(ring["inner_um"])))


def deep_well(ring):
    return db.Region(db.Box(*to_dbu(Box(*ring["inner_um"]).grown(guard_ring.DNW_INSIDE).as_list())))


def clean_drawn(record):
    ring = record["rings"][0]
    regions = {layer: band(ring) for layer in ring["layers"] + ["licon", "mcon"]}
    regions["dnwell"] = deep_well(ring)
    return Drawn([], regions, [Label(NET, "met1", *bottom_middle(ring))])


def with_region(drawn, layer, region):
    return dataclasses.replace(drawn, regions={**drawn.regions, layer: region})


def messages(findings):
    return [finding.message for finding in findings]


# Record against a hand calculation

def test_record_boxes_follow_the_pdk_rules(record):
    ring = record["rings"][0]
    assert ring["kind"] == "dnw"
    assert ring["layers"] == ["dnwell", "nwell", "tap", "li1", "met1"]
    assert ring["inner_um"] == [0.0, 0.0, 10.0, 8.0]

    # Check 1.03 um of dnwell beyond the hole plus 0.40 um of n-well beyond the dnwell
    assert ring["outer_um"] == [-1.43, -1.43, 11.43, 9.43]
    assert ring["width_um"] == 1.43


def test_drawn_boxes_follow_the_rules():
    layout = magic.Layout("x")
    guard_ring.draw_dnw(layout, ENCLOSED, NET)
    painted = [(line.split()[1], previous[4:]) for previous, line in zip(layout.lines, layout.lines[1:])
               if line.startswith("paint")]
    assert painted[0] == ("dnwell", "-1.030um -1.030um 11.030um 9.030um")

    # Leave the n-well hole open: four sides, the bottom one from -1.43 to 0
    wells = [where for layer, where in painted if layer == "nwell"]
    assert len(wells) == 4
    assert wells[0] == "-1.430um -1.430um 11.430um 0.000um"

    # Centre the 0.41 um n-tap 0.51 um inside the n-well ring
    taps = [where for layer, where in painted if layer == "nsd"]
    assert taps[0] == "-0.920um -0.920um 10.920um -0.510um"


# Clean layout

def test_clean_ring_has_no_findings(record):
    assert judge(record, clean_drawn(record)) == []


# Gaps and notches

def cut(record, drawn, layer, notch):
    """Cuts a 0.005 um slot across the east side; a notch stops 0.005 um short of the enclosed box."""
    ring = record["rings"][0]
    inner, outer = to_dbu(ring["inner_um"]), to_dbu(ring["outer_um"])
    middle = (inner[1] + inner[3]) // 2
    start = inner[2] + 5 if notch else inner[2] - 100
    return with_region(drawn, layer, drawn.regions[layer] - db.Region(db.Box(start, middle, outer[2] + 100, middle + 5)))


@pytest.mark.parametrize("layer", guard_ring.DNW_LAYERS)
def test_one_step_gap_opens_the_ring(record, layer):
    print(f"cutting the {layer} ring")
    findings = judge(record, cut(record, clean_drawn(record), layer, notch=False))
    assert properties(findings) == {"ring"}
    assert any(f"the {layer} ring" in message and "open" in message for message in messages(findings))


@pytest.mark.parametrize("layer", guard_ring.DNW_LAYERS)
def test_notch_one_step_short_keeps_the_ring(record, layer):
    assert judge(record, cut(record, clean_drawn(record), layer, notch=True)) == []


# Deep n-well under the enclosed box

def test_missing_dnwell_fails(record):
    drawn = clean_drawn(record)
    regions = {layer: region for layer, region in drawn.regions.items() if layer != "dnwell"}
    found = messages(judge(record, dataclasses.replace(drawn, regions=regions)))
    assert any("no dnwell" in message and "missing" in message for message in found)
    assert any("bare" in message for message in found)
    assert len(found) == 2


def test_dnwell_slot_one_step_inside_the_box_fails(record):
    x0, y0, _, y1 = to_dbu(ENCLOSED.as_list())
    drawn = clean_drawn(record)
    drawn = with_region(drawn, "dnwell", drawn.regions["dnwell"] - db.Region(db.Box(x0, y0, x0 + 5, y1)))
    findings = judge(record, drawn)
    assert properties(findings) == {"ring"}
    assert messages(findings) == [f"the dnwell of the {NET} ring leaves [0.0, 0.0, 0.005, 8.0] "
                                  f"of the enclosed box [0.0, 0.0, 10.0, 8.0] bare"]


def test_dnwell_edge_one_step_short_of_the_box_fails(record):
    x0, y0, x1, y1 = to_dbu(ENCLOSED.grown(guard_ring.DNW_INSIDE).as_list())
    drawn = with_region(clean_drawn(record), "dnwell", db.Region(db.Box(5, y0, x1, y1)))
    found = messages(judge(record, drawn))
    assert any("bare" in message for message in found)
    assert any("the dnwell ring" in message and "open" in message for message in found)


def test_dnwell_only_under_the_box_fails(record):
    drawn = with_region(clean_drawn(record), "dnwell", db.Region(db.Box(*to_dbu(ENCLOSED.as_list()))))
    found = messages(judge(record, drawn))
    assert found == [f"no dnwell in the {NET} ring's band; the ring is missing"]


# Deep n-well that no ring of the record holds

@pytest.mark.parametrize("steps, fails", [(0, False), (1, True)])
def test_dnwell_past_the_outer_box(record, steps, fails):
    x0, y0, x1, y1 = to_dbu(record["rings"][0]["outer_um"])
    drawn = with_region(clean_drawn(record), "dnwell", db.Region(db.Box(x0, y0, x1 + 5 * steps, y1)))
    found = messages(judge(record, drawn))
    print(f"dnwell {steps} steps past the outer box: {found}")
    assert found == ([f"the dnwell at [{x1 * 0.001:g}, {y0 * 0.001:g}, {x1 * 0.001 + 0.005:g}, {y1 * 0.001:g}] "
                      f"lies in no deep n-well ring of the record"] if fails else [])


def test_dnwell_under_a_ptap_ring_alone_fails(record):
    well = guard_ring.draw_ptap(magic.Layout("x"), ENCLOSED, "VPW")
    regions = {layer: band(well) for layer in well["layers"] + ["licon", "mcon"]}
    regions["dnwell"] = deep_well(record["rings"][0])
    drawn = Drawn([], regions, [Label("VPW", "met1", *bottom_middle(well))])
    alone = dict(record, rings=[well])
    found = messages(judge(alone, drawn))
    assert found == ["the dnwell at [-1.03, -1.03, 11.03, 9.03] lies in no deep n-well ring of the record"]
    regions.pop("dnwell")
    assert judge(alone, dataclasses.replace(drawn, regions=regions)) == []


# A p-tap ring inside the deep n-well ring, listed in either order

@pytest.mark.parametrize("order", ["ptap first", "dnw first"])
def test_open_ring_is_named_in_either_order(record, order):
    well = guard_ring.draw_ptap(magic.Layout("x"), ENCLOSED.grown(-1.5), "VPW")
    rings = [well, record["rings"][0]] if order == "ptap first" else [record["rings"][0], well]
    both = dict(record, rings=rings)
    drawn = clean_drawn(record)
    regions = dict(drawn.regions)
    for layer in well["layers"] + ["licon", "mcon"]:
        regions[layer] = regions[layer] + band(well)
    x, y = bottom_middle(well)
    drawn = dataclasses.replace(drawn, regions=regions, labels=drawn.labels + [Label("VPW", "met1", x, y)])
    assert judge(both, drawn) == []

    # Cut the p-tap ring's metal1 on its east side
    inner, outer = to_dbu(well["inner_um"]), to_dbu(well["outer_um"])
    middle = (inner[1] + inner[3]) // 2
    regions["met1"] = regions["met1"] - db.Region(db.Box(inner[2] - 100, middle, outer[2] + 100, middle + 5))
    found = messages(judge(both, dataclasses.replace(drawn, regions=regions)))
    assert found == [f"the met1 ring around {well['inner_um']} is open"]


# Net label on the n-tap ring's metal1

@pytest.mark.parametrize("text, layer, where", [
    (NET, "met1", "centre"),
    ("VPW", "met1", "ring"),
    (NET, "li1", "ring"),
])
def test_ring_label_must_be_its_net_on_met1(record, text, layer, where):
    ring = record["rings"][0]
    x, y = bottom_middle(ring) if where == "ring" else ENCLOSED.centre
    drawn = dataclasses.replace(clean_drawn(record), labels=[Label(text, layer, x, y)])
    findings = judge(record, drawn)
    assert messages(findings) == [f"the met1 ring carries no {NET} label"]


# Records that the check refuses

def drop(key):
    def garble(ring):
        del ring[key]
    garble.__name__ = f"drop_{key}"
    return garble


def setting(key, value):
    def garble(ring):
        ring[key] = value
    garble.__name__ = f"{key}_{value}".replace(" ", "")
    return garble


def without_layer(layer):
    def garble(ring):
        ring["layers"].remove(layer)
    garble.__name__ = f"without_{layer}"
    return garble


def unmarked(ring):
    del ring["kind"]
    ring["layers"].remove("dnwell")


def relabelled(ring):
    ring["kind"] = "ntap"
    ring["layers"].remove("dnwell")


GARBLES = [*[drop(field) for field in rings.FIELDS], unmarked, relabelled, setting("kind", "ptap"),
           setting("kind", ["dnw"]), setting("kind", "pwell"), setting("net", ""), setting("closed", False),
           setting("closed", "yes"), setting("inner_um", [0, 0, "10", 8]), setting("outer_um", [0.0, 0.0, 10.0, 8.0]),
           setting("width_um", 1.425), setting("width_um", 1.435), setting("width_um", "1.43"),
           without_layer("dnwell"), without_layer("nwell"), without_layer("met1"),
           setting("layers", ["dnwel", "nwell", "tap", "li1", "met1"]),
           setting("layers", ["dnwell", "nwell", "tap", "li1", "met1", "met1"]),
           setting("layers", [["dnwell"], "nwell", "tap", "li1", "met1"])]


@pytest.mark.parametrize("garble", GARBLES, ids=lambda garble: garble.__name__)
def test_garbled_ring_is_refused(record, garble):
    drawn = clean_drawn(record)
    garble(record["rings"][0])
    with pytest.raises(MatchError) as refused:
        judge(record, drawn)
    print(f"{garble.__name__}: {refused.value}")


@pytest.mark.parametrize("field", rings.FIELDS)
def test_missing_field_is_named(record, field):
    drawn = clean_drawn(record)
    del record["rings"][0][field]
    with pytest.raises(MatchError, match=f"^record ring 0 has no {field}$"):
        judge(record, drawn)


@pytest.mark.parametrize("garble", [drop("kind"), without_layer("dnwell"), unmarked], ids=lambda garble: garble.__name__)
def test_garbled_record_is_exit_2(tmp_path, capsys, record, garble):
    garble(record["rings"][0])
    cell = "guard_ring_dnw_L5p30"
    (tmp_path / f"{cell}.match.json").write_text(json.dumps({"cell": cell, "version": 1, **record}))
    assert matching.main([str(tmp_path / cell)]) == 2
    assert f"MATCH ERROR {cell}" in capsys.readouterr().out


# Library cells built in Magic

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("dnw")
    cells = [guard_ring.build_dnw(out, length) for length in guard_ring.DNW_LENGTHS]
    return out, cells


def test_library_cells_are_listed():
    assert {"guard_ring_dnw_L5p30", "guard_ring_dnw_L3p00"} <= set(guard_ring.CELLS)


def test_cells_differ_in_enclosed_box(built):
    out, cells = built
    boxes = [json.loads((out / f"{cell}.match.json").read_text())["rings"][1]["inner_um"] for cell in cells]
    assert boxes[0] != boxes[1]


def test_netlist_has_one_resistor_on_the_isolated_well(built):
    out, cells = built
    for cell in cells:
        lines = (out / f"{cell}.spice").read_text().splitlines()
        assert f".subckt {cell} R1 R2 VPW VNW" in lines
        devices = [line for line in lines if line.startswith("X")]
        assert len(devices) == 1
        assert devices[0].split()[1:5] == ["R1", "R2", "VPW", "sky130_fd_pr__res_xhigh_po_1p41"]
        assert " m=" not in devices[0] and "mult" not in devices[0]


def test_cell_boxes_against_a_hand_calculation(built):
    out, cells = built
    rings = json.loads((out / "guard_ring_dnw_L3p00.match.json").read_text())["rings"]

    # Resistor 1.41 by 2 x 2.16 + 3.00 - 0.16 um, p-tap ring 0.75 away and 0.41 wide, then 0.50 of p-well
    height = 2 * 2.16 + 3.00 - 0.16
    near, far = 0.75 + 0.41 + 0.50, 1.43
    assert rings[0]["net"] == "VPW" and rings[1]["net"] == NET
    assert rings[1]["inner_um"] == pytest.approx([-near, -near, 1.41 + near, height + near], abs=1e-9)
    assert rings[1]["outer_um"] == pytest.approx([-near - far, -near - far, 1.41 + near + far, height + near + far],
                                                 abs=1e-9)


def test_built_cells_pass_the_matching_check(built):
    out, cells = built
    for cell in cells:
        print(f"matching {cell} in Magic")
        assert matching.check(out / cell) == []


@pytest.fixture(scope="module")
def drawn_l5p30(built):
    out, cells = built
    assert cells[0] == "guard_ring_dnw_L5p30"
    print(f"extracting {cells[0]}")
    return matching.read_layout(out / f"{cells[0]}.mag", out / "run" / "bare" / cells[0])


def test_built_cell_without_the_dnw_ring_fails(built, drawn_l5p30):
    out, cells = built
    record = json.loads((out / f"{cells[0]}.match.json").read_text())
    drawn = drawn_l5p30
    regions = {layer: region for layer, region in drawn.regions.items() if layer not in ("dnwell", "nwell")}
    found = messages(judge(record, dataclasses.replace(drawn, regions=regions)))
    assert any("no dnwell" in message for message in found)
    assert any("no nwell" in message for message in found)


# The deep n-well ring's record without its kind and its dnwell layer

UNMARKED = CASES / "ring_dnw_unmarked.match.json"


def test_unmarked_case_is_the_built_record_less_two_fields(built):
    out, _ = built
    record = json.loads((out / "guard_ring_dnw_L5p30.match.json").read_text())
    unmarked(record["rings"][1])
    assert json.loads(UNMARKED.read_text()) == record


def test_unmarked_case_is_exit_2(built, tmp_path, capsys):
    out, _ = built
    cell = "guard_ring_dnw_L5p30"
    shutil.copy(UNMARKED, tmp_path / f"{cell}.match.json")
    shutil.copy(out / f"{cell}.mag", tmp_path)
    assert matching.main([str(tmp_path / cell)]) == 2
    assert f"MATCH ERROR {cell}: record ring 1 has no kind" in capsys.readouterr().out


@pytest.mark.parametrize("change", ["relabelled as a tap ring", "left out"])
def test_built_dnwell_outside_the_record_fails(built, drawn_l5p30, change):
    out, cells = built
    record = json.loads((out / f"{cells[0]}.match.json").read_text())
    assert judge(record, drawn_l5p30) == []
    if change == "left out":
        record["rings"].pop(1)
    else:
        record["rings"][1].update(kind="ntap", layers=list(rings.TAP_LAYERS))
    found = messages(judge(record, drawn_l5p30))
    print(f"deep n-well ring {change}: {found}")
    assert found == ["the dnwell at [-2.69, -2.69, 4.1, 12.15] lies in no deep n-well ring of the record"]


# Fault patches apply without fuzz

@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda path: path.stem)
def test_fault_patch_applies_exactly(patch):
    with open(patch) as text:
        done = subprocess.run(["patch", "-p1", "--dry-run", "-F0"], cwd=ROOT, stdin=text, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
