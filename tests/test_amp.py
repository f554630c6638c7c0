"""Error amplifier and bgr: schematics, netlists and one closed run."""

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from cliprim import build, symbols, window

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
NETLISTS = ROOT / "netlist"
AMP_PORTS = ["INP", "INN", "OUT", "START_N", "VDD", "VSS"]
STARTUP_PORTS = ["G", "A", "B", "START_N", "EN", "VDD", "VSS"]
BGR_PORTS = ["VREF", "IOUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "VSS"]


def load_deck():
    spec = importlib.util.spec_from_file_location("bgr_deck", ROOT / "benches" / "study" / "bgr_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def subcircuits(text: str) -> dict[str, dict]:
    """Each subcircuit of a netlist with its ports and instance lines."""
    blocks, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = blocks.setdefault(fields[1], {"ports": fields[2:], "lines": []})
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(fields)
    return blocks


def ports_of(cell: str) -> list[str]:
    return [name for name, _, _ in symbols.instance_ports(ROOT / "build", cell)]


def expected_lines(instances) -> list[list[str]]:
    return sorted([name, *[nets[port] for port in ports_of(cell)], cell] for name, cell, nets in instances)


# Schematics and symbols

@pytest.mark.parametrize("name", ["amp", "startup", "vref_filter", "bgr"])
def test_committed_schematic_matches_its_generator(name):
    assert (XSCHEM / f"{name}.sch").read_text() == symbols.schematic(ROOT / "build", name=name)


@pytest.mark.parametrize("name", ["bgr_core", "amp", "startup", "vref_filter"])
def test_block_symbol_matches_its_port_table(name):
    text = (XSCHEM / f"{name}.sym").read_text()
    assert text == symbols.block_symbol(name)
    assert symbols.pin_order(text) == [port for port, _ in symbols.SCHEMATICS[name][0]]
    assert "spice_primitive" not in text


def test_unknown_schematic_fails():
    with pytest.raises(symbols.SymbolError, match="no schematic"):
        symbols.schematic(ROOT / "build", name="nokit_block")


@pytest.mark.parametrize("name", ["amp", "startup", "vref_filter", "bgr"])
def test_committed_netlist_matches_a_fresh_one(tmp_path, name):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl", "set undo_type memory",
                             "-o", str(tmp_path), f"{name}.sch"], cwd=XSCHEM, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(home)))
    assert result.returncode == 0, result.stderr
    fresh = (tmp_path / f"{name}.spice").read_text()
    fresh = re.sub(r"^\*\* sch_path: .*/xschem/(.*)$", r"** Written by make netlist: xschem netlist of xschem/\1",
                   fresh, flags=re.MULTILINE)
    fresh = re.sub(r"^\*\* sym_path: .*/xschem/", "** sym_path: xschem/", fresh, flags=re.MULTILINE)
    print(f"fresh {name} netlist: {len(fresh.splitlines())} lines")
    assert fresh == (NETLISTS / f"{name}.spice").read_text()


# Netlists

def test_amp_is_built_from_library_cells_only():
    blocks = subcircuits((NETLISTS / "amp.spice").read_text())
    assert list(blocks) == ["amp"] and blocks["amp"]["ports"] == AMP_PORTS
    lines = blocks["amp"]["lines"]
    library = build.library()
    print(f"amp: {len(lines)} instances: {', '.join(line[-1] for line in lines)}")
    assert all(line[0].upper().startswith("X") and line[-1] in library for line in lines)
    assert not any("=" in field for line in lines for field in line)
    assert sorted(lines) == expected_lines(symbols.amp_instances())


def test_amp_connections():
    nets = {name: dict(zip(ports_of(cell), line)) for name, cell, line in
            [(name, cell, [nets[port] for port in ports_of(cell)]) for name, cell, nets in symbols.amp_instances()]}

    # Tail on the output, which is the core's mirror gate in bgr
    assert nets["XT"]["G"] == "OUT" and nets["XT"]["D1"] == nets["XP"]["S"]

    # Pull-down fed from the INP side, pull-up through the pfet diode from the INN side
    assert nets["XLA"]["G"] == nets["XP"]["DA"] and nets["XLA"]["D1"] == "OUT"
    assert nets["XLB"]["G"] == nets["XP"]["DB"] and nets["XLB"]["D1"] == nets["XPU"]["G"]
    assert nets["XPU"]["D1"] == "OUT"
    assert {nets["XCM"]["CT"], nets["XCM"]["CB"]} == {"OUT", "DA"}

    # Start input lifts the DA side, the one that drives the pull-down
    assert (nets["XST"]["D"], nets["XST"]["G"], nets["XST"]["S"]) == (nets["XLA"]["G"], "START_N", "VDD")


def test_bgr_closes_the_loop_with_negative_sense():
    blocks = subcircuits((NETLISTS / "bgr.spice").read_text())
    assert set(blocks) == {"bgr", "bgr_core", "amp", "startup", "vref_filter"}
    assert blocks["startup"]["ports"] == STARTUP_PORTS
    assert blocks["bgr"]["ports"] == BGR_PORTS
    lines = blocks["bgr"]["lines"]
    assert sorted(lines) == expected_lines(symbols.bgr_instances())

    # G rises with B - A and lowers the core current, so B is the non-inverting input
    amp = dict(zip(AMP_PORTS, next(line for line in lines if line[-1] == "amp")[1:-1]))
    print(f"amp connections in bgr: {amp}")
    assert (amp["INP"], amp["INN"], amp["OUT"]) == ("B", "A", "G")


def test_bgr_core_in_bgr_equals_its_own_netlist():
    core = subcircuits((NETLISTS / "bgr_core.spice").read_text())["bgr_core"]
    assert subcircuits((NETLISTS / "bgr.spice").read_text())["bgr_core"] == core


# One closed run

def test_closed_bgr_at_tt_lands_in_its_window():
    deck = load_deck()
    code = deck.nominal_code()
    lines = deck.bgr_deck("bgr at tt, 27 C", "tt", 27,
                          ["dc temp 27 27 1", "wrdata closed.txt i(viout) v(vref) v(xbgr.a) v(xbgr.b) v(xbgr.g)"])
    texts = deck.run("test_bgr_tt27", lines, ["closed.txt"], ROOT / "build" / "test" / "amp")
    values = {name: column[0] for name, column in
              deck.read_columns(texts["closed.txt"], ["ibranch", "vref", "va", "vb", "vg"]).items()}
    verdict = window.in_window("tt", 27, code, values["ibranch"], values["va"] - values["vb"])
    print(f"branch {values['ibranch'] * 1e6:.4f} uA against {verdict.expected * 1e6:.4f} uA, "
          f"VREF {values['vref'] * 1e3:.3f} mV, A - B {(values['va'] - values['vb']) * 1e6:.2f} uV, "
          f"G {values['vg']:.4f} V")
    assert verdict.passed
    assert 0.50 < values["vref"] < 0.60
    assert abs(values["va"] - values["vb"]) < 100e-6


# Starting point of the DC benches

def closed_point(deck, name: str, lines: list[str]) -> tuple[float, float]:
    """Branch current and A - B of a closed run."""
    texts = deck.run(name, lines, ["closed.txt"], ROOT / "build" / "test" / "amp")
    columns = deck.read_columns(texts["closed.txt"], ["ibranch", "vref", "va", "vb"])
    return columns["ibranch"][0], columns["va"][0] - columns["vb"][0]


def test_estimate_starts_ss_cold_at_125_c_in_its_window():
    # The first estimate, with one pair voltage for every process, settled here at 14 pA
    deck = load_deck()
    lines = deck.bgr_deck("bgr at ss_cold, 125 C, 1.62 V", "ss_cold", 125,
                          ["dc temp 125 125 1", "wrdata closed.txt i(viout) v(vref) v(xbgr.a) v(xbgr.b)"], vdd=1.62)
    current, a_minus_b = closed_point(deck, "test_bgr_ss125", lines)
    print(f"branch {current * 1e6:.4f} uA, A - B {a_minus_b * 1e6:.2f} uV")
    deck.hold_window("ss_cold", 125, deck.nominal_code(), current, a_minus_b)


# The zero-current state seen at ss_cold, -40 C, with both diodes off, before bgr had its start-up
FALSE_STATE = (".nodeset v(xbgr.a)=0.537 v(xbgr.b)=0.537 v(xbgr.g)=0.50 v(vref)=0.19 v(xbgr.xamp.s)=1.116 "
               "v(xbgr.xamp.da)=0.505 v(xbgr.xamp.db)=0.505 v(xbgr.xamp.x)=0.50")

# bgr without its start-up and filter, and its amplifier without the start pfet. With that pfet in
# place and off, the same start solved to the intended point.
def bare_bgr() -> list[str]:
    amp = [f"{name} {' '.join(nets[port] for port in ports_of(cell))} {cell}"
           for name, cell, nets in symbols.amp_instances() if name != "XST"]
    return [".subckt amp_bare INP INN OUT VDD VSS", *amp, ".ends",
            ".subckt bgr_bare VREF IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS",
            "XCORE A B G VREF IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS bgr_core",
            "XAMP B A G VDD VSS amp_bare", ".ends"]


def false_state_deck(deck, title: str, bare: bool) -> list[str]:
    lines = deck.bgr_deck(title, "ss_cold", -40, ["dc temp -40 -40 1",
                                                  "wrdata closed.txt i(viout) v(vref) v(xbgr.a) v(xbgr.b)"])
    lines = [FALSE_STATE if line.startswith(".nodeset") else line for line in lines]
    if bare:
        lines = [line.replace(" 0 bgr", " 0 bgr_bare") if line.startswith("Xbgr ") else line for line in lines]
        lines[1:1] = bare_bgr()
    return lines


def test_false_state_fails_the_window():
    deck = load_deck()
    lines = false_state_deck(deck, "bgr without start-up at ss_cold, -40 C, from a false state", bare=True)
    current, a_minus_b = closed_point(deck, "test_bgr_false", lines)
    print(f"branch {current * 1e6:.4f} uA, A - B {a_minus_b * 1e6:.2f} uV")
    with pytest.raises(deck.DeckError, match="false state"):
        deck.hold_window("ss_cold", -40, deck.nominal_code(), current, a_minus_b)


def test_start_up_removes_the_false_state():
    """From the same start, bgr with its start-up solves to the intended point."""
    deck = load_deck()
    lines = false_state_deck(deck, "bgr at ss_cold, -40 C, from a false state", bare=False)
    current, a_minus_b = closed_point(deck, "test_bgr_false_startup", lines)
    print(f"branch {current * 1e6:.4f} uA, A - B {a_minus_b * 1e6:.2f} uV")
    deck.hold_window("ss_cold", -40, deck.nominal_code(), current, a_minus_b)
