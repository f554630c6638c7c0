"""Sign-off benches of bgr: reading, window, code choice and figures."""

import math
import re
from pathlib import Path

import pytest

from cliprim import bgr_bench, drift, startpoint, window
from cliprim.bgr_bench import CODES, SUPPLIES, TEMPERATURES, BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TRIM_RUN = CASES / "trim_tt_run.txt"


PARAMETERS = window.load()


def sizing_current(corner, celsius, code):
    return window.expected_current(corner, celsius, code, PARAMETERS)


def vref_model(supply, celsius, code):
    """A bowed VREF whose bow is least near code 15 and which tilts with the supply."""
    tilt = (code - 15) * 2.0e-6 + (supply - 1.8) * 1.0e-6
    return 0.556 + tilt * (celsius - 42.5) - 2.0e-7 * (celsius - 42.5) ** 2 + 0.003 * (code - 15)


def trim_text(corner="tt", vref=vref_model, change=None, skip=None, header=None):
    """A trim run as the deck writes it, one block a supply and temperature."""
    header = header or bgr_bench.TRIM_HEADER
    blocks = []
    for supply in SUPPLIES:
        for celsius in TEMPERATURES:
            if skip == (supply, celsius):
                continue
            lines = [" ".join(header)]
            for code in CODES:
                current = sizing_current(corner, celsius, code)
                values = [code, vref(supply, celsius, code), current, 0.67, 0.67 - 1e-5, -8 * current, supply, celsius]
                if change:
                    values = change(supply, celsius, code, values)
                lines.append(" ".join(f"{value:.10e}" if not isinstance(value, str) else value for value in values))
            blocks.append("\n".join(lines))
    return "\n".join(blocks) + "\n"


def hand_drift(values):
    """Box drift in ppm/K from a list of (celsius, vref)."""
    vrefs = [vref for _, vref in values]
    span = max(celsius for celsius, _ in values) - min(celsius for celsius, _ in values)
    return (max(vrefs) - min(vrefs)) / (sum(vrefs) / len(vrefs)) / span * 1e6


def hand_choice(points):
    """The code whose worse drift of the two supplies is least, by a plain loop."""
    best = None
    for code in CODES:
        worse = max(hand_drift([(celsius, points[(supply, celsius, code)]["vref"]) for celsius in TEMPERATURES])
                    for supply in SUPPLIES)
        if best is None or worse < best[1]:
            best = (code, worse)
    return best


# Read the trim run

def test_synthetic_run_reads_whole():
    points = bgr_bench.read_trim(trim_text())
    assert len(points) == len(SUPPLIES) * len(TEMPERATURES) * len(CODES)
    value = points[(1.98, -40, 7)]
    assert value["vref"] == pytest.approx(vref_model(1.98, -40, 7))
    assert value["idd"] == pytest.approx(8 * value["ibranch"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (None, "empty"),
    ("0 1 2 3 4 5 6 7\n", "does not begin with a header"),
])
def test_empty_or_headless_run_fails(text, message):
    with pytest.raises(BenchError, match=message):
        bgr_bench.read_trim(text)


def test_missing_block_fails():
    with pytest.raises(BenchError, match="no block at 1.98 V 125 C"):
        bgr_bench.read_trim(trim_text(skip=(1.98, 125)))


def test_repeated_block_fails():
    text = trim_text()
    first = text.split(" ".join(bgr_bench.TRIM_HEADER))[1]
    with pytest.raises(BenchError, match="appears twice"):
        bgr_bench.read_trim(text + " ".join(bgr_bench.TRIM_HEADER) + first)


def test_wrong_header_fails():
    header = list(bgr_bench.TRIM_HEADER)
    header[2] = "i(vdd)"
    with pytest.raises(BenchError, match="header"):
        bgr_bench.read_trim(trim_text(header=header))


@pytest.mark.parametrize("change, message", [
    (lambda s, t, c, v: v[:5] + ["garbled"] + v[6:] if (s, t, c) == (1.62, 0, 3) else v, "not a number"),
    (lambda s, t, c, v: v[:4] + ["nan"] + v[5:] if (s, t, c) == (1.62, 0, 3) else v, "not finite"),
    (lambda s, t, c, v: v[:7] if (s, t, c) == (1.62, 0, 3) else v, "columns"),
    (lambda s, t, c, v: [c + 1] + v[1:] if (s, t) == (1.98, 5) else v, "has code"),
    (lambda s, t, c, v: v[:6] + [1.7, v[7]] if (s, t) == (1.62, 10) else v, "unexpected supply"),
    (lambda s, t, c, v: v[:7] + [12.5] if (s, t) == (1.62, 10) else v, "unexpected supply 1.62 V or temperature 12.5"),
    (lambda s, t, c, v: v[:7] + [v[7] + (c == 31)] if (s, t) == (1.62, 10) else v, "mixes"),
])
def test_garbled_run_fails(change, message):
    with pytest.raises(BenchError, match=message):
        bgr_bench.read_trim(trim_text(change=change))


def test_short_block_fails():
    text = trim_text()
    lines = text.splitlines()
    del lines[5]
    with pytest.raises(BenchError, match="holds 31 codes"):
        bgr_bench.read_trim("\n".join(lines))


# Choose the code

def test_choice_and_drift_against_a_plain_loop():
    points = bgr_bench.read_trim(trim_text())
    code, worse = hand_choice(points)
    for supply in SUPPLIES:
        figures = bgr_bench.trim_figures(points, supply)
        hand = hand_drift([(celsius, points[(supply, celsius, code)]["vref"]) for celsius in TEMPERATURES])
        print(f"{supply} V: code {figures['code']} (loop {code}), drift {figures['drift_ppm']:.4f} ppm/K "
              f"(loop {hand:.4f})")
        assert figures["code"] == code
        assert figures["drift_ppm"] == pytest.approx(hand, rel=1e-9)
        assert figures["vref"][-40] == points[(supply, -40, code)]["vref"]
    assert max(figures["drifts"].values()) == pytest.approx(worse, rel=1e-9)


@pytest.mark.parametrize("order", [SUPPLIES, SUPPLIES[::-1]])
def test_code_is_chosen_on_the_worse_supply_in_both_orders(order):
    # The low supply alone prefers code 12 and the high one code 18; their worse drift is least at 15
    def vref(supply, celsius, code):
        best = 12 if supply == order[0] else 18
        return 0.556 + 1.0e-6 * (code - best) * (celsius - 42.5) + 1e-4 * code

    points = bgr_bench.read_trim(trim_text(vref=vref))
    figures = bgr_bench.trim_figures(points, order[0])
    print(f"supplies in order {order}: code {figures['code']}, drifts {figures['drifts']}")
    assert figures["code"] == 15
    assert figures["code"] == hand_choice(points)[0]


def test_unknown_run_supply_fails():
    points = bgr_bench.read_trim(trim_text())
    with pytest.raises(BenchError, match="1.8 V is not one of"):
        bgr_bench.trim_figures(points, 1.8)


# The recorded run at tt against a hand calculation

def test_recorded_tt_run_against_hand_figures():
    points = bgr_bench.read_trim(TRIM_RUN.read_text())
    code, worse = hand_choice(points)
    figures = bgr_bench.trim_figures(points, 1.62)
    table = [(celsius, points[(1.62, celsius, code)]["vref"]) for celsius in TEMPERATURES]
    highest, lowest = max(table, key=lambda row: row[1]), min(table, key=lambda row: row[1])
    mean = sum(vref for _, vref in table) / len(table)
    hand = (highest[1] - lowest[1]) / mean / 165 * 1e6
    print(f"tt: code {figures['code']}, drift {figures['drift_ppm']:.4f} ppm/K; by the plain loop code {code}, "
          f"({highest[1]:.6f} - {lowest[1]:.6f}) V / {mean:.6f} V / 165 K = {hand:.4f} ppm/K")
    assert figures["code"] == code == 15
    assert figures["drift_ppm"] == pytest.approx(hand, rel=1e-6)
    assert 0 < figures["drift_ppm"] < 30
    assert not bgr_bench.outside_window(points, "tt")


# Window of every point

def test_points_outside_the_window_are_named():
    half = bgr_bench.read_trim(trim_text(change=lambda s, t, c, v: v[:2] + [v[2] * 0.5] + v[3:]
                                         if (s, t, c) == (1.98, 85, 9) else v))
    apart = bgr_bench.read_trim(trim_text(change=lambda s, t, c, v: v[:3] + [v[4] + 0.02] + v[4:]
                                          if (s, t, c) == (1.62, -40, 0) else v))
    assert bgr_bench.outside_window(bgr_bench.read_trim(trim_text()), "tt") == []
    failures = bgr_bench.outside_window(half, "tt")
    assert len(failures) == 1 and failures[0].startswith("(1.98, 85, 9)") and "branch current" in failures[0]
    failures = bgr_bench.outside_window(apart, "tt")
    assert len(failures) == 1 and "does not regulate" in failures[0]


def test_post_script_fails_outside_the_window(tmp_path, monkeypatch, capsys):
    text = trim_text(corner="ss_cold", change=lambda s, t, c, v: v[:2] + [v[2] * 0.4] + v[3:] if t == 125 else v)
    (tmp_path / "trim.txt").write_text(text)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "ss_cold"), ("SIGNOFF_VDD", "1.62")):
        monkeypatch.setenv(name, value)
    assert bgr_bench.main(["trim"]) == 1
    printed = capsys.readouterr().out
    assert "BENCH ERROR trim: 64 of 2176 points leave the sizing window" in printed
    assert not re.search(r"^vref = ", printed, re.M)


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "trim.txt").write_text(trim_text())
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.98")):
        monkeypatch.setenv(name, value)
    assert bgr_bench.main(["trim"]) == 0
    printed = capsys.readouterr().out
    figures = re.findall(r"^(\w+) = (\S+)$", printed, re.M)
    names = [name for name, _ in figures]
    assert names.count("vref") == len(TEMPERATURES)
    assert dict(figures)["code"] == "15" and dict(figures)["code_change"] == "0"


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"])
def test_post_script_without_its_environment_fails(tmp_path, monkeypatch, capsys, missing):
    (tmp_path / "trim.txt").write_text(trim_text())
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.62")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    assert bgr_bench.main(["trim"]) == 1
    assert f"{missing} not set" in capsys.readouterr().out


def test_post_script_without_its_run_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.62")):
        monkeypatch.setenv(name, value)
    assert bgr_bench.main(["trim"]) == 1
    assert "wrote no trim.txt" in capsys.readouterr().out


# Recorded codes

def test_code_file_follows_the_trim_study():
    assert bgr_bench.CODE_FILE.read_text() == bgr_bench.code_text()
    assert set(bgr_bench.recorded_codes()) == {"tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"}


@pytest.mark.parametrize("text, message", [
    ("[code]\ntt = 32\n", "garbled"),
    ("[code]\ntt = 15.0\n", "garbled"),
    ("[code]\ntt = true\n", "garbled"),
    ("[codes]\ntt = 15\n", "garbled"),
    ("[code]\ntt = 15\nss_cold = \n", "garbled"),
])
def test_garbled_code_file_fails(tmp_path, text, message):
    path = tmp_path / "codes.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        bgr_bench.recorded_codes(path)


def test_missing_code_file_or_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        bgr_bench.recorded_code("tt", tmp_path / "codes.toml")
    with pytest.raises(BenchError, match="no code for corner nokit"):
        bgr_bench.recorded_code("nokit")


# Line figure

def sweep(vrefs, supplies=None):
    supplies = supplies or [SUPPLIES[0] + index * bgr_bench.LINE_STEP for index in range(len(vrefs))]
    return [(supply, {"vref": vref}) for supply, vref in zip(supplies, vrefs)]


def test_line_figure_against_hand():
    vrefs = [0.556 + 0.0004 * math.sin(index / 5) for index in range(bgr_bench.LINE_POINTS)]
    hand = (max(vrefs) - min(vrefs)) / 0.36 * 1e3
    assert bgr_bench.line_figure(sweep(vrefs)) == pytest.approx(hand)
    # A falling VREF gives the same magnitude as a rising one
    assert bgr_bench.line_figure(sweep(vrefs[::-1])) == pytest.approx(hand)


@pytest.mark.parametrize("supplies, message", [
    ([1.62, 1.70, 1.65, 1.98], "do not rise"),
    ([1.62, 1.70, 1.70, 1.98], "do not rise"),
    ([1.62, 1.70, 1.80, 1.90], "spans"),
    ([1.70, 1.80, 1.90, 1.98], "spans"),
])
def test_line_run_off_its_span_fails(supplies, message):
    with pytest.raises(BenchError, match=message):
        bgr_bench.line_figure(sweep([0.55] * 4, supplies))


# Swept runs of the line and idd benches

def sweep_text(rows, header=None):
    header = header or ["v-sweep"] + bgr_bench.POINT_HEADER
    return "\n".join([" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]) + "\n"


def test_sweep_reads_and_refuses():
    rows = [[1.62 + index * 0.01, 0.556, 1.47e-6, 0.67, 0.67, -1.18e-5] for index in range(3)]
    points = bgr_bench.read_sweep(sweep_text(rows), 3, "line")
    assert points[2][0] == pytest.approx(1.64) and points[0][1]["idd"] == pytest.approx(1.18e-5)
    with pytest.raises(BenchError, match="holds 3 points, expected 4"):
        bgr_bench.read_sweep(sweep_text(rows), 4, "line")
    with pytest.raises(BenchError, match="header"):
        bgr_bench.read_sweep(sweep_text(rows, ["v-sweep", "v(vref)"]), 3, "line")
    with pytest.raises(BenchError, match="header"):
        bgr_bench.read_sweep("", 3, "line")
    with pytest.raises(BenchError, match="not a number"):
        bgr_bench.read_sweep(sweep_text(rows).replace("5.560000e-01", "x", 1), 3, "line")


# Decks

def test_harness_sets_the_code_bits():
    lines = bgr_bench.harness(0b10110)
    bits = {line.split()[1]: line.split()[0][0] for line in lines if line.split()[1].startswith("trim")}
    assert bits == {"trim0": "V", "trim1": "E", "trim2": "E", "trim3": "V", "trim4": "E"}


def test_trim_deck_starts_at_the_estimate():
    """The trim deck's .nodeset is the start-point estimate at tt, -40 C, G a fixed VSG below VDD."""
    text = (ROOT / "benches" / "trim.sp").read_text().replace("\n+", " ")
    deck = dict(re.findall(r"(v\([\w.]+\))=(\S+)", next(line for line in text.splitlines() if line.startswith(".nodeset"))))
    guess = dict(re.findall(r"(v\([\w.]+\))=(\S+)", startpoint.nodeset("tt", -40, 1.8)))
    assert set(deck) == set(guess)
    for node, value in guess.items():
        if node in ("v(xbgr.g)", "v(xbgr.xamp.x)"):
            assert deck[node] == f"{{vdd-{1.8 - float(value):.4f}-start_mirror}}"
        elif node == "v(xbgr.xamp.s)":
            assert deck[node] == f"{{{float(value):.4f}+start_pair}}"
        elif node in ("v(xbgr.xamp.da)", "v(xbgr.xamp.db)"):
            assert deck[node] == f"{{{float(value):.4f}+start_load}}"
        elif node in ("v(xbgr.start_n)", "v(xbgr.xstart.h)"):
            assert deck[node] == "{vdd}" and float(value) == 1.8, node
        else:
            assert float(deck[node]) == pytest.approx(float(value), abs=1e-4), node


def test_crossing_corners_start_from_their_section():
    """The crossings give the trim deck the start-point shifts of their MOS section."""
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "refbias.toml").read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert set(corners) == {"sf_cold", "fs_hot"}
    for name, corner in corners.items():
        mirror, pair, load = startpoint.SHIFTS[corner["process"]]
        assert corner["params"] == {"start_mirror": mirror, "start_pair": pair, "start_load": load}, name


# The command benches' figures against a second simulation and a hand sum

def test_line_at_tt_against_the_supply_study():
    """VREF's line at tt, 27 C from the bench's run against run line_tt_27 of the supply study."""
    import json

    points = bgr_bench.read_sweep((CASES / "line_tt_27_run.txt").read_text(), bgr_bench.LINE_POINTS, "line")
    figure = bgr_bench.line_figure(points)
    study = json.loads((ROOT / "benches" / "study" / "ab_error.json").read_text())["runs"]["line_tt_27"]
    print(f"line bench {figure:.4f} mV/V, supply study {study['vref_line_mv_per_v']} mV/V")
    assert figure == pytest.approx(study["vref_line_mv_per_v"], rel=0.02)
    assert not bgr_bench.outside_window({index: values for index, (_, values) in enumerate(points)}, "tt",
                                        lambda key: 27, lambda key: 15)


def test_idd_at_tt_against_a_hand_sum():
    """Supply current at tt near 27 C: five mirror branches and the amplifier's three VDD branches.

    The amplifier draws its tail, its pull-up diode and its pull-up copy from VDD (run
    amp_noise_tt_27), and M1 to M5 each carry the branch current.
    """
    import json

    points = bgr_bench.read_sweep((CASES / "idd_tt_1p62_run.txt").read_text(), len(TEMPERATURES), "idd")
    by_temperature = {round(celsius): values for celsius, values in points}
    idd_27 = by_temperature[25]["idd"] + (by_temperature[30]["idd"] - by_temperature[25]["idd"]) * 2 / 5
    case = json.loads((ROOT / "benches" / "study" / "amp_noise.json").read_text())["cases"]["tt_27"]
    currents = {row["device"]: row["current_ua"] for row in case["devices"]}
    amplifier = currents["xt.xm1"] + currents["xpu.xm0"] + currents["xpu.xm1"]
    hand = 5 * case["ibranch_ua"] + amplifier
    print(f"idd bench {idd_27 * 1e6:.3f} uA at 27 C, 1.62 V; hand sum 5 x {case['ibranch_ua']} + {amplifier:.3f} = "
          f"{hand:.3f} uA at 1.8 V")
    assert idd_27 * 1e6 == pytest.approx(hand, rel=0.02)
