"""Saturation margins."""

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

from cliprim import margins
from cliprim.margins import Figures, MarginError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RECORD = ROOT / "benches" / "study" / "op_margins.json"
HEADER = " ".join(margins.COLUMNS)


def table(*rows: str) -> str:
    return "\n".join([HEADER, *rows]) + "\n"


def check(path: Path) -> subprocess.CompletedProcess:
    result = subprocess.run([sys.executable, "-m", "cliprim.margins", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def least(text: str, device: str) -> margins.Result:
    return next(result for result in margins.judge(margins.read_table(text)) if result.device == device)


# Limit

@pytest.mark.parametrize("vdsat, passed", [(0.251, False), (0.249, True)])
def test_just_past_and_just_inside_the_limit(vdsat, passed):
    result = least(table(f"p1 load saturated nfet 0.45 0.300 0.50 {vdsat}"), "load")
    print(f"vdsat {vdsat} V: margin {result.least * 1e3:.1f} mV")
    assert result.least == pytest.approx(0.300 - vdsat, abs=1e-9)
    assert result.passed is passed


@pytest.mark.parametrize("vdsat, status", [(0.251, 1), (0.249, 0)])
def test_command_exit_at_the_limit(tmp_path, vdsat, status):
    path = tmp_path / "edge.table"
    path.write_text(table(f"p1 load saturated nfet 0.45 0.300 0.50 {vdsat}"))
    assert check(path).returncode == status


def test_exactly_the_limit_passes():
    # 0.30 - 0.25 is 0.04999999999999999 in floating point; margins are rounded to 1 nV
    assert least(table("p1 load saturated nfet 0.45 0.30 0.50 0.25"), "load").passed


# Least margin over points

@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_least_in_both_orders(order):
    rows = {"cold": "cold tail saturated pfet 1.17 0.130 1.17 0.050",
            "hot": "hot tail saturated pfet 0.88 0.200 0.90 0.090"}
    result = least(table(*(rows[point] for point in order)), "tail")
    print(f"order {order}: least {result.least * 1e3:.1f} mV at {result.point}")
    assert result.point == "cold"
    assert result.least == pytest.approx(0.080, abs=1e-9)
    assert result.margins["hot"] == pytest.approx(0.110, abs=1e-9)


# Sign of a pfet

def test_pfet_in_its_own_sign():
    positive = least(table("p1 tail saturated pfet 1.17 0.199 1.17 0.0575"), "tail")
    negative = least(table("p1 tail saturated pfet -1.17 -0.199 -1.17 -0.0575"), "tail")
    print(f"pfet margin {positive.least * 1e3:.2f} mV positive, {negative.least * 1e3:.2f} mV negative")
    assert negative.least == pytest.approx(0.1415, abs=1e-9)
    assert positive.least == negative.least


def test_pfet_with_drain_and_source_reversed_fails():
    result = least(table("p1 tail saturated pfet -1.17 0.199 -1.17 -0.0575"), "tail")
    assert result.least == pytest.approx(-0.2565, abs=1e-9)
    assert result.passed is False


def test_nfet_with_negative_vdsat_fails():
    with pytest.raises(MarginError, match="negative vdsat"):
        margins.judge(margins.read_table(table("p1 load saturated nfet 0.54 0.54 0.62 -0.0334")))


def test_zero_vdsat_fails():
    with pytest.raises(MarginError, match="zero"):
        margins.margin("pfet", Figures(1.17, 0.2, 1.17, 0.0))


# Switches are listed and never judged

def test_switch_is_not_judged():
    result = least((CASES / "margins_pass.table").read_text(), "sa0")
    assert result.passed is None and result.least < 0
    assert check(CASES / "margins_pass.table").returncode == 0


def test_case_against_hand_figures():
    text = (CASES / "margins_pass.table").read_text()
    tail, load = least(text, "tail"), least(text, "load_a")
    assert (tail.point, load.point) == ("cold", "hot")
    assert tail.least == pytest.approx(0.1993 - 0.0575, abs=1e-9)
    assert load.least == pytest.approx(0.3634 - 0.0582, abs=1e-9)


# Missing, garbled and unknown inputs

def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "none.table")
    assert result.returncode == 2 and "MARGIN ERROR" in result.stdout and "does not exist" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("margins_garbled.table", "garbled"),
    ("margins_missing_figure.table", "lacks a figure"),
    ("margins_missing_point.table", "no figures at hot"),
    ("margins_unknown_role.table", "unknown role"),
    ("margins_unknown_type.table", "unknown type"),
    ("margins_switches_only.table", "nothing to judge"),
    ("margins_bad_header.table", "header"),
])
def test_bad_table_fails(case, message):
    result = check(CASES / case)
    assert result.returncode == 2
    assert "MARGIN ERROR" in result.stdout and message in result.stdout


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (HEADER + "\n", "no devices"),
    (table("p1 load saturated nfet 0.54 0.54 0.62 nan"), "not finite"),
    (table("p1 load saturated nfet 0.54 0.54 0.62 0.03 0.1"), "garbled"),
    (table("p1 load saturated nfet 0.54 0.54 0.62 0.03", "p1 load saturated nfet 0.54 0.54 0.62 0.03"), "twice"),
    (table("p1 load saturated nfet 0.54 0.54 0.62 0.03", "p2 load switch nfet 0.54 0.54 0.62 0.03"), "elsewhere"),
])
def test_bad_text_fails(text, message):
    with pytest.raises(MarginError, match=message):
        margins.judge(margins.read_table(text))


# Recorded study against its node voltages

@pytest.fixture(scope="module")
def record():
    assert RECORD.is_file(), "run python3 benches/study/run_op_margins.py to record the study"
    return json.loads(RECORD.read_text())


def test_recorded_tail_against_node_voltages(record):
    point = next(run for run in record["runs"] if run["run"] == "op_ss_cold_m40")
    nodes, tail = point["nodes"], point["devices"]["tail"]
    hand = nodes["vdd"] - nodes["s"] - tail["vdsat"]
    computed = margins.margin("pfet", Figures(tail["vgs"], tail["vds"], tail["vth"], tail["vdsat"]))
    print(f"tail at ss_cold, -40 C: VDD - V(S) - VDSAT = {hand * 1e3:.2f} mV, check {computed * 1e3:.2f} mV")
    assert computed == pytest.approx(hand, abs=1e-4)


def test_recorded_verdicts_follow_from_the_figures(record):
    rows = [f"{run['run']} {name} {device['role']} {device['type']} "
            + " ".join(str(run["devices"][name][figure]) for figure in margins.FIGURES)
            for run in record["runs"] for name, device in record["devices"].items()]
    results = {result.device: result for result in margins.judge(margins.read_table(table(*rows)))}
    for row in record["worst"]:
        result = results[row["device"]]
        if row["role"] == "switch":
            assert result.passed is None
            continue
        assert row["least_margin_mv"] == pytest.approx(result.least * 1e3, abs=0.01)
        assert row["point"] in result.point


# Devices of the study bench

@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("run_op_margins", ROOT / "benches" / "study" / "run_op_margins.py")
    module = importlib.util.module_from_spec(spec)
    # Dataclasses look their module up in sys.modules while the module runs
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def test_bench_finds_every_device(bench):
    devices, dummies = bench.groups()
    counts = {group.name: len(group.units) for group in devices}
    print(f"{len(devices)} devices, {sum(counts.values())} units, {dummies} dummies")
    assert (len(devices), sum(counts.values()), dummies) == (86, 294, 50)
    assert {group.name for group in devices if group.name.startswith("x") and group.role == "saturated"} == {"xnd_0"}
    assert (counts["tail"], counts["pair_a"], counts["pull_down"], counts["m1"], counts["sa0"]) == (2, 16, 16, 2, 12)
    assert {group.type for group in devices if group.name.startswith("pair")} == {"pfet"}


def test_bench_refuses_a_device_without_a_name(bench, monkeypatch):
    table = dict(bench.DEVICES)
    del table[("xamp.xt", "D1 G VDD VDD")]
    monkeypatch.setattr(bench, "DEVICES", table)
    with pytest.raises(bench.DeckError, match="xbgr.xamp.xt.xm1_1"):
        bench.groups()
