"""Judge of the interdigitated resistor string."""

from __future__ import annotations

import klayout.db as db

from cliprim.matching.layout import Device, Drawn
from cliprim.matching.record import (DUMMY, Finding, MatchError, compare_centroids, distance, need, point,
                                     tolerance)

# Magic writes lengths on its 0.005 um grid, so one grid step off is another unit
LENGTH_TOLERANCE_UM = 0.0025
WIDTH_TOLERANCE_UM = 0.0025
BODY_MARGIN_UM = 0.01
METALS = ("li1", "met1", "met2", "met3")
DBU = 0.001


def model_of(width: float) -> str:
    return f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")


def check_record(record: dict) -> None:
    model = need(record, "model", str)
    tolerance(record)
    unit = need(record, "unit", dict)
    for key in ("w_um", "l_um", "body_um"):
        if need(unit, key, float, "record unit") <= 0:
            raise MatchError(f"record unit: '{key}' must be positive")
    if model != model_of(unit["w_um"]):
        raise MatchError(f"record model {model} is not the model of a {unit['w_um']:g} um unit, {model_of(unit['w_um'])}")
    row = need(record, "row", dict)
    pitch = need(row, "pitch_um", float, "record row")
    if pitch <= 0:
        raise MatchError("record row: 'pitch_um' must be positive")
    origin = point(need(row, "origin_um", list, "record row"), "record row origin_um")
    count = need(row, "count", int, "record row")

    # Resistors, then the order and units that they fill
    resistors = need(record, "resistors", dict)
    if not resistors:
        raise MatchError("record lists no resistor")
    for name, resistor in resistors.items():
        where = f"record resistor {name}"
        if name == DUMMY:
            raise MatchError(f"record names a resistor '{DUMMY}', the dummy's name")
        if need(resistor, "units", int, where) < 1:
            raise MatchError(f"{where}: 'units' must be at least 1")
        ports = need(resistor, "ports", list, where)
        if len(ports) != 2 or not all(isinstance(port, str) and port for port in ports) or ports[0] == ports[1]:
            raise MatchError(f"{where}: 'ports' must be two different net names")
        point(need(resistor, "centroid_um", list, where), f"{where} centroid_um")
    plan = need(record, "order", list)
    if len(plan) != count:
        raise MatchError(f"record order has {len(plan)} units, its row has {count}")
    for position, role in enumerate(plan):
        if role != DUMMY and role not in resistors:
            raise MatchError(f"record order: position {position} is of an unknown resistor {role!r}")
    units = need(record, "units", list)
    if len(units) != count:
        raise MatchError(f"record lists {len(units)} units for a row of {count}")
    for index, unit in enumerate(units):
        where = f"record unit {index}"
        if need(unit, "position", int, where) != index:
            raise MatchError(f"{where} is not in row order")
        if need(unit, "device", str, where) != plan[index]:
            raise MatchError(f"{where} is {unit['device']}, the record's order has {plan[index]}")
        centre = point(need(unit, "centre_um", list, where), f"{where} centre_um")
        if distance(centre, (origin[0] + index * pitch, origin[1])) > 1e-6:
            raise MatchError(f"{where} is not on the record's row")
    for name, resistor in resistors.items():
        if resistor["units"] != plan.count(name):
            raise MatchError(f"record resistor {name} claims {resistor['units']} units, the order has {plan.count(name)}")
    for name in need(record, "common_centroid", list):
        if name not in resistors:
            raise MatchError(f"record common_centroid names an unknown resistor {name!r}")
    dummies = need(record, "dummies", dict)
    if need(dummies, "count", int, "record dummies") != plan.count(DUMMY):
        raise MatchError("record dummies: count differs from the dummies of its order")
    need(dummies, "net", str, "record dummies")

    # Taps at boundaries between two units of one resistor
    for index, tap in enumerate(need(record, "taps", list)):
        where = f"record tap {index}"
        need(tap, "net", str, where)
        name = need(tap, "resistor", str, where)
        if name not in resistors:
            raise MatchError(f"{where} is on an unknown resistor {name!r}")
        after = need(tap, "after_unit", int, where)
        if not 1 <= after < resistors[name]["units"]:
            raise MatchError(f"{where}: after_unit {after} is not a boundary inside {name}")
        between = need(tap, "between", list, where)
        positions = [position for position, role in enumerate(plan) if role == name]
        if (len(between) != 2 or not all(isinstance(value, int) and not isinstance(value, bool) for value in between)
                or not all(value in positions for value in between) or between[0] == between[1]):
            raise MatchError(f"{where}: 'between' is not two positions of {name}")
        boundary = need(tap, "boundary_um", float, where)
        if abs(boundary - (origin[0] + pitch * sum(between) / 2)) > 1e-6:
            raise MatchError(f"{where}: boundary_um is not halfway between its two units")


def _walk(units: list[Device], free: set[int], start: str, stop: str) -> tuple[list[int], list[str], str | None]:
    """Follows a chain of units from net start; returns the units, the nodes between two of them, and a problem."""
    chain: list[int] = []
    nodes: list[str] = []
    net = start
    while True:
        joined = [index for index in sorted(free) if net in units[index].ends]
        if not joined:
            if not chain:
                return chain, nodes, f"no unit joins {start}"
            return chain, nodes[:-1], f"the chain from {start} ends at {net} after {len(chain)} units, short of {stop}"
        if len(joined) > 1:
            return chain, nodes[:-1], f"the chain from {start} branches at {net} into {len(joined)} units"
        index = joined[0]
        free.discard(index)
        chain.append(index)
        others = set(units[index].ends) - {net}
        net = others.pop() if others else net
        if net == stop:
            return chain, nodes, None
        nodes.append(net)


def _widths(record: dict, drawn: Drawn, units: list[Device]) -> list[Finding]:
    """Each unit's body width, at its widest and on average along the body.

    Magic writes the body marker 0.08 um into both heads, as wide as the head, so only the stretch
    between the heads (less a margin) is measured. The average sees a body narrowed over its length,
    and the widest point sees a sliver added to one side.
    """
    if "polyres" not in drawn.regions:
        raise MatchError("the layout was read without its resistor body layer")
    want = float(record["unit"]["w_um"])
    half = round((float(record["unit"]["body_um"]) / 2 - BODY_MARGIN_UM) / DBU)
    findings = []
    for unit in units:
        x, y = round(unit.x / DBU), round(unit.y / DBU)
        shapes = drawn.regions["polyres"].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if shapes.count() != 1:
            findings.append(Finding("width", f"no single body shape holds the unit at ({unit.x:.3f}, {unit.y:.3f})"))
            continue
        left, right = shapes.bbox().left, shapes.bbox().right
        stretch = shapes & db.Region(db.Box(left, y - half, right, y + half))
        measured = {"at its widest": stretch.bbox().width() * DBU, "on average": stretch.area() / (2 * half) * DBU}
        for where, width in measured.items():
            if abs(width - want) > WIDTH_TOLERANCE_UM:
                findings.append(Finding("width", f"the unit at ({unit.x:.3f}, {unit.y:.3f}) is {width:.3f} um wide "
                                                 f"{where}, the record's unit {want:.3f} um"))
                break
    return findings


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    findings = []
    limit = float(record["centroid_tolerance_um"])
    body = float(record["unit"]["body_um"])
    dummy_net = record["dummies"]["net"]
    units = [device for device in drawn.devices if device.model == record["model"]]
    for other in drawn.devices:
        if other.model != record["model"]:
            findings.append(Finding("unit", f"a {other.model} at ({other.x:.3f}, {other.y:.3f}) is not of the record's model"))

    # Unit length
    for unit in units:
        if "l" not in unit.size:
            raise MatchError(f"the extraction gives no length for the unit at ({unit.x:.3f}, {unit.y:.3f})")
        if abs(unit.size["l"] - body) > LENGTH_TOLERANCE_UM:
            findings.append(Finding("unit", f"the unit at ({unit.x:.3f}, {unit.y:.3f}) has a body of "
                                            f"{unit.size['l']:.3f} um, the record's unit {body:.3f} um"))
    findings += _widths(record, drawn, units)

    # Place each unit on the row
    position_of: dict[int, int] = {}
    for unit in record["units"]:
        want = point(unit["centre_um"], "record unit")
        near = [index for index, device in enumerate(units) if distance((device.x, device.y), want) <= limit]
        if not near:
            findings.append(Finding("order", f"no unit at position {unit['position']} ({want[0]:.3f}, {want[1]:.3f})"))
            continue
        if len(near) > 1:
            findings.append(Finding("order", f"{len(near)} units share position {unit['position']}"))
        for index in near:
            position_of.setdefault(index, unit["position"])
    for index, device in enumerate(units):
        if index not in position_of:
            findings.append(Finding("order", f"a unit at ({device.x:.3f}, {device.y:.3f}) is not on the record's row"))

    # Dummies have both ends on the dummy net
    dummies = {index for index, device in enumerate(units) if device.ends == frozenset({dummy_net})}
    if len(dummies) != record["dummies"]["count"]:
        findings.append(Finding("dummy count", f"{len(dummies)} dummies with both ends on {dummy_net}, "
                                               f"the record says {record['dummies']['count']}"))

    # Chains by connectivity, from each resistor's first port to its last
    free = set(range(len(units))) - dummies
    chains: dict[str, tuple[list[int], list[str]]] = {}
    role_of: dict[int, str] = {index: DUMMY for index in dummies}
    for name, resistor in record["resistors"].items():
        start, stop = resistor["ports"]
        chain, nodes, problem = _walk(units, free, start, stop)
        if problem:
            findings.append(Finding("order", f"{name}: {problem}"))
        if len(chain) != resistor["units"] and not problem:
            findings.append(Finding("order", f"{name} has {len(chain)} units in series, the record says {resistor['units']}"))
        chains[name] = (chain, nodes)
        role_of.update({index: name for index in chain})

    # Order along the row
    for index, position in sorted(position_of.items(), key=lambda item: item[1]):
        want = record["order"][position]
        got = role_of.get(index, f"unconnected ({', '.join(sorted(units[index].ends))})")
        if got != want:
            findings.append(Finding("order", f"the unit at position {position} is {want} in the record but is wired as {got}"))

    # Shared centroid
    wanted = {name: point(resistor["centroid_um"], "record centroid") for name, resistor in record["resistors"].items()}
    placed = {name: [(units[index].x, units[index].y) for index in chain] for name, (chain, _) in chains.items()}
    findings += compare_centroids(wanted, placed, record["common_centroid"], limit)

    # Taps on the record's unit boundary
    labelled = {label.text for label in drawn.labels if label.layer in METALS}
    for tap in record["taps"]:
        name, net, after = tap["resistor"], tap["net"], tap["after_unit"]
        chain, nodes = chains[name]
        if net not in labelled:
            findings.append(Finding("tap", f"no metal label {net}"))
        if net not in nodes:
            findings.append(Finding("tap", f"{net} is not a node between two units of {name}"))
            continue
        step = nodes.index(net)
        between = [position_of.get(chain[step]), position_of.get(chain[step + 1])]
        if step + 1 != after or between != tap["between"]:
            findings.append(Finding("tap", f"{net} lies after unit {step + 1} of {name} (positions {between[0]} and "
                                           f"{between[1]}), the record says after unit {after} "
                                           f"(positions {tap['between'][0]} and {tap['between'][1]})"))
    return findings
