"""Single MOS device."""

from __future__ import annotations

import dataclasses
from pathlib import Path
from typing import Callable

from cliprim import cellfiles
from cliprim.magic import Box, Layout, snap
from cliprim.primitives import tap_ring

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PORTS = ["D", "G", "S", "B"]


@dataclasses.dataclass(frozen=True)
class Flavour:
    """Offsets of the kit's MOS cell (guard ring off) from its lower left corner, and its tap ring."""

    gate_x: float
    diff_y: float
    edge_x: float
    extra_y: float
    gate_strip_gap: float
    ring: Callable[..., dict]


# Offsets read from the generator's layout at W of 1 to 8 um, L of 0.5 to 8 um and 1 to 3 fingers. The
# pfet cell carries its own n-well, 0.18 um beyond the diffusion, so its offsets are larger
FLAVOURS = {
    NFET: Flavour(gate_x=0.29, diff_y=0.44, edge_x=0.0, extra_y=0.88, gate_strip_gap=0.16, ring=tap_ring.draw_ptap),
    PFET: Flavour(gate_x=0.47, diff_y=0.50, edge_x=0.18, extra_y=1.00, gate_strip_gap=0.205, ring=tap_ring.draw_ntap),
}

# Contacted diffusion between two fingers, and its metal1 strip
FINGER_GAP = 0.29
STRIP_WIDTH = 0.23
STRIP_INSET = 0.03
GATE_STRIP_START = 0.02
GATE_STRIP_HEIGHT = 0.23

# Smallest drawn finger. Below an L of 0.5 um the generator draws the poly wider than the gate (L 0.3 um) or
# the gate contacts on alternate sides (L 0.15 um), which the offsets above do not describe
MIN_W = 1.0
MIN_L = 0.5

RING_GAP = 0.5
VIA = 0.26
VIA_EXTENSION = 0.05
GATE_BAR_RISE = 0.3
BUS_GAP = 0.5
BUS_PITCH = 0.6
PORT_REACH = 0.9


@dataclasses.dataclass(frozen=True)
class Mos:
    """One MOS of parallel fingers, or a stack of single fingers in series with one gate."""

    cell: str
    model: str
    w: float
    l: float
    fingers: int = 1
    stack: int = 1

    def check(self) -> None:
        if self.model not in FLAVOURS:
            raise ValueError(f"no mos of {self.model}; the library draws {', '.join(FLAVOURS)}")
        if self.w < MIN_W or self.l < MIN_L or snap(self.w) != self.w or snap(self.l) != self.l:
            raise ValueError(f"{self.cell}: W = {self.w} um, L = {self.l} um must be on the 0.005 um grid "
                             f"and at least W = {MIN_W} um, L = {MIN_L} um")
        if self.fingers < 1 or self.stack < 1:
            raise ValueError(f"{self.cell}: fingers and stack must be at least 1")
        if self.stack > 1 and self.fingers > 1:
            raise ValueError(f"{self.cell}: a stack is drawn with one finger a device, not {self.fingers}")

    @property
    def flavour(self) -> Flavour:
        return FLAVOURS[self.model]

    @property
    def gates(self) -> int:
        return self.fingers * self.stack

    @property
    def internal(self) -> list[str]:
        return [f"N{index}" for index in range(1, self.stack)]

    def strip_nets(self) -> list[str]:
        """Net of every contacted diffusion strip, west to east."""
        if self.stack > 1:
            return ["D", *self.internal, "S"]
        return ["S" if index % 2 == 0 else "D" for index in range(self.fingers + 1)]

    def pitch(self) -> float:
        return snap(self.l + FINGER_GAP)

    def gate(self, index: int) -> Box:
        flavour = self.flavour
        x0 = flavour.gate_x + index * self.pitch()
        return Box(x0, flavour.diff_y, x0 + self.l, flavour.diff_y + self.w)

    def strip(self, index: int) -> Box:
        x1 = self.flavour.gate_x + index * self.pitch() - STRIP_INSET
        return Box(x1 - STRIP_WIDTH, self.flavour.diff_y, x1, self.flavour.diff_y + self.w)

    def gate_strip(self, index: int) -> Box:
        gate = self.gate(index)
        bottom = gate.y1 + self.flavour.gate_strip_gap
        return Box(gate.x0 + GATE_STRIP_START, bottom, gate.x1 - GATE_STRIP_START, bottom + GATE_STRIP_HEIGHT)

    def outline(self) -> Box:
        """The generator's cell as Magic places it."""
        flavour = self.flavour
        width = 2 * flavour.edge_x + self.gates * self.pitch() + FINGER_GAP
        return Box(0.0, 0.0, snap(width), snap(self.w + flavour.extra_y))


def via(layout: Layout, x: float, y: float) -> None:
    """A via1 at (x, y), with both metals run on past it north and south."""
    half = VIA / 2
    for layer in ("m1", "m2"):
        layout.paint(layer, Box(x - half, y - half - VIA_EXTENSION, x + half, y + half + VIA_EXTENSION))
    layout.paint("via1", Box(x - half, y - half, x + half, y + half))


def draw(layout: Layout, spec: Mos) -> dict:
    spec.check()
    nets = spec.strip_nets()

    # Device through the kit's generator, every finger in one diffusion
    layout.comment(f"{spec.model}, {spec.gates} fingers")
    params = {"w": f"{spec.w:g}", "l": f"{spec.l:g}", "nf": spec.gates, "guard": 0}
    layout.device(spec.model, "M_0", 0.0, 0.0, params=params, flatten=True)

    # Gate strips on one metal1 bar, raised clear of the diffusion strips for the gate via
    layout.comment("gate bar")
    first, last = spec.gate_strip(0), spec.gate_strip(spec.gates - 1)
    bar = Box(first.x0, first.y0, last.x1, first.y1 + GATE_BAR_RISE)
    layout.paint("m1", bar)

    # Ring on the bulk
    inner = spec.outline().grown(RING_GAP)
    ring = spec.flavour.ring(layout, inner, "B", port=PORTS.index("B") + 1)
    outer = Box(*ring["outer_um"])

    # Drain and source strips down to a bus each below the ring
    layout.comment("drain and source buses")
    middle = spec.flavour.diff_y + spec.w / 2
    buses = {}
    for depth, net in enumerate(("D", "S")):
        y = outer.y0 - BUS_GAP - depth * BUS_PITCH
        xs = [spec.strip(index).centre[0] for index, name in enumerate(nets) if name == net]
        reach = VIA / 2 + VIA_EXTENSION
        buses[net] = Box(min(xs) - reach, y - VIA / 2, max(xs) + reach, y + VIA / 2)
        layout.paint("m1", buses[net])
        for x in xs:
            layout.paint("m2", Box(x - VIA / 2, y, x + VIA / 2, middle))
            for level in (middle, y):
                via(layout, x, level)

    # Name the stack's inner nodes where they are drawn
    for index, net in enumerate(nets):
        if net in spec.internal:
            x, y = spec.strip(index).centre
            layout.label(net, "m1", Box(x - 0.08, y - 0.1, x + 0.08, y + 0.1))

    # Gate out north across the ring on metal2
    layout.comment("gate track")
    x = bar.centre[0]
    level = bar.y1 - VIA / 2 - VIA_EXTENSION
    track = Box(x - VIA / 2, level, x + VIA / 2, outer.y1 + PORT_REACH)
    layout.paint("m2", track)
    via(layout, x, level)

    # Ports
    layout.label("G", "m2", Box(track.x0 + 0.03, track.y1 - 0.35, track.x1 - 0.03, track.y1 - 0.05),
                 port=PORTS.index("G") + 1)
    for net, bus in buses.items():
        layout.label(net, "m1", Box(bus.x0 + 0.03, bus.y0 + 0.03, bus.x0 + 0.23, bus.y1 - 0.03),
                     port=PORTS.index(net) + 1)

    return {
        "primitive": "mos",
        "device": {"model": spec.model, "w_um": spec.w, "l_um": spec.l, "fingers": spec.fingers},
        "stack": {"devices": spec.stack, "internal": spec.internal},
        "terminals": {"drain": "D", "gate": "G", "source": "S", "bulk": "B"},
        "rings": [ring],
    }


def ports() -> list[tuple[str, str, str]]:
    return [("D", "inout", "met1"), ("G", "input", "met2"), ("S", "inout", "met1"), ("B", "inout", "met1")]


def netlist(spec: Mos) -> str:
    nets = spec.strip_nets()
    size = f"w={spec.w:g} l={spec.l:g}"
    lines = []
    for index in range(spec.gates):
        west, east = nets[index], nets[index + 1]
        if spec.stack == 1 and west == "S":
            west, east = east, west
        lines.append(f"XM{index} {west} G {east} B {spec.model} {size}")
    if spec.stack > 1:
        title = f"{spec.stack} {spec.model} of W {spec.w:g} um, L {spec.l:g} um in series, one gate"
    else:
        title = f"{spec.model} of {spec.fingers} fingers of W {spec.w:g} um, L {spec.l:g} um"
    return cellfiles.subcircuit(spec.cell, PORTS, lines, f"{title}, in a tap ring on B")


def build(out: Path, spec: Mos) -> str:
    layout = Layout(spec.cell)
    record = draw(layout, spec)
    cellfiles.write(out, layout, netlist(spec), ports(), record)
    return spec.cell


# Trim switch sized by the on-resistance study, start-up pull-down of four long devices, start-up injector
TRIM_SWITCH = Mos("mos_n_trim_switch", NFET, w=8.0, l=0.5, fingers=12)
PULLDOWN = Mos("mos_n_pulldown_L8x4", NFET, w=1.0, l=8.0, stack=4)
INJECTOR = Mos("mos_p_injector", PFET, w=1.0, l=1.0)

# Devices of the start-up circuit and the VREF filter switch, named by their size. Stacks of long
# devices set the small currents (threshold pull-down, injectors, hold charge), and the hold capacitor
# is an nfet in inversion to VSS, so that the node starts from VSS with the supply ramp.
STARTUP = [
    Mos("mos_n_W1L0p5", NFET, w=1.0, l=0.5),
    Mos("mos_p_W1L0p5", PFET, w=1.0, l=0.5),
    Mos("mos_n_W1L4", NFET, w=1.0, l=4.0),
    Mos("mos_p_W1L4", PFET, w=1.0, l=4.0),
    Mos("mos_n_W2p5L8x5", NFET, w=2.5, l=8.0, stack=5),
    Mos("mos_p_W1L8x15", PFET, w=1.0, l=8.0, stack=15),
    Mos("mos_p_W6L4f2", PFET, w=6.0, l=4.0, fingers=2),
    Mos("mos_n_W8L8f16", NFET, w=8.0, l=8.0, fingers=16),
]

CELLS = {spec.cell: (lambda out, spec=spec: build(out, spec)) for spec in (TRIM_SWITCH, PULLDOWN, INJECTOR, *STARTUP)}
