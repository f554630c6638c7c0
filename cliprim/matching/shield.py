"""Judge of the shielded line."""

from __future__ import annotations

import math

import klayout.db as db

from cliprim.magic import GRID_UM
from cliprim.matching.layout import Drawn, kind, touches
from cliprim.matching.record import Finding, MatchError, box, need, point

DBU = 0.001
SIDES = {"left": 1, "right": -1}
STEP = round(GRID_UM / DBU)


def check_record(record: dict) -> None:
    path = need(record, "path_um", list)
    if len(path) < 2:
        raise MatchError("record path_um needs at least two points")
    points = [point(value, f"record path_um point {index}") for index, value in enumerate(path)]
    for index, (start, end) in enumerate(zip(points, points[1:])):
        if (start[0] == end[0]) == (start[1] == end[1]):
            raise MatchError(f"record path_um segment {index} is not axis-parallel or has no length")
        if index and direction(points[index - 1], start) in (direction(start, end), direction(end, start)):
            raise MatchError(f"record path_um does not bend at point {index}")
    length = need(record, "length_um", float)
    if not math.isclose(length, path_length(points), abs_tol=1e-6):
        raise MatchError(f"record length_um {length:g} differs from its path's length {path_length(points):g}")
    if need(record, "length_tolerance_um", float) <= 0:
        raise MatchError("record length_tolerance_um must be positive")
    signal = need(record, "signal", dict)
    nets = need(signal, "nets", list, "record signal")
    if len(nets) != 2 or not all(isinstance(net, str) and net for net in nets) or nets[0] == nets[1]:
        raise MatchError("record signal nets must be two different net names, one for each end")
    if need(signal, "layer", str, "record signal") != "met2":
        raise MatchError("record signal layer must be met2")
    width = need(signal, "width_um", float, "record signal")
    shield_nets = need(record, "shield_nets", dict)
    for part in (*SIDES, "plate"):
        if not need(shield_nets, part, str, "record shield_nets"):
            raise MatchError(f"record shield_nets '{part}' is empty")
        if shield_nets[part] in nets:
            raise MatchError(f"record shield_nets '{part}' is a signal net")
    shield = need(record, "shield", dict)
    if need(shield, "layer", str, "record shield") != "met2" or need(shield, "plate_layer", str, "record shield") != "met1":
        raise MatchError("record shield must be on met2 over a met1 plate")
    sizes = [width, need(shield, "gap_um", float, "record shield"), need(shield, "width_um", float, "record shield")]
    if min(sizes) <= 0:
        raise MatchError("record signal and shield widths and the gap must be positive")
    if need(shield, "plate_width_um", float, "record shield") < width:
        raise MatchError("record plate is narrower than the line")
    check_resistor(record, points, width)


def check_resistor(record: dict, points: list[tuple[float, float]], width: float) -> None:
    """The resistor marker must lie across one segment of the path, as wide as the line."""
    resistor = need(record, "resistor", dict)
    model = need(resistor, "model", str, "record resistor")
    if kind(model) != "metal2 resistor":
        raise MatchError(f"record resistor model '{model}' is not a metal2 resistor")
    across = need(resistor, "w_um", float, "record resistor")
    along = need(resistor, "l_um", float, "record resistor")
    if along <= 0:
        raise MatchError("record resistor l_um must be positive")

    # A marker narrower than the line leaves metal2 around it, which shorts the resistor
    if not math.isclose(across, width, abs_tol=1e-6):
        raise MatchError(f"record resistor w_um {across:g} differs from the line's width {width:g}")
    marker = box(need(resistor, "box_um", list, "record resistor"), "record resistor box_um")
    if not any(lies_across(marker, start, end, across, along) for start, end in zip(points, points[1:])):
        raise MatchError(f"record resistor box_um {resistor['box_um']} is not {along:g} um of the path by its width")


def lies_across(marker: db.DBox, start: tuple[float, float], end: tuple[float, float], across: float, along: float) -> bool:
    """Whether marker is centred on the segment, across um wide and along um long, and within its length."""
    if start[1] == end[1]:
        length, width, centre, low, high = marker.width(), marker.height(), marker.center().y, marker.left, marker.right
        first, second = sorted((start[0], end[0]))
        middle = start[1]
    else:
        length, width, centre, low, high = marker.height(), marker.width(), marker.center().x, marker.bottom, marker.top
        first, second = sorted((start[1], end[1]))
        middle = start[0]
    return (math.isclose(length, along, abs_tol=1e-6) and math.isclose(width, across, abs_tol=1e-6)
            and math.isclose(centre, middle, abs_tol=1e-6) and first - 1e-6 <= low and high <= second + 1e-6)


def direction(start: tuple[float, float], end: tuple[float, float]) -> tuple[int, int]:
    return ((end[0] > start[0]) - (end[0] < start[0]), (end[1] > start[1]) - (end[1] < start[1]))


def path_length(points: list[tuple[float, float]]) -> float:
    return sum(abs(end[0] - start[0]) + abs(end[1] - start[1]) for start, end in zip(points, points[1:]))


def offset(points: list[tuple[float, float]], distance: float) -> list[tuple[float, float]]:
    """The path moved sideways, to the left of its direction for a positive distance."""
    normals = [(-direction(start, end)[1], direction(start, end)[0]) for start, end in zip(points, points[1:])]
    moved = []
    for index, (x, y) in enumerate(points):
        near = [normals[i] for i in (index - 1, index) if 0 <= i < len(normals)]
        moved.append((x + distance * sum(n[0] for n in near), y + distance * sum(n[1] for n in near)))
    return moved


def to_dbu(where: tuple[float, float]) -> db.Point:
    return db.Point(round(where[0] / DBU), round(where[1] / DBU))


def polyline(points: list[tuple[float, float]]) -> db.Edges:
    edges = db.Edges()
    for start, end in zip(points, points[1:]):
        edges.insert(db.Edge(to_dbu(start), to_dbu(end)))
    return edges


def centre_length(shape: db.Polygon) -> tuple[float, float] | None:
    """Centre-line length and width of a path of one width with square bends, from its area and perimeter.

    Such a shape has area L w and perimeter 2 L + 2 w, so L and w are the roots of t^2 - (P/2) t + A."""
    area, perimeter = shape.area() * DBU * DBU, shape.perimeter() * DBU
    root = perimeter * perimeter / 16 - area
    if shape.holes() or root < 0:
        return None
    return perimeter / 4 + math.sqrt(root), perimeter / 4 - math.sqrt(root)


def net_shapes(drawn: Drawn, net: str) -> dict[str, db.Region]:
    """The met1 and met2 shapes joined to a label of net through via1."""
    metal = {layer: drawn.regions.get(layer, db.Region()) for layer in ("met1", "met2")}
    via = drawn.regions.get("via1", db.Region())
    found = {layer: db.Region() for layer in metal}
    for label in drawn.labels:
        if label.text == net and label.layer in metal:
            probe = db.Region(db.Box(to_dbu((label.x, label.y)), to_dbu((label.x, label.y))).enlarged(1))
            found[label.layer] += metal[label.layer].interacting(probe)

    # Grow through the vias until nothing more is reached
    count = -1
    while count != sum(region.count() for region in found.values()):
        count = sum(region.count() for region in found.values())
        vias = via.interacting(found["met1"]) + via.interacting(found["met2"])
        found = {layer: (found[layer] + region.interacting(vias)).merged() for layer, region in metal.items()}
    return found


def gaps(line: list[tuple[float, float]], metal: db.Region) -> list[tuple[db.Edge, bool]]:
    """Pieces of a reference line that no metal covers, each with whether it reaches an end of the line."""
    ends = {to_dbu(line[0]), to_dbu(line[-1])}
    pieces = (polyline(line) - metal).merged()
    return [(edge, edge.p1 in ends or edge.p2 in ends) for edge in pieces.each()]


def where(edge: db.Edge) -> str:
    return f"({edge.p1.x * DBU:.3f}, {edge.p1.y * DBU:.3f}) to ({edge.p2.x * DBU:.3f}, {edge.p2.y * DBU:.3f})"


def coverage(name: str, line: list[tuple[float, float]], metal: db.Region) -> list[Finding]:
    """A break anywhere fails; at an end of the line a shortfall up to one grid step is taken."""
    pieces = gaps(line, metal)
    if sum(edge.length() for edge, _ in pieces) >= polyline(line).length():
        return [Finding("shield", f"the {name} is missing along the whole line")]
    findings = []
    for edge, at_end in pieces:
        if at_end and edge.length() <= STEP:
            continue
        kind = "stops short" if at_end else "is broken"
        findings.append(Finding("shield", f"the {name} {kind} from {where(edge)}, {edge.length() * DBU:.3f} um"))
    return findings


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    path = [point(value, "record path") for value in record["path_um"]]
    signal, shield = record["signal"], record["shield"]
    first, last = signal["nets"]
    met1 = drawn.regions.get("met1", db.Region())
    met2 = drawn.regions.get("met2", db.Region())
    findings = []

    # Find the line under the label at its start
    starts = [label for label in drawn.labels if label.text == first and label.layer == "met2"]
    line = db.Region()
    for label in starts:
        line += met2.interacting(db.Region(db.Box(to_dbu((label.x, label.y)), to_dbu((label.x, label.y))).enlarged(1)))
    line.merge()
    if line.count() != 1:
        findings.append(Finding("length", f"{line.count()} met2 shapes carry the {first} label, not one"))
        return findings
    if not any(label.text == last and label.layer == "met2" and touches(line, label, DBU) for label in drawn.labels):
        findings.append(Finding("length", f"the met2 line from {first} does not reach a {last} label"))

    # Hold its length to the record
    measured = centre_length(next(line.each()))
    if measured is None:
        findings.append(Finding("length", f"the {first} line is not a path of one width, so it has no centre-line length"))
    elif abs(measured[0] - record["length_um"]) > record["length_tolerance_um"]:
        findings.append(Finding("length", f"the line is {measured[0]:.3f} um long, the record says "
                                          f"{record['length_um']:g} um; tolerance {record['length_tolerance_um']:g} um"))

    # Follow the side lines and the plate along the whole path
    others = met2 - line
    side = signal["width_um"] / 2 + shield["gap_um"] + shield["width_um"] / 2
    lines = {name: offset(path, sign * side) for name, sign in SIDES.items()}
    for name, reference in lines.items():
        findings += coverage(f"{name} side line", reference, others)
    for name, sign in (("centre", 0), *SIDES.items()):
        findings += coverage(f"plate under the line's {name}" if sign else "plate", offset(path, sign * signal["width_um"] / 2), met1)

    # Check the nets of the side lines and the plate
    nets = {part: net_shapes(drawn, net) for part, net in record["shield_nets"].items()}
    for name, reference in lines.items():
        net = record["shield_nets"][name]
        for shape in others.interacting(polyline(reference)).each():
            if db.Region(shape).not_interacting(nets[name]["met2"]).count():
                box = shape.bbox()
                findings.append(Finding("terminals", f"the {name} side line at ({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) "
                                                     f"is not on {net}"))
    for shape in met1.interacting(polyline(path)).each():
        if db.Region(shape).not_interacting(nets["plate"]["met1"]).count():
            box = shape.bbox()
            findings.append(Finding("terminals", f"the plate at ({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) "
                                                 f"is not on {record['shield_nets']['plate']}"))
    for part, shapes in nets.items():
        if not shapes["met2"].interacting(line).is_empty():
            findings.append(Finding("terminals", f"the line is joined to the {part} net {record['shield_nets'][part]}"))
            break
    return findings + resistor_marker(record, drawn, line)


def corners(shape: db.Box) -> str:
    return f"[{shape.left * DBU:.3f}, {shape.bottom * DBU:.3f}, {shape.right * DBU:.3f}, {shape.top * DBU:.3f}]"


def resistor_marker(record: dict, drawn: Drawn, line: db.Region) -> list[Finding]:
    """The marker must lie on the line where the record puts it and cut the line into its two nets."""
    first, last = record["signal"]["nets"]
    markers = drawn.regions.get("met2res", db.Region()).merged()
    wanted = db.CplxTrans(DBU).inverted() * box(record["resistor"]["box_um"], "record resistor box_um")
    limit = record["length_tolerance_um"]
    findings = []

    # Flag markers that leave the line, since each of them is a resistor of its own
    for shape in markers.each():
        if not (db.Region(shape) - line).is_empty():
            findings.append(Finding("resistor", f"a resistor marker at {corners(shape.bbox())} "
                                                f"lies off the {first} line's met2"))
    on_line = markers & line
    if on_line.is_empty():
        findings.append(Finding("resistor", f"no resistor marker lies on the line, so {first} and {last} are one net"))
        return findings

    # Hold the marker to the record's box
    if on_line.count() != 1:
        findings.append(Finding("resistor", f"{on_line.count()} resistor markers lie on the line, the record has one"))
    else:
        drawn_box = on_line.bbox()
        edges = zip((drawn_box.left, drawn_box.bottom, drawn_box.right, drawn_box.top),
                    (wanted.left, wanted.bottom, wanted.right, wanted.top))
        if any(abs(got - want) * DBU > limit + 1e-9 for got, want in edges):
            findings.append(Finding("resistor", f"the resistor marker covers {corners(drawn_box)}, the record says "
                                                f"{corners(wanted)}; tolerance {limit:g} um"))

    # Cut the line at the marker into a piece at each end
    pieces = [db.Region(shape) for shape in (line - markers).merged().each()]
    reached = [sorted({label.text for label in drawn.labels
                       if label.text in (first, last) and label.layer == "met2" and touches(piece, label, DBU)})
               for piece in pieces]
    if sorted(reached) != sorted([[first], [last]]):
        findings.append(Finding("resistor", f"the resistor marker does not cut the line into one piece at {first} "
                                            f"and one at {last}"))
    return findings
