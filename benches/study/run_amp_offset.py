"""Offset Monte Carlo of the error amplifier."""

from __future__ import annotations

import argparse
import functools
import json
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "benches" / "study"
for folder in (ROOT, STUDY):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import bgr_deck as deck  # noqa: E402
from cliprim import offset, sizing, symbols, window  # noqa: E402
from cliprim.primitives import input_pair, mirror  # noqa: E402

WORK = ROOT / "build" / "study" / "offset"
RESULT = STUDY / "amp_offset.json"
TABLE = WORK / "amp_offset.table"
SUMMARY = STUDY / "results" / "summary.json"
COMMAND = "python3 benches/study/run_amp_offset.py"

CORNER = "tt"
CELSIUS = 27.0
SEEDS = range(1, 41)
WORKERS = 2
SHIFT = 1.000e-3

# Core mirror share of VREF sigma (DR23) and the limit that keeps 40 untrimmed samples in 0.50 to 0.60 V
MIRROR_VREF_SIGMA = 5.9e-3
VREF_SIGMA_LIMIT = 12e-3

PAIR_UNIT = "@m.xamp.xp.xma_1_2.msky130_fd_pr__pfet_01v8_lvt"
LOAD_UNIT = "@m.xamp.xla.xm0_2.msky130_fd_pr__nfet_01v8"
DIODE_UNIT = "@m.xamp.xpu.xm0_1.msky130_fd_pr__pfet_01v8"
TAIL_UNITS = [f"@m.xamp.xt.xm1_{unit}.msky130_fd_pr__pfet_01v8" for unit in (1, 2)]
AMP_VECTORS = ["vinp", "vinn", "vout", "tail", "pair_gm_id", "load_gm_id", "diode_gm_id"]
AMP_CONTROL = ["dc temp 27 27 1",
               f"let tail = {TAIL_UNITS[0]}[id] + {TAIL_UNITS[1]}[id]",
               f"let pair_gm_id = {PAIR_UNIT}[gm] / {PAIR_UNIT}[id]",
               f"let load_gm_id = {LOAD_UNIT}[gm] / {LOAD_UNIT}[id]",
               f"let diode_gm_id = {DIODE_UNIT}[gm] / {DIODE_UNIT}[id]",
               "wrdata amp.txt v(inp) v(inn) v(out) tail pair_gm_id load_gm_id diode_gm_id"]
BGR_VECTORS = ["va", "vb", "vg", "ibranch", "vref"]
BGR_CONTROL = ["dc temp 27 27 1", "wrdata bgr.txt v(xbgr.a) v(xbgr.b) v(xbgr.g) i(viout) v(vref)"]
AMP_LINE = "Xamp inp inn out vdd vdd 0 amp"

# Units of each group by instance path and device model, read from the cell views
PAIR_CELL = next(cell for name, cell, _ in symbols.amp_instances() if name == "XP")
GROUPS = {"pair_a": ("xp", PAIR_CELL, "XMA_"), "pair_b": ("xp", PAIR_CELL, "XMB_"),
          "la_diode": ("xla", "mirror_n_amp", "XM0_"), "la_copy": ("xla", "mirror_n_amp", "XM1_"),
          "lb_diode": ("xlb", "mirror_n_amp", "XM0_"), "lb_copy": ("xlb", "mirror_n_amp", "XM1_"),
          "p_diode": ("xpu", "mirror_p_amp", "XM0_"), "p_copy": ("xpu", "mirror_p_amp", "XM1_")}


class StudyError(RuntimeError):
    """A run failed, its output is missing or garbled, or it left the intended operating point."""


@functools.cache
def group_units() -> dict[str, list[str]]:
    """The threshold probe of every unit in each group."""
    units = {}
    for group, (instance, cell, prefix) in GROUPS.items():
        path = deck.BUILD / f"{cell}.spice"
        if not path.is_file():
            raise StudyError(f"{path.relative_to(ROOT)} is missing; run make first")
        lines = path.read_text().splitlines()
        found = [line.split() for line in lines if line.startswith(prefix)]
        if not found:
            raise StudyError(f"{cell}.spice holds no units {prefix}")
        units[group] = [f"@m.xamp.{instance}.{fields[0].lower()}.m{fields[-3]}[vth]" for fields in found]
    return units


def command_of(name: str) -> str:
    return f"cd {(WORK / name).relative_to(ROOT)} && OMP_NUM_THREADS=1 ngspice -b {name}.sp"


def run(name: str, lines: list[str], output: str, vectors: list[str],
        groups: dict[str, list[str]] | None = None) -> dict:
    outputs = [output] + [f"{group}.txt" for group in groups or {}]
    texts = deck.run(name, [lines[0], f"* Written by {COMMAND}"] + lines[1:], outputs, WORK)
    columns = deck.read_columns(texts[output], vectors)
    if len(columns["scale"]) != 1:
        raise StudyError(f"{name}: {len(columns['scale'])} points, expected one")
    point = {key: values[0] for key, values in columns.items() if key != "scale"}
    if groups:
        point["threshold"] = {}
        for group, probes in groups.items():
            names = [f"u{index}" for index in range(len(probes))]
            units = deck.read_columns(texts[f"{group}.txt"], names)
            point["threshold"][group] = [abs(units[key][0]) for key in names]
    return point


# Closed-loop point of bgr

def closed_loop() -> dict:
    code = deck.nominal_code()
    name = "bgr_tt27"
    lines = deck.bgr_deck(f"bgr at {CORNER}, {CELSIUS:g} C, code {code}", CORNER, CELSIUS, BGR_CONTROL)
    point = run(name, lines, "bgr.txt", BGR_VECTORS)
    deck.hold_window(CORNER, CELSIUS, code, point["ibranch"], point["va"] - point["vb"])
    print(f"bgr: A {point['va']:.6f} V, G {point['vg']:.6f} V, branch {1e6 * point['ibranch']:.4f} uA, "
          f"A - B {1e6 * (point['va'] - point['vb']):+.2f} uV", flush=True)
    return {"run": name, "command": command_of(name), "code": code, **{key: point[key] for key in BGR_VECTORS}}


# Amplifier alone

def amp_lines(title: str, vcm: float, target: float, seed: int | None = None) -> list[str]:
    extra = [f".options seed={seed}"] if seed is not None else []
    section = "tt_mm" if seed is not None else None
    control = AMP_CONTROL + [f"wrdata {group}.txt " + " ".join(probes) for group, probes in group_units().items()]
    return deck.amp_deck(title, CORNER, CELSIUS, vcm, target, control, section=section, extra=extra)


def shifted(lines: list[str], shift: float) -> list[str]:
    """The same deck with a source of shift volts between the common-mode source and INP."""
    matches = [index for index, line in enumerate(lines) if line == AMP_LINE]
    if len(matches) != 1:
        raise StudyError(f"the amplifier deck holds {len(matches)} lines '{AMP_LINE}', expected one")
    lines = list(lines)
    lines[matches[0]] = "Xamp inpx inn out vdd vdd 0 amp"
    lines.insert(matches[0] + 1, f"Vshift inpx inp dc {shift:.6e}")
    return lines


def amp_run(name: str, lines: list[str]) -> dict:
    point = run(name, lines, "amp.txt", AMP_VECTORS, group_units())
    shares = offset.predicted_offset(point.pop("threshold"), point["pair_gm_id"], point["load_gm_id"],
                                     point["diode_gm_id"])
    return {"run": name, "command": command_of(name), "offset_v": point["vinn"] - point["vinp"],
            "predicted": shares, **point}


def sample(seed: int, vcm: float, target: float, tail_nominal: float, name: str | None = None) -> dict:
    name = name or f"amp_mm{seed:02d}"
    result = amp_run(name, amp_lines(f"Amplifier offset, tt_mm seed {seed}", vcm, target, seed))
    offset.check_settled(name, result["vout"], target, result["tail"], tail_nominal)
    print(f"  {name}: offset {1e3 * result['offset_v']:+.4f} mV (from the thresholds "
          f"{1e3 * result['predicted']['total']:+.4f} mV), output {1e3 * (result['vout'] - target):+.4f} mV "
          f"from target, tail {1e6 * result['tail']:.4f} uA", flush=True)
    return {"seed": seed, **result}


# Hand estimate from the recorded mismatch studies

def entry(rows: list[dict], size: str) -> dict:
    found = [row for row in rows if row.get("size") == size]
    if len(found) != 1:
        raise StudyError(f"{SUMMARY.relative_to(ROOT)} holds {len(found)} entries of size {size}, expected one")
    return found[0]


def area_scale(study: tuple[float, float], unit: tuple[float, float]) -> float:
    """Sigma of a unit of the amplifier against a unit of the study, by the square root of gate area."""
    return math.sqrt(study[0] * study[1] / (unit[0] * unit[1]))


def hand_estimate(nominal: dict) -> dict:
    """Shares of the studies' sizes, scaled to the amplifier's units and unit counts."""
    pair_w, pair_l, groups = input_pair.SIZES[PAIR_CELL.removeprefix("input_pair_lvt_")]
    pair_units = 4 * groups
    load_units = [count for _, count in mirror.AMP_LOAD.devices.values()]
    diode_units = [count for _, count in mirror.AMP_PULLUP.devices.values()]
    try:
        summary = json.loads(SUMMARY.read_text())
        pair, load = entry(summary["pair"], "W10L4x8"), entry(summary["load"], "W10L4x8")
        mirror_study = entry(summary["mirror"], "W24L4")
        pair_sigma = (pair["sigma_mv"] * 1e-3 * math.sqrt(8 / pair_units)
                      * area_scale((10.0, 4.0), (pair_w, pair_l)))
        load_sigma = (offset.scaled_sigma(load["sigma_percent"] * 1e-2, load["units"], *load_units)
                      * area_scale((10.0, 4.0), (mirror.AMP_LOAD.w, mirror.AMP_LOAD.l)))
        diode_sigma = (offset.scaled_sigma(mirror_study["pooled_percent"] * 1e-2, 2, *diode_units)
                       * area_scale((24.0, 4.0), (mirror.AMP_PULLUP.w, mirror.AMP_PULLUP.l)))
        pair_gm, load_gm, diode_gm = pair["gm_over_id_tt"], load["gm_over_id"]["tt"], mirror_study["gm_over_id_tt"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{SUMMARY.relative_to(ROOT)} is missing or garbled: {error}") from None

    # Currents: LA to its copy, LB to its copy, the pfet diode on X to its copy
    currents = [load_sigma, load_sigma, diode_sigma]
    sigma = offset.input_sigma(pair_sigma, currents, pair_gm)

    # The same shares with the gm/Id of the amplifier's own operating point
    scaled = [load_sigma * nominal["load_gm_id"] / load_gm, load_sigma * nominal["load_gm_id"] / load_gm,
              diode_sigma * nominal["diode_gm_id"] / diode_gm]
    at_op = offset.input_sigma(pair_sigma, scaled, nominal["pair_gm_id"])
    return {
        "sources": {"pair": f"{pair['runs']}, sigma {pair['sigma_mv']:.4f} mV for 8 units of W 10, L 4 a side, "
                            f"scaled to {pair_units} units of W {pair_w:g}, L {pair_l:g}, gm/Id {pair_gm:.4g}/V",
                    "loads": f"{load['runs']}, sigma {load['sigma_percent']:.4f}% for 8 against 8 units of W 10, L 4, "
                             f"scaled to {load_units[0]} against {load_units[1]} units of W {mirror.AMP_LOAD.w:g}, "
                             f"L {mirror.AMP_LOAD.l:g}",
                    "pfet_diode": f"{mirror_study['runs']}, pooled sigma {mirror_study['pooled_percent']:.4f}% for "
                                  f"2 against 2 units of W 24, L 4, scaled to {diode_units[0]} against "
                                  f"{diode_units[1]} units of W {mirror.AMP_PULLUP.w:g}, L {mirror.AMP_PULLUP.l:g}"},
        "load_copy_percent": round(100 * load_sigma, 4),
        "pfet_diode_copy_percent": round(100 * diode_sigma, 4),
        "pair_gm_over_id": pair_gm,
        "split_mv": {"pair": round(1e3 * pair_sigma, 4), "la_copy": round(1e3 * load_sigma / pair_gm, 4),
                     "lb_copy": round(1e3 * load_sigma / pair_gm, 4), "pfet_diode_copy": round(1e3 * diode_sigma / pair_gm, 4)},
        "sigma_mv": round(1e3 * sigma, 4),
        "at_amp_op": {"pair_gm_over_id": round(nominal["pair_gm_id"], 3), "load_gm_over_id": round(nominal["load_gm_id"], 3),
                      "pfet_diode_gm_over_id": round(nominal["diode_gm_id"], 3),
                      "split_mv": {"pair": round(1e3 * pair_sigma, 4),
                                   "la_copy": round(1e3 * scaled[0] / nominal["pair_gm_id"], 4),
                                   "lb_copy": round(1e3 * scaled[1] / nominal["pair_gm_id"], 4),
                                   "pfet_diode_copy": round(1e3 * scaled[2] / nominal["pair_gm_id"], 4)},
                      "sigma_mv": round(1e3 * at_op, 4)},
    }


def least_squares(rows: list[list[float]], values: list[float]) -> list[float]:
    """Coefficients that fit values from the columns of rows, by the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)]
              + [sum(row[i] * value for row, value in zip(rows, values))] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(matrix[index][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        if matrix[column][column] == 0:
            raise StudyError("the shares of the draws are not independent")
        for index in range(size):
            if index != column:
                factor = matrix[index][column] / matrix[column][column]
                matrix[index] = [a - factor * b for a, b in zip(matrix[index], matrix[column])]
    return [matrix[index][size] / matrix[index][index] for index in range(size)]


def error_gain() -> float:
    """R3 (1/R1 + 1/R2 + 1/R4) at the nominal code, from the sizing units."""
    try:
        units = tomllib.loads((ROOT / "sizing" / "bgr.toml").read_text())["units"]
        return units["r3"] * (1 / units["r1"] + 1 / units["r2_nominal"] + 1 / units["r4"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ZeroDivisionError) as error:
        raise StudyError(f"sizing units are missing or garbled: {error}") from None


def simulated_gain() -> tuple[float, str]:
    """Greatest error gain from B - A to VREF that the supply study simulated, with its run.

    The formula above leaves out the emitter resistances of Q1, Q2 and Q3, and the simulated
    gain is about 1.35 times larger.
    """
    path = STUDY / "ab_error.json"
    try:
        comparison = json.loads(path.read_text())["comparison"]
        gains = [(entry["vref_line"]["error_gain"], entry["vref_line"]["runs"]["core_step"]["run"])
                 for entry in comparison.values()]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path.relative_to(ROOT)} is missing or garbled: {error}") from None
    if not gains or not all(isinstance(gain, (int, float)) and math.isfinite(gain) and gain > 0 for gain, _ in gains):
        raise StudyError(f"{path.relative_to(ROOT)} holds no usable error gain")
    return max(gains)


def study() -> dict:
    started = time.monotonic()
    WORK.mkdir(parents=True, exist_ok=True)
    bgr = closed_loop()
    vcm, target = bgr["va"], bgr["vg"]

    # Nominal amplifier, then the same deck with 1 mV in series with INP
    base_lines = amp_lines("Amplifier offset, tt, no mismatch", vcm, target)
    nominal = amp_run("amp_nominal", base_lines)
    offset.check_settled("amp_nominal", nominal["vout"], target, nominal["tail"], bgr["ibranch"])
    shift = amp_run("amp_shift", shifted(base_lines, SHIFT))
    ratio = offset.check_shift(nominal["offset_v"], shift["offset_v"], SHIFT)
    print(f"nominal: offset {1e6 * nominal['offset_v']:+.2f} uV (bgr A - B {1e6 * (bgr['va'] - bgr['vb']):+.2f} uV), "
          f"tail {1e6 * nominal['tail']:.4f} uA; 1 mV at INP moves it by {1e3 * (shift['offset_v'] - nominal['offset_v']):.5f} mV",
          flush=True)

    # Monte Carlo, two runs at a time
    print(f"Monte Carlo: {len(SEEDS)} seeds of tt_mm, {WORKERS} runs at a time", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        samples = list(pool.map(lambda seed: sample(seed, vcm, target, nominal["tail"]), SEEDS))
    repeat = sample(SEEDS[0], vcm, target, nominal["tail"], name=f"amp_mm{SEEDS[0]:02d}_repeat")
    offset.check_repeat(samples[0]["offset_v"], repeat["offset_v"])

    # Judge the table that the module reads
    TABLE.write_text(offset.table_text({row["seed"]: row["offset_v"] for row in samples}, COMMAND))
    figures = offset.statistics(offset.read_table(TABLE.read_text()))
    hand = hand_estimate(nominal)
    formula = error_gain()
    gain, gain_run = simulated_gain()
    amp_vref = gain * figures.sigma
    budget_vref = gain * offset.BUDGET
    hand_vref = gain * hand["sigma_mv"] * 1e-3
    low, high = offset.sigma_interval(figures.sigma, figures.count)

    def point(row: dict) -> dict:
        return {"run": row["run"], "command": row["command"], "offset_mv": round(1e3 * row["offset_v"], 6),
                "output_v": round(row["vout"], 7), "tail_ua": round(1e6 * row["tail"], 5),
                "from_thresholds_mv": {share: round(1e3 * value, 6) for share, value in row["predicted"].items()}}

    # Shares of these 40 draws, from the thresholds of every unit
    def sigma_of(values: dict[int, float]) -> float:
        return round(1e3 * offset.statistics(values).sigma, 4)

    draws = {share: sigma_of({row["seed"]: row["predicted"][share] for row in samples})
             for share in samples[0]["predicted"]}
    residual = sigma_of({row["seed"]: row["offset_v"] - row["predicted"]["total"] for row in samples})
    slope = (sum(row["offset_v"] * row["predicted"]["total"] for row in samples)
             / sum(row["predicted"]["total"] ** 2 for row in samples))

    # Weight of each share in the simulated offsets
    names = [share for share in samples[0]["predicted"] if share != "total"]
    weights = least_squares([[row["predicted"][share] for share in names] for row in samples],
                            [row["offset_v"] for row in samples])
    fitted = sigma_of({row["seed"]: row["offset_v"] - sum(weight * row["predicted"][share]
                                                          for weight, share in zip(weights, names))
                       for row in samples})

    return {
        "generator": COMMAND,
        "bench": {"corner": CORNER, "celsius": CELSIUS, "vdd": deck.corner_of(CORNER).vdd, "section": "tt_mm",
                  "vcm_v": round(vcm, 7), "target_v": round(target, 7), "seeds": [SEEDS[0], SEEDS[-1]]},
        "bgr": {"run": bgr["run"], "command": bgr["command"], "code": bgr["code"], "a_v": round(bgr["va"], 7),
                "b_v": round(bgr["vb"], 7), "g_v": round(bgr["vg"], 7), "ibranch_ua": round(1e6 * bgr["ibranch"], 5),
                "vref_v": round(bgr["vref"], 7), "a_minus_b_uv": round(1e6 * (bgr["va"] - bgr["vb"]), 3)},
        "nominal": {**point(nominal), "offset_uv": round(1e6 * nominal["offset_v"], 3),
                    "pair_gm_over_id": round(nominal["pair_gm_id"], 3), "load_gm_over_id": round(nominal["load_gm_id"], 3),
                    "pfet_diode_gm_over_id": round(nominal["diode_gm_id"], 3)},
        "shift": {**point(shift), "applied_mv": round(1e3 * SHIFT, 6),
                  "moved_mv": round(1e3 * (shift["offset_v"] - nominal["offset_v"]), 6), "ratio": round(ratio, 6)},
        "samples": [point(row) | {"seed": row["seed"]} for row in samples],
        "repeat": point(repeat) | {"seed": SEEDS[0]},
        "table": str(TABLE.relative_to(ROOT)),
        "statistics": {"count": figures.count, "mean_mv": round(1e3 * figures.mean, 5),
                       "sigma_mv": round(1e3 * figures.sigma, 5), "mean_plus_3sigma_mv": round(1e3 * figures.high, 5),
                       "mean_minus_3sigma_mv": round(1e3 * figures.low, 5), "largest_mv": round(1e3 * figures.largest, 5),
                       "sigma_95_percent_mv": [round(1e3 * low, 4), round(1e3 * high, 4)],
                       "largest_seed": figures.largest_seed, "largest_run": f"amp_mm{figures.largest_seed:02d}",
                       "budget_mv": round(1e3 * offset.BUDGET, 6), "within_budget": offset.within_budget(figures.sigma)},
        "hand": hand | {"ratio_of_monte_carlo": round(figures.sigma / (hand["sigma_mv"] * 1e-3), 4)},
        "draws": {"sigma_mv": draws, "residual_sigma_mv": residual, "slope": round(slope, 4),
                  "weights": {share: round(weight, 4) for share, weight in zip(names, weights)},
                  "weighted_residual_sigma_mv": fitted},
        "vref": {"error_gain": round(gain, 4), "error_gain_run": gain_run, "error_gain_formula": round(formula, 4),
                 "mirror_sigma_mv": round(1e3 * MIRROR_VREF_SIGMA, 3),
                 "amp_sigma_mv": round(1e3 * amp_vref, 3),
                 "total_sigma_mv": round(1e3 * math.hypot(amp_vref, MIRROR_VREF_SIGMA), 3),
                 "hand_amp_sigma_mv": round(1e3 * hand_vref, 3),
                 "hand_total_sigma_mv": round(1e3 * math.hypot(hand_vref, MIRROR_VREF_SIGMA), 3),
                 "budget_amp_sigma_mv": round(1e3 * budget_vref, 3),
                 "budget_total_sigma_mv": round(1e3 * math.hypot(budget_vref, MIRROR_VREF_SIGMA), 3),
                 "limit_mv": round(1e3 * VREF_SIGMA_LIMIT, 3)},
        "wall_s": round(time.monotonic() - started, 1),
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Runs the amplifier's 40-sample offset Monte Carlo.")
    parser.add_argument("--no-record", action="store_true", help="leave the recorded result alone")
    options = parser.parse_args(argv)
    try:
        result = study()
    except (StudyError, deck.DeckError, offset.OffsetError, sizing.SizingError, window.WindowError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2

    # Summary against the budget
    figures, hand, vref = result["statistics"], result["hand"], result["vref"]
    print(f"offset over {figures['count']} samples: mean {figures['mean_mv']:+.4f} mV, sigma {figures['sigma_mv']:.4f} mV, "
          f"mean +- 3 sigma {figures['mean_minus_3sigma_mv']:+.4f} to {figures['mean_plus_3sigma_mv']:+.4f} mV, "
          f"largest {figures['largest_mv']:+.4f} mV (seed {figures['largest_seed']}), 95% interval of the sigma "
          f"{figures['sigma_95_percent_mv'][0]:.3f} to {figures['sigma_95_percent_mv'][1]:.3f} mV")
    print(f"hand estimate {hand['sigma_mv']:.4f} mV ({hand['at_amp_op']['sigma_mv']:.4f} mV at the amplifier's gm/Id), "
          f"Monte Carlo at {hand['ratio_of_monte_carlo']:.3f} of it")
    print("shares of these draws: " + ", ".join(f"{share} {value:.4f} mV" for share, value in result["draws"]["sigma_mv"].items())
          + f", simulated less predicted {result['draws']['residual_sigma_mv']:.4f} mV, "
          f"slope of simulated on predicted {result['draws']['slope']:.3f}")
    print("weights of the shares: " + ", ".join(f"{share} {value:.3f}" for share, value in result["draws"]["weights"].items())
          + f", residual {result['draws']['weighted_residual_sigma_mv']:.4f} mV")
    print(f"VREF sigma at an error gain of {vref['error_gain']:.3f}: amplifier {vref['amp_sigma_mv']:.2f} mV, "
          f"with the core mirror's {vref['mirror_sigma_mv']:g} mV {vref['total_sigma_mv']:.2f} mV "
          f"(hand estimate {vref['hand_total_sigma_mv']:.2f} mV, budget {vref['budget_total_sigma_mv']:.2f} mV) "
          f"against {vref['limit_mv']:g} mV")
    print(f"budget {figures['budget_mv']:g} mV: {'PASS' if figures['within_budget'] else 'FAIL'}, {result['wall_s']} s", flush=True)
    if not options.no_record:
        RESULT.write_text(json.dumps(result, indent=1) + "\n")
    return 0 if figures["within_budget"] else 1


if __name__ == "__main__":
    sys.exit(main())
