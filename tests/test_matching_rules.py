"""Matching rules on hand-made layouts."""

import dataclasses

import klayout.db as db
import pytest

from cliprim import magic
from cliprim.matching import Device, Drawn, Label, MatchError, judge
from cliprim.primitives import pnp_array

from helpers import bottom_middle, index_of, messages, nudged, properties, ring_band, to_dbu

NETS = pnp_array.NETS


@pytest.fixture
def record():
    return pnp_array.draw(magic.Layout("x"), "W3p40L3p40", pnp_array.roles())


def unit_device(record, unit, **nets):
    wiring = {"base": "VSS", "emitter": NETS[unit["device"]], "collector": "VSS"}
    wiring.update(nets)
    x, y = unit["centre_um"]
    return Device(record["model"], x, y, wiring)


def clean_drawn(record):
    ring = record["rings"][0]
    devices = [unit_device(record, unit) for unit in record["units"]]
    regions = {layer: ring_band(ring) for layer in ring["layers"] + ["licon", "mcon"]}
    return Drawn(devices, regions, [Label(ring["net"], "met1", *bottom_middle(ring))])


def rewired(record, drawn, row, col, **nets):
    devices = list(drawn.devices)
    index = index_of(record, row, col)
    devices[index] = unit_device(record, record["units"][index], **nets)
    return dataclasses.replace(drawn, devices=devices)


def shifted(drawn, emitter, dx, dy=0.0):
    devices = [dataclasses.replace(device, x=device.x + dx, y=device.y + dy) if device.nets["emitter"] == emitter else device
               for device in drawn.devices]
    return dataclasses.replace(drawn, devices=devices)


# Clean layout

def test_clean_layout_has_no_findings(record):
    assert record["ratio"]["value"] == 8
    assert judge(record, clean_drawn(record)) == []


# Ratio

def test_one_q2_unit_as_dummy_fails_ratio(record):
    drawn = rewired(record, clean_drawn(record), 1, 1, emitter="VSS")
    findings = judge(record, drawn)
    assert "ratio" in properties(findings)
    assert any("7:1" in message for message in messages(findings, "ratio"))
    assert "dummy count" in properties(findings)


@pytest.mark.parametrize("value", [7, 9])
def test_ratio_value_beside_the_layout_fails(record, value):
    record["ratio"]["value"] = value
    assert properties(judge(record, clean_drawn(record))) == {"ratio"}


@pytest.mark.parametrize("how", ["rewired", "removed"])
def test_missing_q1_fails_ratio(record, how):
    drawn = clean_drawn(record)
    if how == "rewired":
        drawn = rewired(record, drawn, 2, 2, emitter="VSS")
    else:
        drawn = dataclasses.replace(drawn, devices=[device for device in drawn.devices if device.nets["emitter"] != "E1"])
    findings = judge(record, drawn)
    assert "ratio" in properties(findings)
    assert any("8:0" in message for message in messages(findings, "ratio"))


# Centroid tolerance

def test_q1_just_past_tolerance_fails_centroid(record):
    tolerance = record["centroid_tolerance_um"]
    findings = judge(record, shifted(clean_drawn(record), "E1", tolerance * 1.1))
    assert "centroid" in properties(findings)


def test_q1_just_inside_tolerance_passes(record):
    tolerance = record["centroid_tolerance_um"]
    assert judge(record, shifted(clean_drawn(record), "E1", tolerance * 0.9)) == []


# Unequal centroids, with the record's devices in either order

@pytest.mark.parametrize("role", ["Q1", "Q2"])
def test_unequal_centroids_fail_in_either_order(record, role):
    drawn = shifted(clean_drawn(record), NETS[role], 0.5)
    swapped = dict(record, devices=dict(reversed(list(record["devices"].items()))),
                   common_centroid=list(reversed(record["common_centroid"])))
    assert list(swapped["devices"]) == ["Q2", "Q1"]

    for findings in (judge(record, drawn), judge(swapped, drawn)):
        found = messages(findings, "centroid")
        assert any(message.startswith(f"{role} lies at") for message in found)
        assert any("0.500 um apart" in message for message in found)
        assert len(found) == 2


# Dummies

def test_dummy_with_base_on_another_net_fails(record):
    drawn = rewired(record, clean_drawn(record), 0, 0, base="NB")
    found = properties(judge(record, drawn))
    assert "dummy count" in found
    assert "terminals" in found


def test_seventeen_dummies_fail(record):
    drawn = rewired(record, clean_drawn(record), 3, 3, emitter="VSS")
    found = messages(judge(record, drawn), "dummy count")
    assert found and found[0].startswith("17 dummies")


@pytest.mark.parametrize("count", [15, 17])
def test_record_whose_count_disagrees_with_its_units_is_refused(record, count):
    record["dummies"]["count"] = count
    with pytest.raises(MatchError, match="dummies"):
        judge(record, clean_drawn(record))


def test_record_whose_unit_is_off_its_grid_is_refused(record):
    record["units"][3]["centre_um"][0] += 0.005
    with pytest.raises(MatchError, match="not on the record's grid"):
        judge(record, clean_drawn(record))


# Ring

def cut(record, drawn, layer, notch):
    """Cuts a 0.005 um slot across the right side of the ring; a notch stops 0.005 um short of the inner edge."""
    ring = record["rings"][0]
    inner, outer = to_dbu(ring["inner_um"]), to_dbu(ring["outer_um"])
    middle = (inner[1] + inner[3]) // 2
    start = inner[2] + 5 if notch else inner[2] - 100
    regions = dict(drawn.regions)
    regions[layer] = regions[layer] - db.Region(db.Box(start, middle, outer[2] + 100, middle + 5))
    return dataclasses.replace(drawn, regions=regions)


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_one_step_gap_opens_the_ring(record, layer):
    findings = judge(record, cut(record, clean_drawn(record), layer, notch=False))
    assert properties(findings) == {"ring"}
    assert any("open" in message for message in messages(findings, "ring"))


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_notch_one_step_short_keeps_the_ring(record, layer):
    assert judge(record, cut(record, clean_drawn(record), layer, notch=True)) == []


def test_missing_ring_fails(record):
    drawn = dataclasses.replace(clean_drawn(record), regions={})
    found = messages(judge(record, drawn), "ring")
    assert sum("missing" in message for message in found) == 3
    assert sum("joins" in message for message in found) == 2


@pytest.mark.parametrize("contact", ["licon", "mcon"])
def test_ring_without_contacts_fails(record, contact):
    drawn = clean_drawn(record)
    regions = {layer: region for layer, region in drawn.regions.items() if layer != contact}
    found = messages(judge(record, dataclasses.replace(drawn, regions=regions)), "ring")
    assert len(found) == 1 and found[0].startswith(f"no {contact} joins")


@pytest.mark.parametrize("text, layer, where", [
    ("VSS", "met1", "centre"),
    ("VDD", "met1", "ring"),
    ("VSS", "li1", "ring"),
])
def test_ring_label_must_be_vss_on_met1(record, text, layer, where):
    ring = record["rings"][0]
    x, y = bottom_middle(ring) if where == "ring" else record["devices"]["Q1"]["centroid_um"]
    drawn = dataclasses.replace(clean_drawn(record), labels=[Label(text, layer, x, y)])
    findings = judge(record, drawn)
    assert properties(findings) == {"ring"}
    assert any("label" in message for message in messages(findings, "ring"))


# Grid

def test_dummy_just_off_its_place_fails_grid(record):
    tolerance = record["centroid_tolerance_um"]
    drawn = nudged(record, clean_drawn(record), 0, 0, tolerance * 1.1)
    assert properties(judge(record, drawn)) == {"grid"}


def test_dummy_just_inside_its_place_passes(record):
    tolerance = record["centroid_tolerance_um"]
    assert judge(record, nudged(record, clean_drawn(record), 0, 0, tolerance * 0.9)) == []


def test_device_of_another_model_fails_grid(record):
    drawn = clean_drawn(record)
    extra = Device("sky130_fd_pr__nfet_01v8", 3.35, 3.35, {})
    findings = judge(record, dataclasses.replace(drawn, devices=drawn.devices + [extra]))
    assert properties(findings) == {"grid"}
    assert any("sky130_fd_pr__nfet_01v8" in message for message in messages(findings, "grid"))


# Place the stray unit before and after the real one
@pytest.mark.parametrize("order", ["stray first", "stray second"])
def test_second_unit_on_one_place_fails_in_either_order(record, order):
    drawn = clean_drawn(record)
    index = index_of(record, 1, 1)
    stray = unit_device(record, record["units"][index], emitter="NX")
    devices = list(drawn.devices)
    devices.insert(index if order == "stray first" else index + 1, stray)
    assert "grid" in properties(judge(record, dataclasses.replace(drawn, devices=devices)))
