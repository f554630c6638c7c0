"""Mismatch and resistor study runner."""

from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from cliprim import mismatch  # noqa: E402

SEEDS = range(1, 41)
JOBS = 3

# Unit W, L and units a device; the last is the common-centroid layout of eight units a device
PAIR_SIZES = [(20.0, 4.0, 4), (15.0, 5.0, 4), (10.0, 8.0, 4), (10.0, 4.0, 8)]
MIRROR_SIZES = [(24.0, 4.0), (16.0, 4.0), (10.0, 4.0)]
MIRROR_UNITS = 2

# Amplifier load pair: unit W, L and units a device, every device W/L of 10 or more
LOAD_SIZES = [(10.0, 4.0, 4), (5.0, 2.0, 4), (10.0, 4.0, 8), (10.0, 2.0, 4)]

# corner, temperature, supply, VBE1 at that temperature
CORNERS = [("tt", 27, 1.80, 0.69), ("ss", -40, 1.62, 0.80), ("ff", 125, 1.98, 0.48)]
RES_SECTIONS = ["tt", "hh", "hl", "ll", "lh"]
RES_TEMPERATURES = [-40, 27, 125]

PAIR_PARAMS = {"vdrain": 0.35, "itail": 1e-6, "loop": 1e9}
MIRROR_PARAMS = {"vdrop": 1.0, "iref": 1.5e-6, "loop": 1e9}
RES_PARAMS = {"lres": 5.3, "itest": 1e-6}
LOAD_PARAMS = {"iload": 0.5e-6, "vbase": 0.3, "loop": 1e9}

PAIR_DEVICE = "msky130_fd_pr__pfet_01v8_lvt"
MIRROR_DEVICE = "msky130_fd_pr__pfet_01v8"
LOAD_DEVICE = "msky130_fd_pr__nfet_01v8"


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"


def size_tag(w: float, l: float, units: int | None = None) -> str:
    tag = f"W{w:g}L{l:g}".replace(".", "p")
    return tag if units in (None, 4) else f"{tag}x{units}"


def pair_units(units: int) -> list[str]:
    """The pair's unit lines, every body on the common source well."""
    return [f"X{device}{unit} d{device.lower()} g{device.lower()} s s sky130_fd_pr__pfet_01v8_lvt w={{wu}} l={{lu}}"
            for device in "AB" for unit in range(1, units + 1)]


def pair_measures(units: int) -> list[tuple[str, str]]:
    measures = [("vos", "v(gb) - v(ga)"), ("vgs", "v(s) - v(ga)"),
                ("ida", "i(vda)"), ("idb", "i(vdb)"),
                ("gm_over_id", f"@m.xa1.{PAIR_DEVICE}[gm] / @m.xa1.{PAIR_DEVICE}[id]")]
    measures += [(f"vth_a{unit}", f"@m.xa{unit}.{PAIR_DEVICE}[vth]") for unit in range(1, units + 1)]
    return measures


def mirror_measures() -> list[tuple[str, str]]:
    measures = [("vsg", "v(vdd) - v(g)"),
                ("gds_over_id", f"@m.x11.{MIRROR_DEVICE}[gds] / @m.x11.{MIRROR_DEVICE}[id]"),
                ("gm_over_id", f"@m.x11.{MIRROR_DEVICE}[gm] / @m.x11.{MIRROR_DEVICE}[id]")]
    measures += [(f"i{device}", f"i(vd{device})") for device in range(1, 6)]
    measures += [(f"e{device}", f"i(vd{device}) / i(vd1) - 1") for device in range(2, 6)]
    return measures


def load_units(units: int) -> list[str]:
    """The load pair's unit lines, each unit with its gate on its own drain."""
    return [f"X{device}{unit} d{device} d{device} 0 0 sky130_fd_pr__nfet_01v8 w={{wu}} l={{lu}}"
            for device in (1, 2) for unit in range(1, units + 1)]


def load_measures() -> list[tuple[str, str]]:
    return [("vgs", "v(g)"), ("i1", "i(vd1)"), ("i2", "i(vd2)"), ("e", "i(vd2) / i(vd1) - 1"),
            ("gm_over_id", f"@m.x11.{LOAD_DEVICE}[gm] / @m.x11.{LOAD_DEVICE}[id]"),
            ("vth_11", f"@m.x11.{LOAD_DEVICE}[vth]")]


def write_deck(path: Path, title: str, section: str, temperature: float, params: dict,
               bench: str, measures, seed: int | None = None, temperatures=None, devices=()) -> None:
    lines = [f"* {title}", "* Written by benches/study/run.py"]
    if seed is not None:
        lines.append(f".options seed={seed}")
    lines.append(".param " + " ".join(f"{key}={value:g}" for key, value in params.items()))
    lines.append(f".lib {kit_library() / 'sky130.lib.spice'} {section}")
    lines.append(f".temp {temperature:g}")
    lines.append(f".include {HERE / bench}")
    lines += list(devices)
    lines += ["", ".control", "set num_threads=1"]
    for step in temperatures or [None]:
        suffix = ""
        if step is not None:
            lines.append(f"option temp={step:g}")
            suffix = f"_t{step:g}".replace("-", "m")
        lines.append("op")
        for name, expression in measures:
            lines.append(f"let {name}{suffix} = {expression}")
            lines.append(f"echo {mismatch.MARK} {name}{suffix} $&{name}{suffix}")
    lines += [".endc", ".end", ""]
    path.write_text("\n".join(lines))


def run_one(job: dict) -> dict:
    deck, log = Path(job["deck"]), Path(job["log"])
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(job["command"], cwd=ROOT, env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise mismatch.MeasurementError(f"{deck.name}: ngspice exit {result.returncode}")
    values = mismatch.read_output(log.read_text(), job["names"])
    print(f"  {job['run']}: " + " ".join(f"{key}={values[key]:.6g}" for key in job["show"]), flush=True)
    return {"run": job["run"], "command": " ".join(job["command"][:-1] + [job["relative"]]), **values}


def make_job(out: Path, run: str, names, show, **deck) -> dict:
    path = out / f"{run}.sp"
    write_deck(path, **deck)
    relative = str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
    return {"run": run, "deck": str(path), "log": str(out / f"{run}.log"), "relative": relative,
            "names": names, "show": show, "command": ["ngspice", "-b", str(path)]}


def pair_jobs(out: Path) -> list[dict]:
    jobs = []
    for w, l, units in PAIR_SIZES:
        tag = size_tag(w, l, units)
        names = [name for name, _ in pair_measures(units)]
        for corner, temperature, vdd, vcm in CORNERS:
            run = f"pair_{tag}_{corner}{temperature:g}".replace("-", "m")
            params = {"wu": w, "lu": l, "vdd": vdd, "vcm": vcm, **PAIR_PARAMS}
            jobs.append(make_job(out, run, names, ["vgs", "gm_over_id"], title=f"Input pair {tag} at {corner}",
                                 section=corner, temperature=temperature, params=params,
                                 bench="pair_offset.cir", measures=pair_measures(units), devices=pair_units(units)))
        for seed in SEEDS:
            run = f"pair_{tag}_mm{seed:02d}"
            params = {"wu": w, "lu": l, "vdd": 1.8, "vcm": 0.69, **PAIR_PARAMS}
            jobs.append(make_job(out, run, names, ["vos"], title=f"Input pair {tag} mismatch seed {seed}",
                                 section="tt_mm", temperature=27, params=params, seed=seed,
                                 bench="pair_offset.cir", measures=pair_measures(units), devices=pair_units(units)))
    return jobs


def mirror_jobs(out: Path) -> list[dict]:
    names = [name for name, _ in mirror_measures()]
    jobs = []
    for w, l in MIRROR_SIZES:
        tag = size_tag(w, l)
        for corner, temperature, vdd, _ in CORNERS:
            run = f"mirror_{tag}_{corner}{temperature:g}".replace("-", "m")
            params = {"wu": w, "lu": l, "vdd": vdd, **MIRROR_PARAMS}
            jobs.append(make_job(out, run, names, ["vsg", "gds_over_id", "gm_over_id"],
                                 title=f"Core mirror {tag} at {corner}", section=corner,
                                 temperature=temperature, params=params, bench="mirror_match.cir",
                                 measures=mirror_measures()))
        for seed in SEEDS:
            run = f"mirror_{tag}_mm{seed:02d}"
            params = {"wu": w, "lu": l, "vdd": 1.8, **MIRROR_PARAMS}
            jobs.append(make_job(out, run, names, ["e2", "e3", "e4", "e5"],
                                 title=f"Core mirror {tag} mismatch seed {seed}", section="tt_mm",
                                 temperature=27, params=params, seed=seed, bench="mirror_match.cir",
                                 measures=mirror_measures()))
    return jobs


def load_jobs(out: Path) -> list[dict]:
    names = [name for name, _ in load_measures()]
    jobs = []
    for w, l, units in LOAD_SIZES:
        tag = size_tag(w, l, units)
        for corner, temperature, _, _ in CORNERS:
            run = f"load_{tag}_{corner}{temperature:g}".replace("-", "m")
            params = {"wu": w, "lu": l, **LOAD_PARAMS}
            jobs.append(make_job(out, run, names, ["vgs", "gm_over_id"], title=f"Load pair {tag} at {corner}",
                                 section=corner, temperature=temperature, params=params, bench="load_match.cir",
                                 measures=load_measures(), devices=load_units(units)))
        for seed in SEEDS:
            run = f"load_{tag}_mm{seed:02d}"
            params = {"wu": w, "lu": l, **LOAD_PARAMS}
            jobs.append(make_job(out, run, names, ["e"], title=f"Load pair {tag} mismatch seed {seed}",
                                 section="tt_mm", temperature=27, params=params, seed=seed,
                                 bench="load_match.cir", measures=load_measures(), devices=load_units(units)))
    return jobs


def resistor_jobs(out: Path) -> list[dict]:
    measures = [("r", "v(a) / {:g}".format(RES_PARAMS["itest"]))]
    names = [f"r_t{t:g}".replace("-", "m") for t in RES_TEMPERATURES]
    jobs = []
    for section in RES_SECTIONS:
        run = f"res_{section}"
        jobs.append(make_job(out, run, names, names, title=f"res_xhigh_po_1p41 over temperature at {section}",
                             section=section, temperature=27, params=dict(RES_PARAMS), bench="res_tc.cir",
                             measures=measures, temperatures=RES_TEMPERATURES))

    # Add the control deck of model TC on a plain and a behavioural resistor
    deck = HERE / "behavioural_tc.sp"
    names = [f"{kind}_{t:g}" for kind in ("ra", "rb") for t in RES_TEMPERATURES]
    jobs.append({"run": "res_behavioural", "deck": str(deck), "log": str(out / "res_behavioural.log"),
                 "relative": str(deck.relative_to(ROOT)), "names": names, "show": names,
                 "command": ["ngspice", "-b", str(deck)]})
    return jobs


STUDIES = {"pair": pair_jobs, "mirror": mirror_jobs, "resistor": resistor_jobs, "load": load_jobs}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("studies", nargs="*", default=list(STUDIES), choices=list(STUDIES))
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--results", default=str(HERE / "results"))
    arguments = parser.parse_args(argv)

    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    results_folder = Path(arguments.results)
    results_folder.mkdir(parents=True, exist_ok=True)

    # Run every deck, three at a time
    failed = 0
    for study in arguments.studies:
        jobs = STUDIES[study](out)
        print(f"{study}: {len(jobs)} ngspice runs, {JOBS} at a time", flush=True)
        records = []
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(run_one, job) for job in jobs]
            for job, future in zip(jobs, futures):
                try:
                    records.append(future.result())
                except mismatch.MeasurementError as error:
                    failed += 1
                    print(f"  {job['run']}: FAILED {error}", flush=True)
                    records.append({"run": job["run"], "command": " ".join(job["command"]), "error": str(error)})

        # Record commands and results
        header = "# Written by benches/study/run.py; one ngspice run a line, from the repository root\n"
        (results_folder / f"{study}_commands.txt").write_text(
            header + "".join(f"{record['run']}: OMP_NUM_THREADS=1 {record['command']}\n" for record in records))
        (results_folder / f"{study}.json").write_text(json.dumps(
            {"generator": "benches/study/run.py", "runs": records}, indent=1) + "\n")
        print(f"{study}: results in {results_folder / (study + '.json')}", flush=True)
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
