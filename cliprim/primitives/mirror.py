"""Matched MOS mirror."""

from __future__ import annotations

import dataclasses
from pathlib import Path

from cliprim import cellfiles
from cliprim.magic import Box, Layout, snap
from cliprim.primitives import tap_ring

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
DUMMY = "D"

# Well rail and tap ring of each model
WELLS = {PFET: {"rail": "VDD", "ring": tap_ring.draw_ntap},
         NFET: {"rail": "VSS", "ring": tap_ring.draw_ptap}}


@dataclasses.dataclass(frozen=True)
class Geometry:
    """Offsets in the kit's MOS cell (nf 1, guard ring off), read from its layout."""

    gate_x: float
    gate_y: float
    pitch_over_l: float
    height_over_w: float
    gate_strip_gap: float
    width_over_l: float


# The kit's nfet cell is L + 0.58 um wide with its diffusion out to both edges, so the nfet
# units are spaced 0.36 um apart, which keeps the pfet's pitch of L + 0.94 um.
GEOMETRY = {PFET: Geometry(gate_x=0.47, gate_y=0.50, pitch_over_l=0.94, height_over_w=1.00, gate_strip_gap=0.205,
                           width_over_l=0.94),
            NFET: Geometry(gate_x=0.29, gate_y=0.44, pitch_over_l=0.94, height_over_w=0.88, gate_strip_gap=0.16,
                           width_over_l=0.58)}
STRIP_WIDTH = 0.23
STRIP_INSET = 0.03
GATE_STRIP_START = 0.02
GATE_STRIP_HEIGHT = 0.23

# Smallest unit drawn. The pfet offsets above were read at W of 1 to 3 um and L of 0.5 to 4 um,
# the nfet offsets at W of 1 to 10 um and L of 1 to 4 um, and below an L of 1 um the gate via
# comes too close to a diode tie.
MIN_W = 1.0
MIN_L = 1.0

RING_GAP = 0.5
VIA = 0.26
TIE_DROP = 0.1
BUS_GAP = 0.5
BUS_PITCH = 0.6
PORT_REACH = 0.9
VIA_EXTENSION = 0.05
CENTROID_TOLERANCE_UM = 0.01


@dataclasses.dataclass(frozen=True)
class Unit:
    """One kit MOS of one finger, in um from its lower left corner."""

    w: float
    l: float
    model: str = PFET

    @property
    def geometry(self) -> Geometry:
        return GEOMETRY[self.model]

    @property
    def width(self) -> float:
        return snap(self.l + self.geometry.pitch_over_l)

    @property
    def height(self) -> float:
        return snap(self.w + self.geometry.height_over_w)

    def gate(self, x0: float) -> Box:
        x, y = self.geometry.gate_x, self.geometry.gate_y
        return Box(x0 + x, y, x0 + x + self.l, y + self.w)

    def drain_strip(self, x0: float) -> Box:
        gate = self.gate(x0)
        return Box(gate.x0 - STRIP_INSET - STRIP_WIDTH, gate.y0, gate.x0 - STRIP_INSET, gate.y1)

    def source_strip(self, x0: float) -> Box:
        gate = self.gate(x0)
        return Box(gate.x1 + STRIP_INSET, gate.y0, gate.x1 + STRIP_INSET + STRIP_WIDTH, gate.y1)

    def gate_strip(self, x0: float) -> Box:
        gate = self.gate(x0)
        bottom = gate.y1 + self.geometry.gate_strip_gap
        return Box(gate.x0 + GATE_STRIP_START, bottom, gate.x1 - GATE_STRIP_START, bottom + GATE_STRIP_HEIGHT)


@dataclasses.dataclass(frozen=True)
class Mirror:
    """A mirror cell: each device with its drain net and unit count.

    With own_gates every device is a diode of its own, its gate on its own drain, and the
    cell has no common gate.
    """

    cell: str
    devices: dict[str, tuple[str, int]]
    reference: str
    w: float
    l: float
    diode: str | None = None
    dummies: int = 1
    model: str = PFET
    gate: str = "G"
    own_gates: bool = False

    def check(self) -> None:
        if self.model not in WELLS:
            raise ValueError(f"no mirror of {self.model}; the library draws {', '.join(WELLS)}")
        if self.w < MIN_W or self.l < MIN_L or snap(self.w) != self.w or snap(self.l) != self.l:
            raise ValueError(f"{self.cell}: unit W = {self.w} um, L = {self.l} um must be on the 0.005 um grid "
                             f"and at least W = {MIN_W} um, L = {MIN_L} um")
        if self.reference not in self.devices:
            raise ValueError(f"{self.cell}: the reference {self.reference} is not one of the devices")
        if self.own_gates and self.diode is not None:
            raise ValueError(f"{self.cell}: with own gates every device is a diode, so none is named as the diode")
        if self.diode is not None and self.devices.get(self.diode, ("",))[0] != self.gate:
            raise ValueError(f"{self.cell}: the diode device must have its drain on {self.gate}")
        if self.own_gates and self.gate in [net for net, _ in self.devices.values()]:
            raise ValueError(f"{self.cell}: with own gates no drain may be on {self.gate}")
        nets = [net for net, _ in self.devices.values()]
        if len(set(nets)) != len(nets) or WELLS[self.model]["rail"] in nets or DUMMY in self.devices:
            raise ValueError(f"{self.cell}: every device needs a drain net of its own")
        if any(count < 1 for _, count in self.devices.values()) or self.dummies < 0:
            raise ValueError(f"{self.cell}: unit and dummy counts must be positive")


def unit_order(counts: dict[str, int], dummies: int = 1) -> list[str]:
    """A palindrome of the units, each device spread evenly over each half, dummies at both ends."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"a palindrome holds one device of odd unit count, not {', '.join(odd)}")
    half = sorted(((index + 0.5) / (count // 2), position, name)
                  for position, (name, count) in enumerate(counts.items()) for index in range(count // 2))
    names = [name for _, _, name in half]
    return [DUMMY] * dummies + names + odd + names[::-1] + [DUMMY] * dummies


def via(layout: Layout, x: float, y: float) -> None:
    """A via1 at (x, y), with both metals run on past it north and south."""
    half = VIA / 2
    for layer in ("m1", "m2"):
        layout.paint(layer, Box(x - half, y - half - VIA_EXTENSION, x + half, y + half + VIA_EXTENSION))
    layout.paint("via1", Box(x - half, y - half, x + half, y + half))


def _centroid(points: list[tuple[float, float]]) -> list[float]:
    return [snap(sum(p[0] for p in points) / len(points)), snap(sum(p[1] for p in points) / len(points))]


def draw(layout: Layout, spec: Mirror) -> dict:
    spec.check()
    unit = Unit(spec.w, spec.l, spec.model)
    rail = WELLS[spec.model]["rail"]
    counts = {name: count for name, (_, count) in spec.devices.items()}
    order = unit_order(counts, spec.dummies)
    pitch = unit.width
    corners = [snap(index * pitch) for index in range(len(order))]
    centres = [unit.gate(x0).centre for x0 in corners]
    active = [index for index, role in enumerate(order) if role != DUMMY]

    # Units through the kit's generator
    layout.comment("MOS units")
    params = {"w": f"{spec.w:g}", "l": f"{spec.l:g}", "nf": 1, "guard": 0}
    for index, x0 in enumerate(corners):
        layout.device(spec.model, f"M_{index}", x0, 0.0, params=params, flatten=True)

    # Gates of the active units on one metal1 bar
    if not spec.own_gates:
        layout.comment("gate bar")
        first, last = unit.gate_strip(corners[active[0]]), unit.gate_strip(corners[active[-1]])
        bar = Box(first.x0, first.y0, last.x1, last.y1)
        layout.paint("m1", bar)

    # Tie dummies off, and each diode unit's drain to its gate
    layout.comment("dummy and diode ties")
    for index, role in enumerate(order):
        drain, gate_strip = unit.drain_strip(corners[index]), unit.gate_strip(corners[index])
        if role == DUMMY:
            east = unit.source_strip(corners[index]).x1
        elif role == spec.diode or spec.own_gates:
            east = gate_strip.x0 + TIE_DROP
        else:
            continue
        layout.paint("m1", Box(drain.x0, drain.y1 - TIE_DROP, east, gate_strip.y1))

    # Ring around the row
    outputs = [name for name in spec.devices if name != spec.diode]
    first_drain = 1 if spec.own_gates else 2
    inner = Box(0.0, 0.0, corners[-1] + snap(spec.l + unit.geometry.width_over_l), unit.height).grown(RING_GAP)
    ring = WELLS[spec.model]["ring"](layout, inner, rail, port=len(outputs) + first_drain)
    outer = Box(*ring["outer_um"])
    top_side = (inner.y1 + outer.y1) / 2

    # Sources up to the ring on metal2
    layout.comment("source tracks")
    middle = unit.geometry.gate_y + spec.w / 2
    for x0 in corners:
        x = unit.source_strip(x0).centre[0]
        layout.paint("m2", Box(x - VIA / 2, middle, x + VIA / 2, top_side))
        for y in (middle, top_side):
            via(layout, x, y)

    # Drains down to one metal1 bus a device, below the ring
    layout.comment("drain tracks and buses")
    buses = {}
    for depth, name in enumerate(outputs):
        y = outer.y0 - BUS_GAP - depth * BUS_PITCH
        xs = [unit.drain_strip(corners[index]).centre[0] for index in active if order[index] == name]
        reach = VIA / 2 + VIA_EXTENSION
        bus = Box(min(xs) - reach, y - VIA / 2, max(xs) + reach, y + VIA / 2)
        buses[name] = bus
        layout.paint("m1", bus)
        for x in xs:
            layout.paint("m2", Box(x - VIA / 2, y, x + VIA / 2, middle))
            for level in (middle, y):
                via(layout, x, level)

    # Gate out north across the ring on metal2
    if not spec.own_gates:
        layout.comment("gate track")
        x = centres[len(order) // 2][0]
        level = bar.centre[1]
        track = Box(x - VIA / 2, level, x + VIA / 2, outer.y1 + PORT_REACH)
        layout.paint("m2", track)
        via(layout, x, level)

    # Ports on metal in the top cell
    if not spec.own_gates:
        layout.label(spec.gate, "m2", Box(track.x0 + 0.03, track.y1 - 0.35, track.x1 - 0.03, track.y1 - 0.05),
                     port=1)
    for number, name in enumerate(outputs, first_drain):
        bus = buses[name]
        layout.label(spec.devices[name][0], "m1", Box(bus.x0 + 0.03, bus.y0 + 0.03, bus.x0 + 0.23, bus.y1 - 0.03),
                     port=number)

    reference = counts[spec.reference]
    devices = {}
    for name, (net, count) in spec.devices.items():
        points = [centres[index] for index in active if order[index] == name]
        devices[name] = {"net": net, "units": count, "ratio": round(count / reference, 6),
                         "centroid_um": _centroid(points)}
    return {
        "primitive": "mirror",
        "model": spec.model,
        "unit": {"w_um": spec.w, "l_um": spec.l},
        "row": {"pitch_um": pitch, "origin_um": [snap(v) for v in centres[0]]},
        "order": order,
        "devices": devices,
        "reference": spec.reference,
        "diode": spec.diode,
        "own_gates": spec.own_gates,
        "common_centroid": list(spec.devices),
        "centroid_tolerance_um": CENTROID_TOLERANCE_UM,
        "dummies": {"count": order.count(DUMMY), "net": rail},
        "terminals": {"gate": None if spec.own_gates else spec.gate, "source": rail, "bulk": rail},
        "rings": [ring],
    }


def ports(spec: Mirror) -> list[tuple[str, str, str]]:
    rail = WELLS[spec.model]["rail"]
    drains = [(net, "inout", "met1") for name, (net, _) in spec.devices.items() if name != spec.diode]
    gate = [] if spec.own_gates else [(spec.gate, "inout", "met2")]
    return [*gate, *drains, (rail, "inout", "met1")]


def netlist(spec: Mirror) -> str:
    rail = WELLS[spec.model]["rail"]
    size = f"w={spec.w:g} l={spec.l:g}"
    lines = []
    for index, role in enumerate(unit_order({name: count for name, (_, count) in spec.devices.items()}, spec.dummies)):
        if role == DUMMY:
            lines.append(f"XD_{index} {rail} {rail} {rail} {rail} {spec.model} {size}")
        else:
            drain = spec.devices[role][0]
            gate = drain if spec.own_gates else spec.gate
            lines.append(f"X{role}_{index} {drain} {gate} {rail} {rail} {spec.model} {size}")
    units = ", ".join(f"{name} of {count}" for name, (_, count) in spec.devices.items())
    kind = "diode-connected devices" if spec.own_gates else "mirror"
    return cellfiles.subcircuit(spec.cell, [name for name, _, _ in ports(spec)], lines,
                                f"{kind} of {spec.model} units ({units}), one row, dummies at both ends")


def build(out: Path, spec: Mirror) -> str:
    layout = Layout(spec.cell)
    record = draw(layout, spec)
    cellfiles.write(out, layout, netlist(spec), ports(spec), record)
    return spec.cell


# Unit sizes are placeholders until the mismatch study gives them
CORE = Mirror("mirror_p_core", {f"M{n}": (f"D{n}", 2) for n in range(1, 6)}, reference="M1", w=24.0, l=4.0)
BIAS = Mirror("mirror_p_bias", {"M0": ("G", 2), **{f"M{n}": (f"D{n}", 2) for n in range(1, 5)}},
              reference="M0", w=2.0, l=4.0, diode="M0")


# Amplifier loads from the load-pair study; the bias diode is not sized yet
LOAD = Mirror("mirror_n_load", {"M1": ("D1", 8), "M2": ("D2", 8)}, reference="M1", w=10.0, l=4.0, model=NFET,
              own_gates=True)
NBIAS = Mirror("mirror_n_bias", {"M0": ("G", 2), "M1": ("D1", 2)}, reference="M0", w=2.0, l=4.0, diode="M0",
               model=NFET)

# Error amplifier: tail on the core's gate, loads that feed the second stage at twice their current,
# and the pull-up diode at the core mirror's current density, so that its VSG is the core's. The
# pull-up keeps the core's own unit. Four units of W 24, L 8 (the same W/L) gave a systematic input
# error of +17 to -113 uV over -40 to 125 C at tt, against about -12 uV at 27 C with the core's unit.
AMP_TAIL = Mirror("mirror_p_tail", {"M1": ("D1", 2)}, reference="M1", w=24.0, l=4.0)
AMP_PULLUP = Mirror("mirror_p_amp", {"M0": ("G", 2), "M1": ("D1", 2)}, reference="M0", w=24.0, l=4.0, diode="M0")
AMP_LOAD = Mirror("mirror_n_amp", {"M0": ("G", 8), "M1": ("D1", 16)}, reference="M0", w=20.0, l=4.0, diode="M0",
                  model=NFET)

CELLS = {spec.cell: (lambda out, spec=spec: build(out, spec))
         for spec in (CORE, BIAS, LOAD, NBIAS, AMP_TAIL, AMP_PULLUP, AMP_LOAD)}
