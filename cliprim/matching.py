"""Layout matching check."""

from __future__ import annotations

import argparse
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import klayout.db as db

from cliprim import magic

# GDS layers as Magic writes sky130
SHAPES = {"tap": (65, 44), "li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "nwell": (64, 20),
          "licon": (66, 44), "mcon": (67, 44)}

# Contacts that tie neighbouring ring layers together
RING_CONTACTS = {("tap", "li1"): "licon", ("li1", "met1"): "mcon"}
TEXTS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# Terminal order of a PNP device line, as the kit's extraction rules list them
PNP_TERMINALS = ("base", "emitter", "collector")

DUMMY = "D"


class MatchError(RuntimeError):
    """The check could not run: a record or layout is missing or unreadable, or Magic failed."""


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    x: float
    y: float
    nets: dict[str, str]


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


@dataclasses.dataclass(frozen=True)
class Finding:
    property: str
    message: str

    def __str__(self) -> str:
        return f"{self.property}: {self.message}"


# Record

def _need(record: dict, key: str, kind, where: str = "record"):
    if not isinstance(record, dict) or key not in record:
        raise MatchError(f"{where} has no '{key}'")
    value = record[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MatchError(f"{where}: '{key}' is not a number")
        return float(value)
    if not isinstance(value, kind):
        raise MatchError(f"{where}: '{key}' is not a {kind.__name__}")
    return value


def _point(value, where: str) -> tuple[float, float]:
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise MatchError(f"{where} is not a point [x, y]")
    return float(value[0]), float(value[1])


def _box(value, where: str) -> db.DBox:
    if (not isinstance(value, list) or len(value) != 4
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise MatchError(f"{where} is not a box [x0, y0, x1, y1]")
    if value[2] <= value[0] or value[3] <= value[1]:
        raise MatchError(f"{where} has no area")
    return db.DBox(*value)


def check_record(record) -> None:
    """Raises MatchError where the record lacks what its primitive needs."""
    primitive = _need(record, "primitive", str)
    rings = _need(record, "rings", list)
    for index, ring in enumerate(rings):
        where = f"record ring {index}"
        layers = _need(ring, "layers", list, where)
        unknown = [layer for layer in layers if layer not in SHAPES]
        if not layers or unknown:
            raise MatchError(f"{where}: unknown ring layers {unknown or layers}")
        _need(ring, "net", str, where)
        inner = _box(_need(ring, "inner_um", list, where), f"{where} inner_um")
        outer = _box(_need(ring, "outer_um", list, where), f"{where} outer_um")
        if not (outer.contains(inner.p1) and outer.contains(inner.p2)) or outer == inner:
            raise MatchError(f"{where}: outer_um does not enclose inner_um")
    if primitive == "guard_ring":
        if not rings:
            raise MatchError("record of a guard ring lists no ring")
        return
    if primitive != "pnp_array":
        raise MatchError(f"record is of an unknown primitive '{primitive}'")

    _need(record, "model", str)
    tolerance = _need(record, "centroid_tolerance_um", float)
    if tolerance <= 0:
        raise MatchError("record: centroid_tolerance_um must be positive")
    grid = _need(record, "grid", dict)
    for key in ("rows", "cols"):
        if _need(grid, key, int, "record grid") < 1:
            raise MatchError(f"record grid: '{key}' must be at least 1")
    _need(grid, "pitch_um", float, "record grid")
    devices = _need(record, "devices", dict)
    if not devices:
        raise MatchError("record lists no device")
    for role, device in devices.items():
        _need(device, "net", str, f"record device {role}")
        _need(device, "units", int, f"record device {role}")
        _point(_need(device, "centroid_um", list, f"record device {role}"), f"record device {role} centroid_um")
    units = _need(record, "units", list)
    if not units:
        raise MatchError("record lists no unit")
    for index, unit in enumerate(units):
        role = _need(unit, "device", str, f"record unit {index}")
        if role != DUMMY and role not in devices:
            raise MatchError(f"record unit {index} is of an unknown device '{role}'")
        _need(unit, "row", int, f"record unit {index}")
        _need(unit, "col", int, f"record unit {index}")
        _point(_need(unit, "centre_um", list, f"record unit {index}"), f"record unit {index} centre_um")
    origin = _point(_need(grid, "origin_um", list, "record grid"), "record grid origin_um")
    pitch = float(grid["pitch_um"])
    if len(units) != grid["rows"] * grid["cols"]:
        raise MatchError(f"record lists {len(units)} units for a {grid['rows']} by {grid['cols']} grid")
    for unit in units:
        place = (origin[0] + unit["col"] * pitch, origin[1] + unit["row"] * pitch)
        if _distance(place, _point(unit["centre_um"], "record unit centre_um")) > 1e-6:
            raise MatchError(f"record unit at row {unit['row']} col {unit['col']} is not on the record's grid")
    for role, device in devices.items():
        if device["units"] != sum(unit["device"] == role for unit in units):
            raise MatchError(f"record device {role} claims {device['units']} units, its unit list has another count")
    ratio = _need(record, "ratio", dict)
    for key in ("device", "to"):
        if _need(ratio, key, str, "record ratio") not in devices:
            raise MatchError(f"record ratio names an unknown device '{ratio[key]}'")
    if _need(ratio, "value", float, "record ratio") <= 0:
        raise MatchError("record ratio must be positive")
    for role in _need(record, "common_centroid", list):
        if role not in devices:
            raise MatchError(f"record common_centroid names an unknown device '{role}'")
    dummies = _need(record, "dummies", dict)
    if _need(dummies, "count", int, "record dummies") != sum(unit["device"] == DUMMY for unit in units):
        raise MatchError("record dummies: count differs from the dummies of its unit list")
    _need(dummies, "net", str, "record dummies")
    terminals = _need(record, "terminals", dict)
    for key in ("base", "collector"):
        _need(terminals, key, str, "record terminals")


def load_record(path: Path) -> dict:
    if not path.is_file():
        raise MatchError(f"no matching record {path}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as failed:
        raise MatchError(f"matching record {path} is not JSON: {failed}") from failed
    check_record(record)
    return record


# Layout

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
        model = found[1]
        if "pnp" not in model:
            devices.append(Device(model, int(found[2]) * unit_um, int(found[3]) * unit_um, {}))
            continue
        names = re.findall(r'"([^"]*)"', found[6])
        if len(names) != 1 + len(PNP_TERMINALS):
            raise MatchError(f"extraction line {number} has {len(names) - 1} terminals, a PNP has 3")
        devices.append(Device(model, int(found[2]) * unit_um, int(found[3]) * unit_um,
                              dict(zip(PNP_TERMINALS, names[1:]))))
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
                point = scale * shape.text.trans.disp
                labels.append(Label(shape.text.string, name, point.x, point.y))
    return regions, labels


def unit_centres(devices: list[Device], nwell: db.Region, dbu: float = 0.001) -> list[Device]:
    """Moves each PNP to the centre of the n-well that holds its reported corner."""
    placed = []
    for device in devices:
        if "pnp" not in device.model:
            placed.append(device)
            continue
        probe = db.Box(round(device.x / dbu), round(device.y / dbu), round(device.x / dbu) + 2, round(device.y / dbu) + 2)
        wells = nwell.interacting(db.Region(probe))
        if wells.count() != 1:
            raise MatchError(f"no single n-well holds the PNP at ({device.x:.3f}, {device.y:.3f})")
        box = wells.bbox()
        placed.append(dataclasses.replace(device, x=round(box.center().x * dbu, 4), y=round(box.center().y * dbu, 4)))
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
    return Drawn(unit_centres(devices, regions["nwell"]), regions, labels)


# Judgement

def _distance(a: tuple[float, float], b: tuple[float, float]) -> float:
    return math.hypot(a[0] - b[0], a[1] - b[1])


def _centroid(points: list[tuple[float, float]]) -> tuple[float, float]:
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def judge_pnp_array(record: dict, drawn: Drawn) -> list[Finding]:
    findings = []
    tolerance = float(record["centroid_tolerance_um"])
    roles = {device["net"]: role for role, device in record["devices"].items()}
    dummy_net = record["dummies"]["net"]
    terminals = record["terminals"]
    units = [device for device in drawn.devices if device.model == record["model"]]
    for other in drawn.devices:
        if other.model != record["model"]:
            findings.append(Finding("grid", f"a {other.model} at ({other.x:.3f}, {other.y:.3f}) is not of the record's model"))

    def role_of(device: Device) -> str:
        emitter = device.nets.get("emitter", "")
        if emitter in roles:
            return roles[emitter]
        return DUMMY if emitter == dummy_net else f"unconnected ({emitter})"

    # Grid, unit by unit
    taken = set()
    for unit in record["units"]:
        want = _point(unit["centre_um"], "record unit")
        near = [index for index, device in enumerate(units) if _distance((device.x, device.y), want) <= tolerance]
        place = f"row {unit['row']} col {unit['col']}"
        if not near:
            findings.append(Finding("grid", f"no unit at {place} ({want[0]:.3f}, {want[1]:.3f})"))
            continue
        if len(near) > 1:
            findings.append(Finding("grid", f"{len(near)} units share {place}"))
        taken.update(near)
        got = role_of(units[near[0]])
        if got != unit["device"]:
            findings.append(Finding("grid", f"the unit at {place} is {unit['device']} in the record but is wired as {got}"))
    for index, device in enumerate(units):
        if index not in taken:
            findings.append(Finding("grid", f"a unit at ({device.x:.3f}, {device.y:.3f}) is not on the record's grid"))

    # Ratio
    count = {role: sum(role_of(device) == role for device in units) for role in record["devices"]}
    for role, device in record["devices"].items():
        if count[role] != device["units"]:
            findings.append(Finding("grid", f"{role} has {count[role]} units, the record says {device['units']}"))
    ratio = record["ratio"]
    numerator, denominator = count[ratio["device"]], count[ratio["to"]]
    if denominator == 0 or not math.isclose(numerator / denominator, float(ratio["value"])):
        findings.append(Finding("ratio", f"{ratio['device']}:{ratio['to']} is drawn as {numerator}:{denominator}, "
                                         f"the record says {ratio['value']:g}:1"))

    # Centroids, against the record and against each other
    drawn_centroids = {}
    for role, device in record["devices"].items():
        points = [(unit.x, unit.y) for unit in units if role_of(unit) == role]
        if not points:
            findings.append(Finding("centroid", f"{role} has no unit, so it has no centroid"))
            continue
        drawn_centroids[role] = _centroid(points)
        want = _point(device["centroid_um"], "record centroid")
        off = _distance(drawn_centroids[role], want)
        if off > tolerance:
            findings.append(Finding("centroid", f"{role} lies at ({drawn_centroids[role][0]:.3f}, {drawn_centroids[role][1]:.3f}), "
                                                f"{off:.3f} um from the record's ({want[0]:.3f}, {want[1]:.3f}); tolerance {tolerance:g} um"))
    shared = [role for role in record["common_centroid"] if role in drawn_centroids]
    for first_index, first in enumerate(shared):
        for second in shared[first_index + 1:]:
            apart = _distance(drawn_centroids[first], drawn_centroids[second])
            if apart > tolerance:
                findings.append(Finding("centroid", f"{first} and {second} centroids are {apart:.3f} um apart; tolerance {tolerance:g} um"))

    # Dummies and the terminals that the core ties down
    dummies = sum(all(net == dummy_net for net in (unit.nets.get(key) for key in PNP_TERMINALS)) for unit in units)
    if dummies != record["dummies"]["count"]:
        findings.append(Finding("dummy count", f"{dummies} dummies with every terminal on {dummy_net}, "
                                               f"the record says {record['dummies']['count']}"))
    for unit in units:
        for key in ("base", "collector"):
            if unit.nets.get(key) != terminals[key]:
                findings.append(Finding("terminals", f"the unit at ({unit.x:.3f}, {unit.y:.3f}) has its {key} on "
                                                     f"{unit.nets.get(key)}, not {terminals[key]}"))
    return findings


def _touches(region: db.Region, label: Label, dbu: float) -> bool:
    x, y = round(label.x / dbu), round(label.y / dbu)
    return not region.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()


def judge_rings(record: dict, drawn: Drawn, dbu: float = 0.001) -> list[Finding]:
    findings = []
    to_dbu = db.CplxTrans(dbu).inverted()
    for ring in record["rings"]:
        inner = to_dbu * _box(ring["inner_um"], "record ring inner_um")
        outer = to_dbu * _box(ring["outer_um"], "record ring outer_um")
        band = db.Region(outer) - db.Region(inner)
        for (lower, upper), contact in RING_CONTACTS.items():
            if lower in ring["layers"] and upper in ring["layers"] and (drawn.regions.get(contact, db.Region()) & band).is_empty():
                findings.append(Finding("ring", f"no {contact} joins {lower} and {upper} in the {ring['net']} ring"))
        for layer in ring["layers"]:
            part = (drawn.regions.get(layer, db.Region()) & band).merged()
            if part.is_empty():
                findings.append(Finding("ring", f"no {layer} in the {ring['net']} ring's band; the ring is missing"))
                continue
            closed = [polygon for polygon in part.each()
                      if polygon.holes() > 0 and (db.Region(inner) - db.Region(polygon.bbox())).is_empty()]
            if not closed:
                findings.append(Finding("ring", f"the {layer} ring around {ring['inner_um']} is open"))
                continue
            if layer == "met1":
                ring_metal = db.Region(closed[0])
                tied = any(label.text == ring["net"] and label.layer == "met1" and _touches(ring_metal, label, dbu)
                           for label in drawn.labels)
                if not tied:
                    findings.append(Finding("ring", f"the met1 ring carries no {ring['net']} label"))
    return findings


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    check_record(record)
    findings = judge_pnp_array(record, drawn) if record["primitive"] == "pnp_array" else []
    return findings + judge_rings(record, drawn)


def check(base: Path) -> list[Finding]:
    """Checks build/CELL: the record CELL.match.json against the layout CELL.mag."""
    record = load_record(base.with_name(base.name + ".match.json"))
    drawn = read_layout(base.with_name(base.name + ".mag"), base.parent / "run" / "match" / base.name)
    return judge(record, drawn)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cliprim.matching", description="Holds a primitive's layout to its matching record.")
    parser.add_argument("cells", nargs="+", type=Path, help="build/CELL, without a suffix")
    options = parser.parse_args(argv)
    failed = 0
    for base in options.cells:
        print(f"matching {base.name}", flush=True)
        try:
            findings = check(base)
        except MatchError as error:
            print(f"MATCH ERROR {base.name}: {error}")
            failed = max(failed, 2)
            continue
        for finding in findings:
            print(f"  fail {finding}")
        if findings:
            print(f"MATCH FAIL {base.name}: {', '.join(dict.fromkeys(finding.property for finding in findings))}")
            failed = max(failed, 1)
        else:
            print(f"MATCH PASS {base.name}")
    return failed


if __name__ == "__main__":
    sys.exit(main())
