"""Mismatch and resistor study summary."""

from __future__ import annotations

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

import run  # noqa: E402
from cliprim import mismatch  # noqa: E402

PAIR_SIGMA_LIMIT = 0.9e-3
PAIR_VGS_LIMIT = 0.64
MIRROR_GDS_LIMIT = 0.05
AMPLIFIER_SIGMA_BUDGET = 1.3e-3
PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
MIRROR_MODEL = "sky130_fd_pr__pfet_01v8"
LOAD_MODEL = "sky130_fd_pr__nfet_01v8"

# Input pair as drawn in input_pair_lvt_amp, whose offset and operating point the loads are set against
AMPLIFIER_PAIR = (10.0, 4.0, 8)
LOAD_DEVICE_W_OVER_L = 10.0

# Source of the pair at ff, 125 C, as the architecture gives it
ARCHITECTURE_PAIR_SOURCE_FF125 = 0.69


def load(results: Path, study: str) -> dict[str, dict]:
    path = results / f"{study}.json"
    if not path.is_file():
        raise mismatch.MeasurementError(f"no results for {study}")
    runs = {record["run"]: record for record in json.loads(path.read_text())["runs"]}
    failed = [name for name, record in runs.items() if "error" in record]
    if failed:
        raise mismatch.MeasurementError(f"{study} has failed runs: {', '.join(failed)}")
    return runs


def corner_runs(runs: dict, prefix: str) -> dict[str, dict]:
    return {corner: runs[f"{prefix}_{corner}{temperature:g}".replace("-", "m")]
            for corner, temperature, _, _ in run.CORNERS}


def seed_runs(runs: dict, prefix: str) -> list[dict]:
    return [runs[f"{prefix}_mm{seed:02d}"] for seed in run.SEEDS]


def kit_texts() -> tuple[str, str]:
    continuous = run.kit_library() / "continuous"
    return (continuous / "models_global.spice").read_text(), (continuous / "models_fet.spice").read_text()


def pair_summary(runs: dict, a_vt: float) -> list[dict]:
    rows = []
    for w, l, units in run.PAIR_SIZES:
        prefix = f"pair_{run.size_tag(w, l, units)}"
        samples = seed_runs(runs, prefix)
        offsets = [record["vos"] for record in samples]
        corners = corner_runs(runs, prefix)
        sigma = mismatch.sample_sigma(offsets)
        hand = mismatch.pair_offset_sigma(a_vt, w, l, units)
        unit_sigma = mismatch.sample_sigma([record["vth_a1"] for record in samples])
        rows.append({
            "size": run.size_tag(w, l, units), "w": w, "l": l, "units": units, "device_w_over_l": units * w / l,
            "runs": f"{prefix}_mm01 to {prefix}_mm40",
            "sigma_mv": sigma * 1e3, "mean_mv": sum(offsets) / len(offsets) * 1e3,
            "hand_sigma_mv": hand * 1e3, "ratio_to_hand": sigma / hand,
            "distinct_samples": mismatch.distinct_count(offsets),
            "unit_vt_sigma_mv": unit_sigma * 1e3, "unit_vt_hand_mv": a_vt / (w * l) ** 0.5 * 1e3,
            "vgs": {corner: record["vgs"] for corner, record in corners.items()},
            "gm_over_id_tt": corners["tt"]["gm_over_id"],
            "loads_share_mv": max(AMPLIFIER_SIGMA_BUDGET ** 2 - sigma ** 2, 0.0) ** 0.5 * 1e3,
            "sigma_within_limit": mismatch.within(sigma, PAIR_SIGMA_LIMIT),
            "vgs_ss_within_limit": mismatch.within(corners["ss"]["vgs"], PAIR_VGS_LIMIT),
        })
    return rows


def mirror_summary(runs: dict, a_vt: float) -> list[dict]:
    rows = []
    for w, l in run.MIRROR_SIZES:
        prefix = f"mirror_{run.size_tag(w, l)}"
        samples = seed_runs(runs, prefix)
        corners = corner_runs(runs, prefix)
        per_device = {f"M{k}": mismatch.sample_sigma(
            [mismatch.mirror_errors([record[f"i{j}"] for j in range(1, 6)])[k - 2] for record in samples])
            for k in range(2, 6)}
        worst_device, worst_sigma = mismatch.worst(per_device)
        pooled = mismatch.pooled_sigma([[record[f"e{k}"] for record in samples] for k in range(2, 6)])
        gm_over_id = corners["tt"]["gm_over_id"]
        hand = mismatch.mirror_current_sigma(a_vt, w, l, run.MIRROR_UNITS, gm_over_id)
        gds_corner, gds_worst = mismatch.worst({corner: record["gds_over_id"] for corner, record in corners.items()})
        rows.append({
            "size": run.size_tag(w, l), "w": w, "l": l, "runs": f"{prefix}_mm01 to {prefix}_mm40",
            "sigma_percent": {name: value * 100 for name, value in per_device.items()},
            "pooled_percent": pooled * 100, "worst_device": worst_device, "worst_percent": worst_sigma * 100,
            "hand_percent": hand * 100, "ratio_to_hand": pooled / hand, "gm_over_id_tt": gm_over_id,
            "distinct_samples": mismatch.distinct_count([record["e2"] for record in samples]),
            "vsg": {corner: record["vsg"] for corner, record in corners.items()},
            "gds_over_id": {corner: record["gds_over_id"] for corner, record in corners.items()},
            "gds_worst_corner": gds_corner,
            "gds_within_limit": mismatch.within(gds_worst, MIRROR_GDS_LIMIT),
        })
    return rows


def load_summary(runs: dict, pair_runs: dict, a_vt: float) -> list[dict]:
    pair_prefix = f"pair_{run.size_tag(*AMPLIFIER_PAIR)}"
    pair_sigma = mismatch.sample_sigma([record["vos"] for record in seed_runs(pair_runs, pair_prefix)])
    pair_corners = corner_runs(pair_runs, pair_prefix)
    pair_gm_over_id = pair_corners["tt"]["gm_over_id"]
    share = mismatch.remaining_share(AMPLIFIER_SIGMA_BUDGET, pair_sigma)
    vcm_ff = {corner: vcm for corner, _, _, vcm in run.CORNERS}["ff"]
    pair_source_ff = vcm_ff + pair_corners["ff"]["vgs"]

    rows = []
    for w, l, units in run.LOAD_SIZES:
        prefix = f"load_{run.size_tag(w, l, units)}"
        samples = seed_runs(runs, prefix)
        corners = corner_runs(runs, prefix)
        errors = [record["e"] for record in samples]
        sigma = mismatch.sample_sigma(errors)
        gm_over_id = corners["tt"]["gm_over_id"]
        hand = mismatch.mirror_current_sigma(a_vt, w, l, units, gm_over_id)
        offset = mismatch.input_referred_offset(sigma, pair_gm_over_id)
        hand_offset = mismatch.input_referred_offset(hand, pair_gm_over_id)
        total = (pair_sigma ** 2 + offset ** 2) ** 0.5
        vgs_ff = corners["ff"]["vgs"]
        rows.append({
            "size": run.size_tag(w, l, units), "w": w, "l": l, "units": units, "device_w_over_l": units * w / l,
            "runs": f"{prefix}_mm01 to {prefix}_mm40",
            "sigma_percent": sigma * 100, "mean_percent": sum(errors) / len(errors) * 100,
            "hand_percent": hand * 100, "ratio_to_hand": sigma / hand,
            "distinct_samples": mismatch.distinct_count(errors),
            "unit_vt_sigma_mv": mismatch.sample_sigma([record["vth_11"] for record in samples]) * 1e3,
            "unit_vt_hand_mv": a_vt / (w * l) ** 0.5 * 1e3,
            "gm_over_id": {corner: record["gm_over_id"] for corner, record in corners.items()},
            "vgs": {corner: record["vgs"] for corner, record in corners.items()},
            "pair_runs": f"{pair_prefix}_mm01 to {pair_prefix}_mm40, {pair_prefix}_tt27, {pair_prefix}_ff125",
            "pair_sigma_mv": pair_sigma * 1e3, "pair_gm_over_id_tt": pair_gm_over_id,
            "loads_share_mv": share * 1e3,
            "input_offset_mv": offset * 1e3, "hand_input_offset_mv": hand_offset * 1e3,
            "amplifier_sigma_mv": total * 1e3,
            "offset_within_share": mismatch.within(offset, share),
            "w_over_l_at_least_limit": units * w / l >= LOAD_DEVICE_W_OVER_L,
            "pair_source_ff125": pair_source_ff,
            "headroom_ff125": pair_source_ff - vgs_ff,
            "headroom_ff125_architecture_source": ARCHITECTURE_PAIR_SOURCE_FF125 - vgs_ff,
        })
    return rows


def resistor_summary(runs: dict) -> dict:
    def resistance(section, temperature):
        return runs[f"res_{section}"][f"r_t{temperature:g}".replace("-", "m")]

    typical = {t: resistance("tt", t) for t in run.RES_TEMPERATURES}
    length, width = run.RES_PARAMS["lres"], 1.41
    hand = {label: {t: mismatch.xhigh_po_resistance(length, width, t, body_tc=flag) for t in run.RES_TEMPERATURES}
            for label, flag in (("model", True), ("heads_only", False))}

    def figures(values):
        return {"tc_ppm": mismatch.box_tc_ppm(values[-40], values[125], values[27]),
                "cold_ratio": values[-40] / values[27], "hot_ratio": values[125] / values[27],
                "r27": values[27]}

    control = runs["res_behavioural"]
    plain = {t: control[f"ra_{t:g}"] for t in run.RES_TEMPERATURES}
    behavioural = {t: control[f"rb_{t:g}"] for t in run.RES_TEMPERATURES}

    at27 = {section: resistance(section, 27) for section in run.RES_SECTIONS}
    high, low = at27["hh"], at27["ll"]
    return {
        "runs": [f"res_{section}" for section in run.RES_SECTIONS],
        "simulated": figures(typical),
        "hand_model": figures(hand["model"]),
        "hand_heads_only": figures(hand["heads_only"]),
        "control_plain": figures(plain),
        "control_behavioural": figures(behavioural),
        "r27": at27,
        "spread": mismatch.corner_spread(high, low, at27["tt"]),
        "hand_spread": mismatch.corner_spread(
            mismatch.xhigh_po_resistance(length, width, 27, rs=2300, head_factor=1.125, body_tc=False),
            mismatch.xhigh_po_resistance(length, width, 27, rs=1700, head_factor=0.875, body_tc=False),
            mismatch.xhigh_po_resistance(length, width, 27, body_tc=False)),
    }


def main() -> int:
    results = HERE / "results"
    global_text, fet_text = kit_texts()
    try:
        constants = {model: mismatch.kit_matching_constant(global_text, model)
                     for model in (PAIR_MODEL, MIRROR_MODEL, LOAD_MODEL)}
        terms = {model: mismatch.kit_mismatch_terms(fet_text, model) for model in constants}
    except mismatch.MeasurementError as error:
        print(f"kit: {error}")
        return 2
    print("kit matching constants (V um):", constants)
    print("mismatch terms in the kit's subcircuits:", terms)

    summary = {"generator": "benches/study/summary.py", "matching_constants": constants, "mismatch_terms": terms}
    for study, function in (("pair", lambda runs: pair_summary(runs, constants[PAIR_MODEL])),
                            ("mirror", lambda runs: mirror_summary(runs, constants[MIRROR_MODEL])),
                            ("resistor", resistor_summary),
                            ("load", lambda runs: load_summary(runs, load(results, "pair"), constants[LOAD_MODEL]))):
        try:
            summary[study] = function(load(results, study))
        except mismatch.MeasurementError as error:
            print(f"{study}: {error}")
            return 2
        print(study, json.dumps(summary[study], indent=1))
    (results / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
