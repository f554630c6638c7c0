"""Input noise of the error amplifier."""

from __future__ import annotations

import argparse
import json
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
if str(STUDY) not in sys.path:
    sys.path.insert(0, str(STUDY))

import bgr_deck as deck  # noqa: E402

from cliprim import noise, window  # noqa: E402

ROOT = deck.ROOT
WORK = ROOT / "build" / "study" / "amp_noise"
RESULT = STUDY / "amp_noise.json"
COMMAND = "python3 benches/study/run_amp_noise.py"
WORKERS = 3

CASES = [("tt", 27), ("ss_cold", -40), ("ff_hot", 125)]
FREQUENCIES = (1e3, 1e4)
BAND = (100.0, 1e5)
FIELDS = ("id", "gm", "gds", "vgs", "vth")
SWEEP = "noise v(out) vcm dec 20 10 1e6 1"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def error_gain() -> float:
    """R3 (1/R1 + 1/R2 + 1/R4) at the nominal code, from the units of the sizing parameter file."""
    try:
        units = tomllib.loads((ROOT / "sizing" / "bgr.toml").read_text())["units"]
        return units["r3"] * (1 / units["r1"] + 1 / units["r2_nominal"] + 1 / units["r4"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ZeroDivisionError) as error:
        raise deck.DeckError(f"sizing parameter file gives no error gain: {error}") from None


# Read the device groups of the amplifier from its netlist and cell views

def instances() -> dict[str, str]:
    """Instance name of each cell in the amplifier's subcircuit, lower case."""
    cells = {}
    inside = False
    for line in deck.NETLISTS["amp"].read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1].lower() == "amp":
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower().startswith("x"):
            cells[fields[0].lower()] = fields[-1]
    if not cells:
        raise deck.DeckError("netlist of amp holds no instances")
    return cells


def units(cell: str) -> dict[str, tuple[list[str], str]]:
    """Active units of a cell by device (name before the first underscore), with their model.

    A unit whose four terminals share one net is a dummy and is left out.
    """
    path = deck.BUILD / f"{cell}.spice"
    if not path.is_file():
        raise deck.DeckError(f"missing build/{cell}.spice; run make first")
    groups: dict[str, tuple[list[str], str]] = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "fet" not in fields[5]:
            continue
        if len(set(fields[1:5])) == 1:
            continue
        device = fields[0].lower().split("_")[0]
        names, _ = groups.setdefault(device, ([], fields[5]))
        names.append(fields[0].lower())
    return groups


def groups(copies: int = 1) -> list[dict]:
    """Every device of the amplifier, its unit count, one sample unit, and its gain to the output current.

    The gains follow the signal paths: side A through the LA copy, side B through the LB copy and the
    pull-up mirror. The tail's noise is common to both sides and cancels, and the start pfet is off
    with START_N at VDD. With copies above 1 each
    instance is repeated that many times in parallel, as in the variant netlist.
    """
    cells = instances()
    found = {name: units(cell) for name, cell in cells.items()}
    try:
        ratio_a = len(found["xla"]["xm1"][0]) / len(found["xla"]["xm0"][0])
        ratio_b = len(found["xlb"]["xm1"][0]) / len(found["xlb"]["xm0"][0])
        ratio_up = len(found["xpu"]["xm1"][0]) / len(found["xpu"]["xm0"][0])
        pair = (ratio_a + ratio_b * ratio_up) / 2
        gains = {("xp", "xma"): pair, ("xp", "xmb"): pair, ("xla", "xm0"): ratio_a, ("xla", "xm1"): 1.0,
                 ("xlb", "xm0"): ratio_b * ratio_up, ("xlb", "xm1"): ratio_up, ("xpu", "xm0"): ratio_up,
                 ("xpu", "xm1"): 1.0, ("xt", "xm1"): 0.0, ("xst", "xm0"): 0.0}
        rows = []
        for (instance, device), gain in gains.items():
            names, model = found[instance][device]
            placed = instance if copies == 1 else f"{instance}_1"
            rows.append({"name": f"{instance}.{device}", "units": len(names) * copies, "gain": gain,
                         "pair": instance == "xp", "path": f"m.xamp.{placed}.{names[0]}.m{model}"})
    except (KeyError, ZeroDivisionError) as error:
        raise deck.DeckError(f"amplifier devices do not match the expected topology: {error}") from None
    listed = {(row["name"].split(".")[0], row["name"].split(".")[1]) for row in rows}
    extra = [f"{name}.{device}" for name, devices in found.items() for device in devices if (name, device) not in listed]
    if extra:
        raise deck.DeckError(f"amplifier holds devices without a noise path: {' '.join(extra)}")
    return rows


# Solve the operating point that the amplifier holds in bgr

def point_case(corner: str, celsius: float, code: int) -> dict[str, float]:
    name = f"bgr_op_{corner}_{'m' if celsius < 0 else ''}{abs(celsius):g}"
    control = [f"dc temp {celsius} {celsius} 1", "wrdata op.txt i(viout) v(xbgr.b) v(xbgr.a) v(xbgr.g)"]
    texts = deck.run(name, deck.bgr_deck(f"bgr at {corner}, {celsius:g} C, written by {COMMAND}", corner, celsius,
                                         control, code=code), ["op.txt"], WORK)
    columns = deck.read_columns(texts["op.txt"], ["ibranch", "b", "a", "g"])
    deck.hold_window(corner, celsius, code, columns["ibranch"][0], columns["a"][0] - columns["b"][0])
    return {"run": name, "ibranch": columns["ibranch"][0], "b": columns["b"][0], "a": columns["a"][0],
            "g": columns["g"][0]}


def variant(copies: int) -> Path:
    """A copy of the amplifier with every instance repeated in parallel, which scales every current and area."""
    lines = [f"* Written by {COMMAND}: amp with each instance placed {copies} times in parallel",
             f".subckt amp_x{copies} INP INN OUT START_N VDD VSS"]
    inside = False
    for line in deck.NETLISTS["amp"].read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1].lower() == "amp":
            inside = True
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0].lower().startswith("x"):
            lines += [" ".join([f"{fields[0]}_{copy}"] + fields[1:]) for copy in range(1, copies + 1)]
    lines.append(".ends")
    path = WORK / f"amp_x{copies}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_deck(corner: str, celsius: float, vcm: float, target: float, rows: list[dict],
               copies: int = 1) -> list[str]:
    parameters = " ".join(f"@{row['path']}[{field}]" for row in rows for field in FIELDS)
    parts = " ".join(f"onoise.{row['path']}.{kind}" for row in rows for kind in ("id", "1overf"))
    control = [f"save all {parameters}", f"dc temp {celsius} {celsius} 1",
               f"wrdata op.txt v(inp) v(inn) v(out) {parameters}", "destroy all",
               "alter @vcm[acmag] = 1", SWEEP, "setplot noise1",
               "wrdata spectrum.txt inoise_spectrum onoise_spectrum", f"wrdata parts.txt {parts}"]
    title = f"amp alone at {corner}, {celsius:g} C, noise from INP to OUT, written by {COMMAND}"
    if copies == 1:
        return deck.amp_deck(title, corner, celsius, vcm, target, control)
    lines = deck.amp_deck(f"{title}, {copies} copies in parallel", corner, celsius, vcm, target, control,
                          extra=[f".include {variant(copies)}"])
    return [f"Xamp inp inn out vdd vdd 0 amp_x{copies}" if line == "Xamp inp inn out vdd vdd 0 amp" else line
            for line in lines]


def drain_noise(current: float, gm: float, overdrive: float, kelvin: float) -> tuple[str, float]:
    """Drain current noise in A^2/Hz: 2qI below threshold, (8/3) kT gm above it."""
    if overdrive < 0:
        return "weak", 2 * CHARGE * current
    return "strong", 8 / 3 * BOLTZMANN * kelvin * gm


def noise_case(corner: str, celsius: float, code: int, rows: list[dict], copies: int = 1) -> dict:
    point = point_case(corner, celsius, code)
    vcm, target = point["b"], point["g"]
    name = f"amp_noise_{corner}_{'m' if celsius < 0 else ''}{abs(celsius):g}" + (f"_x{copies}" if copies > 1 else "")
    texts = deck.run(name, noise_deck(corner, celsius, vcm, target, rows, copies),
                     ["op.txt", "spectrum.txt", "parts.txt"], WORK)

    # Read the operating point of the amplifier and of each device
    fields = [f"{row['name']}.{field}" for row in rows for field in FIELDS]
    columns = deck.read_columns(texts["op.txt"], ["inp", "inn", "out"] + fields)
    if abs(columns["out"][0] - target) > 1e-3:
        raise deck.DeckError(f"{name}: servo left OUT at {columns['out'][0]:.4f} V against {target:.4f} V")
    try:
        total = noise.read_spectrum(texts["spectrum.txt"], "inoise_spectrum")
        output = noise.read_spectrum(texts["spectrum.txt"], "onoise_spectrum")
        densities = {f: noise.density_at(total, f) for f in FREQUENCIES}
        gain = {f: noise.density_at(output, f) / densities[f] for f in FREQUENCIES}
        band = noise.integrated(total, *BAND)
    except noise.NoiseError as error:
        raise deck.DeckError(f"{name}: {error}") from None
    parts = deck.read_columns(texts["parts.txt"], [f"{row['name']}.{kind}" for row in rows for kind in ("id", "flicker")])

    # Compare a hand estimate of the white noise with the simulated channel noise of each device
    kelvin = celsius + 273.15
    side = {row["name"]: row["units"] * abs(columns[f"{row['name']}.gm"][0]) for row in rows if row["pair"]}
    pair_gm = sum(side.values()) / len(side)
    transconductance = next(row["gain"] for row in rows if row["pair"]) * pair_gm
    devices = []
    for row in rows:
        current = row["units"] * abs(columns[f"{row['name']}.id"][0])
        gm = row["units"] * abs(columns[f"{row['name']}.gm"][0])
        overdrive = abs(columns[f"{row['name']}.vgs"][0]) - abs(columns[f"{row['name']}.vth"][0])
        regime, drain = drain_noise(current, gm, overdrive, kelvin)
        hand = row["gain"] ** 2 * drain / transconductance ** 2
        simulated = {}
        for kind in ("id", "flicker"):
            at = noise.Spectrum(kind, parts["scale"], [max(v, 1e-30) for v in parts[f"{row['name']}.{kind}"]])
            simulated[kind] = {f: row["units"] * noise.density_at(at, f) ** 2 / gain[f] ** 2 for f in FREQUENCIES}
        devices.append({"device": row["name"], "units": row["units"], "current_ua": round(current * 1e6, 4),
                        "gm_us": round(gm * 1e6, 3), "overdrive_mv": round(overdrive * 1e3, 1), "regime": regime,
                        "gain_to_out": row["gain"], "hand_nv2": round(hand * 1e18, 2),
                        "channel_10k_nv2": round(simulated["id"][1e4] * 1e18, 2),
                        "flicker_1k_nv2": round(simulated["flicker"][1e3] * 1e18, 2),
                        "flicker_10k_nv2": round(simulated["flicker"][1e4] * 1e18, 2)})
    output_conductance = sum(row["units"] * abs(columns[f"{row['name']}.gds"][0])
                             for row in rows if row["name"] in ("xla.xm1", "xpu.xm1"))
    hand_gain = transconductance / output_conductance
    hand_total = math.sqrt(sum(device["hand_nv2"] for device in devices))
    channel = math.sqrt(sum(device["channel_10k_nv2"] for device in devices))
    flicker = {f: math.sqrt(sum(device[f"flicker_{label}_nv2"] for device in devices))
               for f, label in ((1e3, "1k"), (1e4, "10k"))}
    verdicts = {f: noise.within_budget(densities[f]) for f in FREQUENCIES}
    print(f"{corner} {celsius:g} C: input noise {densities[1e3] * 1e9:.1f} nV/rtHz at 1 kHz, "
          f"{densities[1e4] * 1e9:.1f} nV/rtHz at 10 kHz, channel noise {channel:.1f} nV/rtHz against "
          f"a hand estimate of {hand_total:.1f} nV/rtHz", flush=True)
    return {"run": name, "command": f"cd {(WORK / name).relative_to(ROOT)} && OMP_NUM_THREADS=1 ngspice -b {name}.sp",
            "operating_point_run": point["run"], "ibranch_ua": round(point["ibranch"] * 1e6, 4),
            "vcm": round(vcm, 5), "target": round(target, 5),
            "offset_mv": round((columns["inn"][0] - columns["inp"][0]) * 1e3, 4),
            "density_nv_1k": round(densities[1e3] * 1e9, 2), "density_nv_10k": round(densities[1e4] * 1e9, 2),
            "band_uv": round(band * 1e6, 2), "band_at_vref_uv": round(band * error_gain() * 1e6, 1),
            "gain_10k": round(gain[1e4], 3), "output_conductance_ns": round(output_conductance * 1e9, 4),
            "hand_gain_db": round(20 * math.log10(hand_gain), 2), "transconductance_us": round(transconductance * 1e6, 3),
            "channel_nv_10k": round(channel, 2), "flicker_nv_1k": round(flicker[1e3], 2),
            "flicker_nv_10k": round(flicker[1e4], 2), "hand_white_nv": round(hand_total, 2),
            "hand_ratio": round(channel / hand_total, 3),
            "verdict": "pass" if all(verdicts.values()) else "fail", "devices": devices}


def proposal(case: dict, budget: float = noise.BUDGET_V) -> dict:
    """Currents and device area that would bring the amplifier to its budget.

    Channel noise falls as 1/I with every current scaled together, and flicker noise as 1/(W L)
    with every device area scaled at fixed W/L and current. The split gives each half the budget's
    power at 1 kHz; the white-only scale is the least current that meets the budget at all.
    """
    share = budget * 1e9 / math.sqrt(2)
    least = (case["channel_nv_10k"] / (budget * 1e9)) ** 2
    current = (case["channel_nv_10k"] / share) ** 2
    return {"white_only_current_scale": round(least, 2), "white_only_amplifier_ua": round(4.5 * least, 2),
            "split_nv": round(share, 2), "current_scale": round(current, 2), "tail_ua": round(1.5 * current, 2),
            "amplifier_ua": round(4.5 * current, 2), "added_supply_ua": round(4.5 * (current - 1), 2),
            "area_scale": round((case["flicker_nv_1k"] / share) ** 2, 2)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Input noise of the amplifier at its point in bgr.")
    parser.add_argument("--cases", nargs="*", help="cases as CORNER:CELSIUS (default: tt:27 ss_cold:-40 ff_hot:125)")
    parser.add_argument("--no-record", action="store_true", help="leave the recorded results alone")
    options = parser.parse_args(argv)
    try:
        cases = [(name, float(celsius)) for name, celsius in (case.split(":") for case in options.cases)] \
            if options.cases else CASES
    except ValueError:
        parser.error("a case is CORNER:CELSIUS")
    started = time.monotonic()
    try:
        code = deck.nominal_code()
        rows = groups()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda case: noise_case(case[0], case[1], code, rows), cases))
        doubled = noise_case("tt", 27, code, groups(2), 2) if ("tt", 27) in cases else None
    except (deck.DeckError, window.WindowError) as error:
        print(f"STUDY ERROR {error}", flush=True)
        return 2
    result = {"generator": COMMAND, "code": code, "budget_nv": noise.BUDGET_V * 1e9, "band_hz": list(BAND),
              "error_gain": round(error_gain(), 3),
              "cases": {f"{corner}_{celsius:g}": row for (corner, celsius), row in zip(cases, results)},
              "wall_s": round(time.monotonic() - started, 1)}
    if doubled:
        single = result["cases"]["tt_27"]
        result["proposal_tt_27"] = proposal(single)
        result["variant_x2_tt_27"] = {key: value for key, value in doubled.items() if key != "devices"}
        result["variant_x2_tt_27"]["power_ratio_10k"] = round((single["density_nv_10k"] / doubled["density_nv_10k"]) ** 2, 3)
        result["variant_x2_tt_27"]["power_ratio_1k"] = round((single["density_nv_1k"] / doubled["density_nv_1k"]) ** 2, 3)
        print(f"every instance doubled: {doubled['density_nv_1k']:.1f} and {doubled['density_nv_10k']:.1f} nV/rtHz "
              f"at 1 and 10 kHz", flush=True)

    # Print the summary against the budget
    for name, row in result["cases"].items():
        print(f"{name:12} {row['density_nv_1k']:7.1f} {row['density_nv_10k']:7.1f} nV/rtHz at 1 and 10 kHz, "
              f"{row['verdict']}")
    print(f"budget {noise.BUDGET_V * 1e9:g} nV/rtHz, {result['wall_s']} s", flush=True)
    if not options.no_record:
        RESULT.write_text(json.dumps(result, indent=1) + "\n")
    return 0 if all(row["verdict"] == "pass" for row in results) else 1


if __name__ == "__main__":
    sys.exit(main())
