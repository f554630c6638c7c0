"""Starting point of the bgr testbenches."""

from __future__ import annotations

from cliprim.primitives import core_cells

# Shifts from tt of the core mirror's VSG, the pair's VSG and the load voltage at 27 C, by MOS
# section, read from the operating points of the margin study (runs op_CORNER_TEMP)
SHIFTS = {"tt": (0.0, 0.0, 0.0), "ss": (0.002, 0.076, 0.009), "ff": (-0.001, -0.074, -0.008),
          "sf": (0.029, 0.129, -0.032), "fs": (-0.028, -0.132, 0.033)}

# Nodes of bgr by their ngspice names in a testbench that places it as Xbgr
NODES = {"a": "xbgr.a", "b": "xbgr.b", "g": "xbgr.g", "vref": "vref", "vc": "xbgr.vc", "s": "xbgr.xamp.s",
         "da": "xbgr.xamp.da", "db": "xbgr.xamp.db", "x": "xbgr.xamp.x",
         "start": "xbgr.start_n", "start_bar": "xbgr.xstart.sb", "hold": "xbgr.xstart.h", "enable": "xbgr.en"}


def estimate(process: str, celsius: float, vdd: float) -> dict[str, float]:
    """Rough node voltages at the intended point, good enough to start Newton there."""
    mirror, pair, load = SHIFTS.get(process, SHIFTS["tt"])
    offset = celsius - 27.0
    va = 0.670 - 0.00188 * offset
    gate = vdd - (1.049 - 0.00176 * offset + mirror)
    drain = 0.435 - 0.00107 * offset + load
    # Released start-up: S high, the hold charged and the filter switch open
    return {"a": va, "b": va, "g": gate, "vref": 0.55, "vc": 0.55, "s": va + 0.380 - 0.0020 * offset + pair,
            "da": drain, "db": drain, "x": gate, "start": vdd, "start_bar": 0.0, "hold": vdd, "enable": 0.0}


def tap_points(va: float, prefix: str = "xbgr.") -> dict[str, float]:
    """Every trim tap of R2a and R2b at its share of A."""
    r2 = core_cells.plans()["res_string_R2_L5p30"]
    points = {}
    for name in r2.units:
        for tap in r2.segment_taps(name):
            points[f"{prefix}xcore.{tap.lower()}"] = round(va * int(tap[2:]) / r2.units[name], 4)
    return points


def nodeset(process: str, celsius: float, vdd: float, prefix: str = "xbgr.") -> str:
    """A .nodeset at the intended point, with every trim tap at its share of A.

    Without it the loop can settle in a false state (at ss_cold a branch current of 0.44 uA with
    VREF at 0.19 V), because bgr has no start-up circuit yet.
    """
    guess = estimate(process, celsius, vdd)
    points = {NODES[name]: value for name, value in guess.items()}
    points.update(tap_points(guess["a"], prefix))
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in points.items())
