"""Reading a layout: Magic's flat extraction and KLayout's view of the flat GDS."""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import klayout.db as db

from cliprim import magic
from cliprim.matching.record import MatchError

# GDS layers as Magic writes sky130
SHAPES = {"tap": (65, 44), "diff": (65, 20), "poly": (66, 20), "polyres": (66, 13), "li1": (67, 20),
          "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "nwell": (64, 20), "dnwell": (64, 18),
          "licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "capm": (89, 44), "met2res": (69, 13)}
TEXTS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Terminal order after the substrate, as the kit's extraction rules list them
TERMINALS = {
    "pnp": ("base", "emitter", "collector"),
    "mos": ("gate", "source", "drain"),
    "resistor": ("body", "end1", "end2"),
    "capacitor": ("top", "bottom"),
    "metal2 resistor": ("end1", "end2"),
}


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    x: float
    y: float
    nets: dict[str, str]
    size: dict[str, float] = dataclasses.field(default_factory=dict)

    @property
    def ends(self) -> frozenset[str]:
        """The two diffusion or body ends, whose order Magic chooses freely."""
        keys = ("source", "drain") if "source" in self.nets else ("end1", "end2")
        return frozenset(self.nets.get(key, "") for key in keys)


@dataclasses.dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x: float
    y: float


@dataclasses.dataclass
class Drawn:
    """What the check reads from one layout."""

    devices: list[Device]
    regions: dict[str, db.Region]
    labels: list[Label]


def kind(model: str) -> str | None:
    if "pnp" in model:
        return "pnp"
    if "fet" in model:
        return "mos"
    if model.endswith("__res_generic_m2"):
        return "metal2 resistor"
    if "__res_" in model:
        return "resistor"
    if "__cap_mim" in model:
        return "capacitor"
    return None


DEVICE_LINE = re.compile(r'^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(.*)$')


def parse_ext(text: str, unit_um: float) -> list[Device]:
    """Devices of a flat .ext file; every device line must be read."""
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("device"):
            continue
        found = DEVICE_LINE.match(line)
        if not found:
            raise MatchError(f"extraction line {number} is not a device line Magic writes: {line[:80]}")
        model, rest = found[1], found[6]
        x, y = int(found[2]) * unit_um, int(found[3]) * unit_um
        terminals = TERMINALS.get(kind(model))
        if terminals is None:
            devices.append(Device(model, x, y, {}))
            continue
        names = re.findall(r'"([^"]*)"', rest)
        if len(names) != 1 + len(terminals):
            label = "a PNP" if kind(model) == "pnp" else f"a {kind(model)}"
            raise MatchError(f"extraction line {number} has {len(names) - 1} terminals, {label} has {len(terminals)}")
        size = {key: int(value) * unit_um for key, value in re.findall(r'\b([lw])=(\d+)\b', rest.split('"', 1)[0])}
        nets = dict(zip(terminals, names[1:]))
        nets["bulk"] = names[0]
        devices.append(Device(model, x, y, nets, size))
    return devices


def read_gds(path: Path, cell: str) -> tuple[dict[str, db.Region], list[Label]]:
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failed:
        raise MatchError(f"KLayout could not read {path}: {failed}") from failed
    if not layout.has_cell(cell):
        raise MatchError(f"{path} has no cell {cell}")
    top = layout.cell(cell)
    scale = db.CplxTrans(layout.dbu)
    regions = {}
    for name, (number, datatype) in SHAPES.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    labels = []
    for name, (number, datatype) in TEXTS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                where = scale * shape.text.trans.disp
                labels.append(Label(shape.text.string, name, where.x, where.y))
    return regions, labels


def body_region(model: str, regions: dict[str, db.Region]) -> db.Region | None:
    """The shape whose centre is a device's centre: the n-well of a PNP, the gate of a MOS, the body of a resistor."""
    what = kind(model)
    if what == "pnp":
        return regions["nwell"]
    if what == "mos":
        return regions["poly"] & regions["diff"]
    if what == "resistor":
        return regions["polyres"]
    if what == "metal2 resistor":
        return regions["met2res"]
    if what == "capacitor":
        return regions["capm"]
    return None


def unit_centres(devices: list[Device], regions: dict[str, db.Region], dbu: float = 0.001) -> list[Device]:
    """Moves each device to the centre of the body shape that holds its reported corner."""
    placed = []
    for device in devices:
        body = body_region(device.model, regions)
        if body is None:
            placed.append(device)
            continue
        probe = db.Box(round(device.x / dbu), round(device.y / dbu), round(device.x / dbu) + 2, round(device.y / dbu) + 2)
        shapes = body.interacting(db.Region(probe))
        if shapes.count() != 1:
            raise MatchError(f"no single {kind(device.model)} body holds the {device.model} at ({device.x:.3f}, {device.y:.3f})")
        middle = shapes.bbox().center()
        placed.append(dataclasses.replace(device, x=round(middle.x * dbu, 4), y=round(middle.y * dbu, 4)))
    return placed


def read_layout(mag: Path, work: Path) -> Drawn:
    """Flattens and extracts the cell in Magic, then reads the flat GDS with KLayout."""
    if not mag.is_file():
        raise MatchError(f"no layout {mag}")
    cell = mag.stem
    flat = f"{cell}_flat"
    work.mkdir(parents=True, exist_ok=True)
    script = work / "extract.tcl"
    script.write_text(magic.batch("Extraction for the matching check", [
        f"addpath {mag.resolve().parent}", f"load {cell}", "select top cell", f"flatten {flat}", f"load {flat}",
        "select top cell", "extract do local", "extract all", f"gds write {flat}.gds",
        'puts "CLIPRIM-UNIT [cif scale out]"']))
    try:
        output = magic.run(script, work, [f"{flat}.ext", f"{flat}.gds"])
    except magic.MagicError as failed:
        raise MatchError(str(failed)) from failed
    unit = re.search(r"^CLIPRIM-UNIT (\S+)", output, re.M)
    if not unit:
        raise MatchError("Magic did not give its unit")
    devices = parse_ext((work / f"{flat}.ext").read_text(errors="replace"), float(unit[1]))
    regions, labels = read_gds(work / f"{flat}.gds", flat)
    return Drawn(unit_centres(devices, regions), regions, labels)


def touches(region: db.Region, label: Label, dbu: float = 0.001) -> bool:
    x, y = round(label.x / dbu), round(label.y / dbu)
    return not region.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()
