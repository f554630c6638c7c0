"""Matching check on missing and garbled inputs."""

import copy
import importlib
import json
import pkgutil
import shutil
from pathlib import Path

import pytest

from cliprim import build, magic, matching, primitives
from cliprim.matching import rings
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


# One cell of every primitive module, built in Magic for its record

def first_cells():
    cells = {}
    for info in sorted(pkgutil.iter_modules(primitives.__path__), key=lambda info: info.name):
        module = importlib.import_module(f"{primitives.__name__}.{info.name}")
        if getattr(module, "CELLS", None):
            cells[info.name] = sorted(module.CELLS)[0]
    return cells


FIRST_CELLS = first_cells()


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    out = tmp_path_factory.mktemp("records")
    print(f"building {', '.join(FIRST_CELLS.values())}")
    assert build.main(["--out", str(out), *FIRST_CELLS.values()]) == 0
    return {cell: json.loads((out / f"{cell}.match.json").read_text()) for cell in FIRST_CELLS.values()}


def check_folder(folder, cell, capsys):
    code = matching.main([str(folder / cell)])
    return code, capsys.readouterr().out


def test_every_primitive_module_has_a_cell_here():
    assert {"guard_ring", "input_pair", "mim_array", "mirror", "mos", "pnp_array", "res_string",
            "shield"} <= set(FIRST_CELLS)


# Record

@pytest.mark.parametrize("cell", FIRST_CELLS.values())
def test_missing_record_is_an_error(tmp_path, capsys, cell):
    code, out = check_folder(tmp_path, cell, capsys)
    assert code == 2
    assert f"MATCH ERROR {cell}" in out


@pytest.mark.parametrize("cell", FIRST_CELLS.values())
def test_record_that_is_not_json_is_an_error(tmp_path, capsys, cell):
    shutil.copy(CASES / "not_json.match.json", tmp_path / f"{cell}.match.json")
    code, out = check_folder(tmp_path, cell, capsys)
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


# Ring fields that every ring record carries

def test_first_cells_write_every_kind_of_ring(records):
    kinds = {ring["kind"] for record in records.values() for ring in record["rings"]}
    assert kinds == set(rings.KIND_LAYERS)


@pytest.mark.parametrize("cell", FIRST_CELLS.values())
def test_built_record_passes_the_record_check(records, cell):
    matching.check_record(records[cell])


@pytest.mark.parametrize("field", rings.FIELDS)
def test_ring_without_a_field_is_an_error(tmp_path, capsys, records, field):
    checked = 0
    for cell, record in records.items():
        for index in range(len(record["rings"])):
            print(f"{cell} ring {index} without {field}")
            garbled = copy.deepcopy(record)
            del garbled["rings"][index][field]
            folder = tmp_path / f"{cell}_{index}"
            folder.mkdir()
            (folder / f"{cell}.match.json").write_text(json.dumps(garbled))
            code, out = check_folder(folder, cell, capsys)
            assert code == 2, out
            assert f"MATCH ERROR {cell}: record ring {index} has no {field}" in out
            checked += 1
    assert checked, "no built record has a ring"


def test_record_that_is_a_list_is_an_error(tmp_path, capsys):
    (tmp_path / f"{CELL}.match.json").write_text("[1, 2, 3]\n")
    code, out = run_check(tmp_path, capsys)
    assert code == 2
    assert f"MATCH ERROR {CELL}" in out


# Layout

@pytest.mark.parametrize("cell", FIRST_CELLS.values())
def test_missing_layout_is_an_error(tmp_path, capsys, records, cell):
    (tmp_path / f"{cell}.match.json").write_text(json.dumps(records[cell]))
    code, out = check_folder(tmp_path, cell, capsys)
    assert code == 2
    assert "no layout" in out


@pytest.mark.parametrize("layout", ["garbled", "empty"])
@pytest.mark.parametrize("cell", FIRST_CELLS.values())
def test_garbled_layout_is_an_error(tmp_path, capsys, records, cell, layout):
    (tmp_path / f"{cell}.match.json").write_text(json.dumps(records[cell]))
    target = tmp_path / f"{cell}.mag"
    if layout == "garbled":
        shutil.copy(CASES / "garbled.mag", target)
    else:
        target.write_text("")
    print(f"extracting the {layout} layout of {cell} in Magic")
    code, out = check_folder(tmp_path, cell, capsys)
    assert code == 2
    assert f"MATCH ERROR {cell}" in out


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
