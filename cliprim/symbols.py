"""xschem symbols of library cells."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from cliprim.primitives import core_cells as strings
from cliprim.primitives import res_string

GENERATOR = "python3 -m cliprim.symbols"
VERSION = "v {xschem version=3.4.7 file_version=1.2"
DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
PORT_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
HEADER = "# port direction layer"

# The cells that the reference core instantiates
CORE_CELLS = ["pnp_array_W3p40L3p40", "mirror_p_core", "mos_n_trim_switch"]

# Drawing grid in xschem units
PIN_PITCH = 20
PIN_LENGTH = 20
BODY_HALF_WIDTH = 60


class SymbolError(RuntimeError):
    """A port list is missing or garbled, so no symbol can be written."""


def read_ports(path: Path) -> list[tuple[str, str, str]]:
    """Ports of a cell in the order of its port list, as (name, direction, layer)."""
    if not path.is_file():
        raise SymbolError(f"port list {path} does not exist")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise SymbolError(f"port list {path} does not start with '{HEADER}'")
    ports = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise SymbolError(f"{path} line {number} has {len(fields)} fields, expected name, direction and layer")
        name, direction, layer = fields
        if not PORT_NAME.match(name):
            raise SymbolError(f"{path} line {number}: port name {name!r} is not a net name")
        if direction not in DIRECTIONS:
            raise SymbolError(f"{path} line {number}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        if layer not in LAYERS:
            raise SymbolError(f"{path} line {number}: layer {layer!r} is not one of {', '.join(LAYERS)}")
        if name in (port[0] for port in ports):
            raise SymbolError(f"{path} line {number}: port {name} is listed twice")
        ports.append((name, direction, layer))
    if not ports:
        raise SymbolError(f"port list {path} holds no ports")
    return ports


def pin_places(count: int) -> list[tuple[int, int]]:
    """Pin end points: the first half down the left side, the rest down the right side."""
    left = (count + 1) // 2
    places = []
    for index in range(count):
        side, row = (-1, index) if index < left else (1, index - left)
        places.append((side * (BODY_HALF_WIDTH + PIN_LENGTH), (row + 1) * PIN_PITCH))
    return places


def symbol(cell: str, ports: list[tuple[str, str, str]]) -> str:
    places = pin_places(len(ports))
    rows = (len(ports) + 1) // 2
    height = (rows + 1) * PIN_PITCH
    lines = [VERSION, f"* Written by {GENERATOR} from the port list of {cell}, do not edit", "}", "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             "spice_primitive=true",
             'template="name=x1"',
             "}",
             "V {}", "S {}", "E {}"]

    # Body outline
    lines += [f"L 4 {-BODY_HALF_WIDTH} 0 {BODY_HALF_WIDTH} 0 {{}}",
              f"L 4 {-BODY_HALF_WIDTH} {height} {BODY_HALF_WIDTH} {height} {{}}",
              f"L 4 {-BODY_HALF_WIDTH} 0 {-BODY_HALF_WIDTH} {height} {{}}",
              f"L 4 {BODY_HALF_WIDTH} 0 {BODY_HALF_WIDTH} {height} {{}}"]

    # Pins in port-list order, which sets the order of @pinlist
    for number, ((name, direction, layer), (x, y)) in enumerate(zip(ports, places)):
        inner = -BODY_HALF_WIDTH if x < 0 else BODY_HALF_WIDTH
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                     f"{{name={name} dir={DIRECTIONS[direction]} sim_pinnumber={number + 1} layer_name={layer}}}")
        anchor, flip = (inner + 4, 0) if x < 0 else (inner - 4, 1)
        lines.append(f"T {{{name}}} {anchor} {y - 6} 0 {flip} 0.2 0.2 {{}}")

    # Names
    lines += [f"T {{@symname}} {-BODY_HALF_WIDTH} {-22} 0 0 0.25 0.25 {{}}",
              f"T {{@name}} {-BODY_HALF_WIDTH} {height + 4} 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


def pin_order(text: str) -> list[str]:
    """Pin names of a written symbol, in the order of their sim_pinnumber."""
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+)", line)
            number = re.search(r"\bsim_pinnumber=(\d+)", line)
            if not name or not number:
                raise SymbolError(f"symbol pin without a name or number: {line}")
            pins.append((int(number.group(1)), name.group(1)))
    return [name for _, name in sorted(pins)]


def write(cell: str, build: Path, out: Path) -> Path:
    ports = read_ports(build / f"{cell}.ports")
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.sym"
    path.write_text(symbol(cell, ports))
    return path


# Reference core: each instance with its connections by port name
FIRST_END = {"res_string_R2_L5p30": {"A": "VSS", "B": "VSS"},
             "res_string_R4_L5p30": {"A": "E3", "B": "E3"},
             "res_string_R1R3_L5p30": {"A": "E2", "B": "VSS"}}
LAST_END = {"res_string_R2_L5p30": {"A": "A", "B": "B"},
            "res_string_R4_L5p30": {"A": "A", "B": "B"},
            "res_string_R1R3_L5p30": {"A": "B", "B": "VREF"}}
STRING_INSTANCES = {"res_string_R2_L5p30": "XR2", "res_string_R4_L5p30": "XR4", "res_string_R1R3_L5p30": "XR13"}


def string_nets(plan) -> dict[str, str]:
    """Nets of a core string: its ends, the trim taps on their own nets, a spare unit's tap on its first end."""
    nets = {"VSS": "VSS"}
    for name in plan.units:
        first, last = res_string.end_ports(name)
        nets[first] = FIRST_END[plan.cell][name]
        nets[last] = LAST_END[plan.cell][name]
        if name in plan.spare:
            nets[res_string.tap_port(name, 1)] = nets[first]
        for tap in plan.segment_taps(name):
            nets[tap] = tap
    return nets


def trim_switches(plan, name: str) -> list[tuple[str, str, dict[str, str]]]:
    """One switch across each trim segment, gate on its TRIM bit, so a set bit shorts its segment."""
    taps = plan.segment_taps(name)
    switches = []
    for bit, upper in enumerate(taps):
        lower = "VSS" if bit == 0 else taps[bit - 1]
        switches.append((f"XS{name}{bit}", "mos_n_trim_switch", {"D": upper, "G": f"TRIM{bit}", "S": lower, "B": "VSS"}))
    return switches


def core_instances(units: dict[str, int] | None = None) -> list[tuple[str, str, dict[str, str]]]:
    plans = strings.plans(units)
    r2 = plans["res_string_R2_L5p30"]

    # Q3 is the centre unit of a second array with its eight Q2 units on VSS, because the
    # pnp_array primitive draws only the 1:8 grid
    return [
        ("XQ12", "pnp_array_W3p40L3p40", {"E1": "A", "E2": "E2", "VSS": "VSS"}),
        ("XQ3", "pnp_array_W3p40L3p40", {"E1": "E3", "E2": "VSS", "VSS": "VSS"}),
        ("XM", "mirror_p_core", {"G": "G", "D1": "A", "D2": "B", "D3": "VREF", "D4": "E3", "D5": "IOUT", "VDD": "VDD"}),
        *[(STRING_INSTANCES[cell], cell, string_nets(plan)) for cell, plan in plans.items()],
        *trim_switches(r2, "A"),
        *trim_switches(r2, "B"),
    ]


CORE_PORTS = [("A", "iopin"), ("B", "iopin"), ("G", "iopin"), ("VREF", "opin"), ("IOUT", "opin"),
              *[(f"TRIM{bit}", "ipin") for bit in range(5)], ("VDD", "iopin"), ("VSS", "iopin")]
INSTANCE_PITCH = 260

# The cells that the error amplifier instantiates
AMP_CELLS = ["input_pair_lvt_large", "mirror_p_tail", "mirror_n_amp", "mirror_p_amp", "mim_array_miller", "mos_p_W1L4"]
AMP_PORTS = [("INP", "ipin"), ("INN", "ipin"), ("OUT", "opin"), ("START_N", "ipin"), ("VDD", "iopin"), ("VSS", "iopin")]


def amp_instances() -> list[tuple[str, str, dict[str, str]]]:
    # The tail's gate is the output, which drives the core's mirror gate, so the amplifier is
    # biased from the core current. The well of the pair sits on its source, away from body effect.
    # The DA load feeds the pull-down and the DB load the pull-up through the pfet diode, whose VSG
    # at the core mirror's current density puts the quiescent output one core VSG below VDD.
    # While the start-up holds START_N low, XST lifts DA, so that the amplifier's own pull-down helps
    # to bring OUT down. Without it the Miller capacitor drives DA below VSS as the start-up pulls OUT
    # down from VDD, and the unbiased first stage takes tens of microseconds to recover.
    return [
        ("XT", "mirror_p_tail", {"G": "OUT", "D1": "S", "VDD": "VDD"}),
        ("XP", "input_pair_lvt_large", {"INP": "INP", "INN": "INN", "DA": "DA", "DB": "DB", "S": "S", "W": "S"}),
        ("XLA", "mirror_n_amp", {"G": "DA", "D1": "OUT", "VSS": "VSS"}),
        ("XLB", "mirror_n_amp", {"G": "DB", "D1": "X", "VSS": "VSS"}),
        ("XPU", "mirror_p_amp", {"G": "X", "D1": "OUT", "VDD": "VDD"}),
        ("XCM", "mim_array_miller", {"CT": "OUT", "CB": "DA", "VSS": "VSS"}),
        ("XST", "mos_p_W1L4", {"D": "DA", "G": "START_N", "S": "VDD", "B": "VDD"}),
    ]


# The start-up circuit and the VREF filter
STARTUP_CELLS = ["res_string_RS_L42p40", "mos_n_W1L0p5", "mos_p_W1L0p5", "mos_n_W1L4", "mos_p_W1L4",
                 "mos_n_W2p5L8x5", "mos_p_W1L8x15", "mos_p_W6L4f2", "mos_n_W8L8f16"]
STARTUP_PORTS = [("G", "iopin"), ("A", "iopin"), ("B", "iopin"), ("START_N", "opin"), ("EN", "opin"), ("VDD", "iopin"),
                 ("VSS", "iopin")]
FILTER_CELLS = ["res_string_RF_W0p35", "mim_array_filter", "mos_n_W1L0p5"]
FILTER_PORTS = [("IN", "ipin"), ("OUT", "opin"), ("EN", "ipin"), ("VSS", "iopin")]


def mos(drain: str, gate: str, source: str, body: str) -> dict[str, str]:
    return {"D": drain, "G": gate, "S": source, "B": body}


def startup_instances() -> list[tuple[str, str, dict[str, str]]]:
    # The threshold: an always-on current from the core's resistor into an nfet diode, mirrored into
    # the pull-down of START_N against a quarter-size copy of M1. START_N stays low while a quarter
    # of the branch current is below the pull-down's current.
    # While START_N is low the injectors feed A and B, the amplifier's XST lifts its first stage, and
    # SB pulls the mirror gate down through a copy of the always-on current.
    # The hold: SB empties H, and after release a small copy of the branch current charges it, so EN
    # keeps the filter switch closed for several hundred microseconds after the start-up lets go.
    return [
        ("XRS", "res_string_RS_L42p40", {"RA1": "VDD", "RA2": "N", "VSS": "VSS"}),
        ("XND", "mos_n_W1L4", mos("N", "N", "VSS", "VSS")),
        ("XPD", "mos_n_W2p5L8x5", mos("START_N", "N", "VSS", "VSS")),
        ("XSN", "mos_p_W6L4f2", mos("START_N", "G", "VDD", "VDD")),
        ("XIA", "mos_p_W1L8x15", mos("A", "START_N", "VDD", "VDD")),
        ("XIB", "mos_p_W1L8x15", mos("B", "START_N", "VDD", "VDD")),
        ("XI1P", "mos_p_W1L0p5", mos("SB", "START_N", "VDD", "VDD")),
        ("XI1N", "mos_n_W1L0p5", mos("SB", "START_N", "VSS", "VSS")),
        ("XGS", "mos_n_W1L0p5", mos("G", "SB", "GM", "VSS")),
        ("XGM", "mos_n_W1L4", mos("GM", "N", "VSS", "VSS")),
        ("XHR", "mos_n_W1L0p5", mos("H", "SB", "VSS", "VSS")),
        ("XHC", "mos_p_W1L8x15", mos("H", "G", "VDD", "VDD")),
        ("XCH", "mos_n_W8L8f16", mos("VSS", "H", "VSS", "VSS")),
        ("XI2P", "mos_p_W1L4", mos("EN", "H", "VDD", "VDD")),
        ("XI2N", "mos_n_W1L4", mos("EN", "H", "VSS", "VSS")),
    ]


def filter_instances() -> list[tuple[str, str, dict[str, str]]]:
    # R_F and C_F to VSS, both halves of the capacitor array in parallel; EN shorts R_F during start-up
    return [
        ("XRF", "res_string_RF_W0p35", {"RA1": "IN", "RA2": "OUT", "VSS": "VSS"}),
        ("XCF", "mim_array_filter", {"TA": "OUT", "TB": "OUT", "VSS": "VSS"}),
        ("XSW", "mos_n_W1L0p5", mos("IN", "EN", "OUT", "VSS")),
    ]


BGR_PORTS = [("VREF", "opin"), ("IOUT", "opin"), *[(f"TRIM{bit}", "ipin") for bit in range(5)],
             ("VDD", "iopin"), ("VSS", "iopin")]


def bgr_instances() -> list[tuple[str, str, dict[str, str]]]:
    # B on the non-inverting input: the mirror gate rises with B - A, which lowers the core current.
    # The core's own VREF is VC, and the port is taken after the filter.
    core = {name: name for name, _ in CORE_PORTS} | {"VREF": "VC"}
    return [("XCORE", "bgr_core", core),
            ("XAMP", "amp", {"INP": "B", "INN": "A", "OUT": "G", "START_N": "START_N", "VDD": "VDD", "VSS": "VSS"}),
            ("XSTART", "startup", {"G": "G", "A": "A", "B": "B", "START_N": "START_N", "EN": "EN", "VDD": "VDD",
                                   "VSS": "VSS"}),
            ("XFILT", "vref_filter", {"IN": "VC", "OUT": "VREF", "EN": "EN", "VSS": "VSS"})]


# Schematics with their ports and instances; a block that is itself a schematic gets a symbol
# that xschem descends into
SCHEMATICS = {"bgr_core": (CORE_PORTS, lambda units=None: core_instances(units)),
              "amp": (AMP_PORTS, lambda units=None: amp_instances()),
              "startup": (STARTUP_PORTS, lambda units=None: startup_instances()),
              "vref_filter": (FILTER_PORTS, lambda units=None: filter_instances()),
              "bgr": (BGR_PORTS, lambda units=None: bgr_instances())}
PIN_DIRECTIONS = {"ipin": "input", "opin": "output", "iopin": "inout"}


def block_ports(name: str) -> list[tuple[str, str, str]]:
    return [(port, PIN_DIRECTIONS[kind], "met1") for port, kind in SCHEMATICS[name][0]]


def block_symbol(name: str) -> str:
    """Symbol of a schematic block; without spice_primitive xschem netlists the schematic below it."""
    text = symbol(name, block_ports(name))
    text = text.replace(f"from the port list of {name}", f"from the port table of the {name} schematic")
    return text.replace("spice_primitive=true\n", "").replace(" layer_name=met1", "")


def instance_ports(build: Path, cell: str) -> list[tuple[str, str, str]]:
    if cell in SCHEMATICS:
        return block_ports(cell)
    return read_ports(build / f"{cell}.ports")


def schematic(build: Path, units: dict[str, int] | None = None, name: str = "bgr_core") -> str:
    if name not in SCHEMATICS:
        raise SymbolError(f"no schematic {name}; the generator writes {', '.join(SCHEMATICS)}")
    ports, instances = SCHEMATICS[name]
    lines = [VERSION, f"* Written by {GENERATOR} --schematic from the connection table of {name}, do not edit", "}",
             "G {}", "K {}", "V {}", "S {}", "E {}"]

    # Ports of the block, in subcircuit order
    for index, (port, kind) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -200 {index * PIN_PITCH} 0 0 {{name=p{index + 1} lab={port}}}")

    # Instances in a row, each pin tied to its net by a label
    label = 0
    for index, (instance, cell, nets) in enumerate(instances(units)):
        cell_ports = instance_ports(build, cell)
        names = [port for port, _, _ in cell_ports]
        if sorted(names) != sorted(nets):
            raise SymbolError(f"{instance}: {cell} has ports {' '.join(names)}, {name} connects {' '.join(nets)}")
        x0 = index * INSTANCE_PITCH
        lines.append(f"C {{{cell}.sym}} {x0} 0 0 0 {{name={instance}}}")
        for (port, _, _), (x, y) in zip(cell_ports, pin_places(len(cell_ports))):
            label += 1
            flip = 0 if x < 0 else 1
            lines.append(f"C {{lab_pin.sym}} {x0 + x} {y} 0 {flip} {{name=l{label} lab={nets[port]}}}")
    return "\n".join(lines) + "\n"


def core_cells() -> list[str]:
    return CORE_CELLS + list(strings.CELLS)


def library_cells() -> list[str]:
    return core_cells() + AMP_CELLS + STARTUP_CELLS + [cell for cell in FILTER_CELLS if cell not in STARTUP_CELLS]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Writes an xschem symbol for each cell from its port list.")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the reference, and the block symbols)")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=Path("xschem"))
    parser.add_argument("--schematic", type=Path, help="write the schematic named by this file's stem (bgr_core, amp, startup, vref_filter or bgr) instead of symbols")
    options = parser.parse_args(argv)
    try:
        if options.schematic:
            options.schematic.write_text(schematic(options.build, name=options.schematic.stem))
            print(f"schematic {options.schematic}", flush=True)
            return 0
        for cell in options.cells or library_cells():
            path = write(cell, options.build, options.out)
            print(f"symbol {path}", flush=True)
        if not options.cells:
            for name in ("bgr_core", "amp", "startup", "vref_filter"):
                path = options.out / f"{name}.sym"
                path.write_text(block_symbol(name))
                print(f"symbol {path}", flush=True)
    except (SymbolError, strings.SizingFileError) as error:
        print(f"SYMBOL ERROR {error}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
