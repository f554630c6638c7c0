"""Reference core: cells, schematic and netlist."""

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from cliprim import build, symbols, window
from cliprim.primitives import core_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "netlist" / "bgr_core.spice"
SCHEMATIC = ROOT / "xschem" / "bgr_core.sch"
PORTS = ["A", "B", "G", "VREF", "IOUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "VSS"]


def load_runner():
    spec = importlib.util.spec_from_file_location("run_trim_ideal", ROOT / "benches" / "study" / "run_trim_ideal.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instance_lines(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))]


# Unit counts from the sizing parameter file

def test_units_of_the_sizing_file():
    units = core_cells.read_units(CASES / "core_units_even.toml")
    print(f"units: {units}")
    assert units == {"r1": 10, "r2_fixed": 75, "r3": 48, "r4": 11}
    counts = core_cells.core_units(units)
    assert counts["R2a"] == counts["R2b"] == 75 + 31


@pytest.mark.parametrize("case", ["core_units_no_r4", "core_units_text", "core_units_garbled", "missing"])
def test_bad_sizing_file_fails(case):
    with pytest.raises(core_cells.SizingFileError) as error:
        core_cells.read_units(CASES / f"{case}.toml")
    print(f"{case}: {error.value}")


def test_strings_of_the_sized_counts():
    plans = core_cells.plans(core_cells.read_units(CASES / "core_units_even.toml"))
    r2 = plans["res_string_R2_L5p30"]
    assert r2.units == {"A": 106, "B": 106} and r2.spare == ()
    assert r2.segment_taps("A") == ["TA1", "TA3", "TA7", "TA15", "TA31"]
    assert plans["res_string_R4_L5p30"].units == {"A": 12, "B": 12}
    assert plans["res_string_R4_L5p30"].spare == ("A", "B")


def test_odd_counts_get_one_spare_unit_each_where_needed():
    plans = core_cells.plans(core_cells.read_units(CASES / "core_units_odd.toml"))
    r2 = plans["res_string_R2_L5p30"]
    print(f"R2: {r2}")
    assert r2.units == {"A": 108, "B": 108} and r2.spare == ("A", "B")
    assert r2.segment_taps("B") == ["TB2", "TB4", "TB8", "TB16", "TB32"]
    r13 = plans["res_string_R1R3_L5p30"]
    print(f"R1 and R3: {r13}")
    assert r13.units == {"A": 9, "B": 48} and r13.spare == ("B",)

    # The spare unit's tap goes to the first end, which shorts it
    nets = symbols.string_nets(r13)
    assert nets["TB1"] == nets["RB1"] == "VSS"


def test_core_strings_are_library_cells():
    assert set(core_cells.CELLS) <= set(build.library())


# Schematic and netlist

def test_committed_schematic_matches_its_generator():
    assert SCHEMATIC.read_text() == symbols.schematic(ROOT / "build")


def test_committed_netlist_matches_a_fresh_one(tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl", "set undo_type memory",
                             "-o", str(tmp_path), "bgr_core.sch"], cwd=ROOT / "xschem", capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(home)))
    assert result.returncode == 0, result.stderr
    fresh = re.sub(r"^\*\* sch_path: .*/xschem/(.*)$", r"** Written by make netlist: xschem netlist of xschem/\1",
                   (tmp_path / "bgr_core.spice").read_text(), flags=re.MULTILINE)
    print(f"fresh netlist: {len(fresh.splitlines())} lines")
    assert fresh == NETLIST.read_text()


def test_netlist_ports_are_the_listed_ones():
    subcircuits = [line.split() for line in NETLIST.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert subcircuits == [[".subckt", "bgr_core", *PORTS]]


def test_netlist_holds_every_instance_and_no_ideal_element():
    text = NETLIST.read_text()
    lines = instance_lines(text)
    library = build.library()
    own = [line for line in lines if not line[0].upper().startswith("X")]
    print(f"{len(lines)} instances, {len(own)} other elements")
    assert own == []
    assert all(line[-1] in library for line in lines)
    expected = [[name, *[nets[port] for port in ports_of(cell)], cell] for name, cell, nets in symbols.core_instances()]
    assert sorted(lines) == sorted(expected)
    assert sum(line[-1] == "mos_n_trim_switch" for line in lines) == 10


def ports_of(cell: str) -> list[str]:
    return [name for name, _, _ in symbols.read_ports(ROOT / "build" / f"{cell}.ports")]


def test_element_check_sees_an_ideal_element():
    text = NETLIST.read_text().replace(".ends", "Rshort A B 1\n.ends")
    assert [line for line in instance_lines(text) if not line[0].upper().startswith("X")] == [["Rshort", "A", "B", "1"]]


# One short run of the closed core

def test_closed_core_at_tt_lands_in_its_window():
    runner = load_runner()
    code = runner.nominal_code()
    texts, command = runner.run("test_tt27", runner.closed_deck(code), ["closed.txt"])
    values = runner.read_sweep(texts["closed.txt"], ["vg", "ibranch", "vref", "va", "vb"])[0][1]
    verdict = window.in_window("tt", 27, code, values["ibranch"], values["va"] - values["vb"])
    print(f"{command}: G {values['vg']:.4f} V, branch {values['ibranch'] * 1e6:.4f} uA against "
          f"{verdict.expected * 1e6:.4f} uA, ratio {verdict.ratio:.4f}")
    assert verdict.passed

    # Hand figure of VREF: the M5 copy of the branch current through R3 units of 7876.2 ohm
    units = core_cells.read_units()
    hand = values["ibranch"] * units["r3"] * 7876.2
    print(f"VREF {values['vref'] * 1e3:.2f} mV, hand figure {hand * 1e3:.2f} mV")
    assert values["vref"] == pytest.approx(hand, rel=0.005)


# Window of the study bench

@pytest.mark.parametrize("share, passes", [(1.099, True), (0.901, True), (1.101, False), (0.899, False), (0.4, False)])
def test_study_holds_every_point_to_the_window(share, passes):
    runner = load_runner()
    expected = window.expected_current("fs_hot", 125, 31)
    points = {1.62: {31: {125: {"ibranch": share * expected, "va": 0.48, "vb": 0.48}}}}
    print(f"share {share}: expected {expected * 1e6:.4f} uA")
    if passes:
        assert runner.hold_window("fs_hot", points) == 1
    else:
        with pytest.raises(runner.StudyError, match="false state"):
            runner.hold_window("fs_hot", points)
