"""PNP array cells built in Magic."""

import re

import pytest

from cliprim import build, magic, matching
from cliprim.primitives import pnp_array

# Kit unit pitch and size in um, as the hand calculation takes them
SIZES = {"W3p40L3p40": (6.44, 6.70), "W0p68L0p68": (3.72, 3.98)}
CELLS = [pnp_array.cell_name(size) for size in SIZES] + ["guard_ring_ptap"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"building {', '.join(CELLS)}")
    assert build.main(["--out", str(out), *CELLS]) == 0
    return out


def hand_centre(size, row, col):
    pitch, unit = SIZES[size]
    return col * pitch + unit / 2, row * pitch + unit / 2


def mean(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


# Matching check on the built cells

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes_matching(built, capsys, cell):
    print(f"matching {cell}")
    assert matching.main([str(built / cell)]) == 0
    assert f"MATCH PASS {cell}" in capsys.readouterr().out


# Hand calculation against the measured layout

@pytest.mark.parametrize("size", SIZES)
def test_measured_centroid_and_ratio_match_hand_calculation(built, size):
    cell = pnp_array.cell_name(size)
    print(f"extracting {cell}")
    drawn = matching.read_layout(built / f"{cell}.mag", built / "run" / "hand" / cell)

    # Work out Q1 and the eight Q2 units around it from the pitch alone
    ring = [(row, col) for row in range(1, 4) for col in range(1, 4) if (row, col) != (2, 2)]
    q2 = mean([hand_centre(size, row, col) for row, col in ring])
    q1 = hand_centre(size, 2, 2)
    expected = {"W3p40L3p40": 16.23, "W0p68L0p68": 9.43}[size]
    assert q2 == pytest.approx((expected, expected), abs=1e-9)
    assert q1 == pytest.approx(q2, abs=1e-9)

    # Compare with the devices the check read from the layout
    emitters = {net: [(device.x, device.y) for device in drawn.devices if device.nets.get("emitter") == net]
                for net in ("E1", "E2")}
    assert len(emitters["E2"]) == 8 * len(emitters["E1"])
    assert len(emitters["E1"]) == 1
    assert mean(emitters["E2"]) == pytest.approx(q2, abs=0.005)
    assert mean(emitters["E1"]) == pytest.approx(q1, abs=0.005)


# Netlist and port list

@pytest.mark.parametrize("size", SIZES)
def test_netlist_has_25_single_units_and_listed_ports(built, size):
    cell = pnp_array.cell_name(size)
    lines = (built / f"{cell}.spice").read_text().splitlines()
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == 25
    assert all(line.split()[-1] == f"sky130_fd_pr__pnp_05v5_{size}" for line in instances)
    assert not any(re.search(r"\b(m|mult)\s*=", line, re.I) for line in instances)

    subckt = [line.split() for line in lines if line.startswith(".subckt")]
    assert len(subckt) == 1 and subckt[0][1] == cell
    ports = [line.split()[0] for line in (built / f"{cell}.ports").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert subckt[0][2:] == ports


# Matching record

@pytest.mark.parametrize("size", SIZES)
def test_record_has_dummies_ratio_and_centred_q1(built, size):
    cell = pnp_array.cell_name(size)
    record = matching.load_record(built / f"{cell}.match.json")
    assert record["dummies"]["count"] == 16
    assert record["ratio"]["value"] == 8
    q1 = [(unit["row"], unit["col"]) for unit in record["units"] if unit["device"] == "Q1"]
    assert q1 == [(2, 2)]
    assert record["devices"]["Q1"]["centroid_um"] == pytest.approx(hand_centre(size, 2, 2), abs=1e-9)


# Magic failure paths

def test_tcl_error_is_reported_with_its_message(tmp_path):
    layout = magic.Layout("planted")
    layout.lines.append('error "planted fault"')
    script = tmp_path / "planted.tcl"
    script.write_text(layout.script())
    with pytest.raises(magic.MagicError, match="planted fault"):
        magic.run(script, tmp_path / "run", ["planted.mag"])


def test_missing_output_file_is_reported(tmp_path):
    script = tmp_path / "quiet.tcl"
    script.write_text(magic.Layout("quiet").script())
    with pytest.raises(magic.MagicError, match="did not write other.mag"):
        magic.run(script, tmp_path / "run", ["quiet.mag", "other.mag"])


@pytest.mark.parametrize("body", ['puts "plain script"\nquit -noprompt\n', 'error "planted fault"\n'])
def test_script_without_done_marker_is_reported(tmp_path, body):
    script = tmp_path / "plain.tcl"
    script.write_text(body)
    with pytest.raises(magic.MagicError, match="stopped early"):
        magic.run(script, tmp_path / "run", [])


def test_endless_script_times_out(tmp_path):
    script = tmp_path / "endless.tcl"
    script.write_text("while {1} {}\n")
    print("waiting 2 s for the Magic timeout")
    with pytest.raises(magic.MagicError, match="timed out"):
        magic.run(script, tmp_path / "run", [], timeout=2)
