"""Matching check on missing and garbled inputs."""

import json
import shutil
from pathlib import Path

import pytest

from cliprim import magic, matching
from cliprim.primitives import pnp_array

CASES = Path(__file__).resolve().parent / "cases"
CELL = "pnp_array_W3p40L3p40"


def good_record():
    record = pnp_array.draw(magic.Layout(CELL), "W3p40L3p40", pnp_array.roles())
    return {"cell": CELL, "version": 1, **record}


def write_record(folder, record):
    (folder / f"{CELL}.match.json").write_text(json.dumps(record, indent=1) + "\n")


def run_check(folder, capsys):
    code = matching.main([str(folder / CELL)])
    return code, capsys.readouterr().out


# Record

def test_missing_record_is_an_error(tmp_path, capsys):
    code, out = run_check(tmp_path, capsys)
    assert code == 2
    assert f"MATCH ERROR {CELL}" in out


def test_record_that_is_not_json_is_an_error(tmp_path, capsys):
    shutil.copy(CASES / "not_json.match.json", tmp_path / f"{CELL}.match.json")
    code, out = run_check(tmp_path, capsys)
    assert code == 2
    assert "is not JSON" in out


def drop_ratio(record):
    del record["ratio"]


def drop_ring_inner(record):
    del record["rings"][0]["inner_um"]


def zero_tolerance(record):
    record["centroid_tolerance_um"] = 0


def string_tolerance(record):
    record["centroid_tolerance_um"] = "0.01"


def string_ratio(record):
    record["ratio"]["value"] = "8"


def string_centroid(record):
    record["devices"]["Q1"]["centroid_um"] = ["16.23", 16.23]


@pytest.mark.parametrize("garble", [drop_ratio, drop_ring_inner, zero_tolerance, string_tolerance,
                                    string_ratio, string_centroid])
def test_garbled_record_is_an_error(tmp_path, capsys, garble):
    record = good_record()
    garble(record)
    write_record(tmp_path, record)
    code, out = run_check(tmp_path, capsys)
    assert code == 2
    assert f"MATCH ERROR {CELL}" in out


def test_record_that_is_a_list_is_an_error(tmp_path, capsys):
    (tmp_path / f"{CELL}.match.json").write_text("[1, 2, 3]\n")
    code, out = run_check(tmp_path, capsys)
    assert code == 2
    assert f"MATCH ERROR {CELL}" in out


# Layout

def test_missing_layout_is_an_error(tmp_path, capsys):
    write_record(tmp_path, good_record())
    code, out = run_check(tmp_path, capsys)
    assert code == 2
    assert "no layout" in out


@pytest.mark.parametrize("layout", ["garbled", "empty"])
def test_garbled_layout_is_an_error(tmp_path, capsys, layout):
    write_record(tmp_path, good_record())
    target = tmp_path / f"{CELL}.mag"
    if layout == "garbled":
        shutil.copy(CASES / "garbled.mag", target)
    else:
        target.write_text("")
    print(f"extracting the {layout} layout in Magic")
    code, out = run_check(tmp_path, capsys)
    assert code == 2
    assert f"MATCH ERROR {CELL}" in out


# Extraction lines

PNP_LINE = ('device msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 5305 153 5306 154 "None" '
            '"VSS" 0 0 "E2" 0 462400,2720 "VSS" 0 0')


def test_parse_ext_reads_a_pnp_line():
    devices = matching.parse_ext(f"tech sky130A\n{PNP_LINE}\n", 0.005)
    assert len(devices) == 1
    assert devices[0].nets == {"bulk": "None", "base": "VSS", "emitter": "E2", "collector": "VSS"}
    assert devices[0].x == pytest.approx(26.525)


def test_parse_ext_refuses_a_pnp_line_with_two_terminals():
    line = PNP_LINE.rsplit(' "VSS"', 1)[0]
    with pytest.raises(matching.MatchError, match="2 terminals"):
        matching.parse_ext(f"tech sky130A\n{line}\n", 0.005)


def test_parse_ext_refuses_a_line_that_is_not_a_device_line():
    with pytest.raises(matching.MatchError, match="line 2"):
        matching.parse_ext("tech sky130A\ndevice msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 5305 153\n", 0.005)
