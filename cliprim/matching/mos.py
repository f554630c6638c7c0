"""Judge of the single MOS device."""

from __future__ import annotations

from cliprim.matching.layout import Device, Drawn
from cliprim.matching.record import Finding, MatchError, need

# Half the 0.005 um grid, so that one grid step of W or L fails
SIZE_TOLERANCE_UM = 0.0025
TERMINALS = ("drain", "gate", "source", "bulk")


def check_record(record: dict) -> None:
    device = need(record, "device", dict)
    need(device, "model", str, "record device")
    for key in ("w_um", "l_um"):
        if need(device, key, float, "record device") <= 0:
            raise MatchError(f"record device: '{key}' must be positive")
    if need(device, "fingers", int, "record device") < 1:
        raise MatchError("record device: 'fingers' must be at least 1")

    # Stack and its inner nodes
    stack = need(record, "stack", dict)
    count = need(stack, "devices", int, "record stack")
    if count < 1:
        raise MatchError("record stack: 'devices' must be at least 1")
    internal = need(stack, "internal", list, "record stack")
    if len(internal) != count - 1:
        raise MatchError(f"record stack: {count} devices in series have {count - 1} inner nodes, "
                         f"the record lists {len(internal)}")
    if not all(isinstance(name, str) and name for name in internal) or len(set(internal)) != len(internal):
        raise MatchError("record stack: inner nodes must be distinct names")

    # Terminals, each on a net of its own
    terminals = need(record, "terminals", dict)
    nets = [need(terminals, key, str, "record terminals") for key in TERMINALS]
    if len(set(nets)) != len(nets):
        raise MatchError("record terminals: drain, gate, source and bulk need nets of their own")
    if set(nets) & set(internal):
        raise MatchError("record stack: an inner node has the name of a terminal")

    # At least one ring, on the bulk
    rings = need(record, "rings", list)
    if not rings:
        raise MatchError("record lists no ring, and every mos cell has its own")
    for index, ring in enumerate(rings):
        if need(ring, "net", str, f"record ring {index}") != terminals["bulk"]:
            raise MatchError(f"record ring {index} is on {ring['net']}, not on the bulk {terminals['bulk']}")


def _where(device: Device) -> str:
    return f"the finger at ({device.x:.3f}, {device.y:.3f})"


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    findings = []
    device, stack, terminals = record["device"], record["stack"], record["terminals"]
    fingers = device["fingers"]

    # Device count and model
    units = [unit for unit in drawn.devices if unit.model == device["model"]]
    for other in drawn.devices:
        if other.model != device["model"]:
            findings.append(Finding("device", f"a {other.model} at ({other.x:.3f}, {other.y:.3f}) "
                                              f"is not of the record's model"))
    wanted = fingers * stack["devices"]
    if len(units) != wanted:
        findings.append(Finding("device", f"{len(units)} fingers of {device['model']}, the record has {wanted} "
                                          f"({stack['devices']} in series of {fingers} fingers)"))

    # Size of every finger
    want_w, want_l = float(device["w_um"]), float(device["l_um"])
    for unit in units:
        w, l = unit.size.get("w"), unit.size.get("l")
        if w is None or l is None:
            findings.append(Finding("unit", f"{_where(unit)} has no drawn W and L in the extraction"))
        elif abs(w - want_w) > SIZE_TOLERANCE_UM or abs(l - want_l) > SIZE_TOLERANCE_UM:
            findings.append(Finding("unit", f"{_where(unit)} is W = {w:.4f} um, L = {l:.4f} um; "
                                            f"the record's finger is W = {want_w:g} um, L = {want_l:g} um"))

    # Series order from the drain end through the inner nodes to the source end
    chain = [terminals["drain"], *stack["internal"], terminals["source"]]
    links = [frozenset(pair) for pair in zip(chain, chain[1:])]
    for number, link in enumerate(links, 1):
        found = sum(unit.ends == link for unit in units)
        if found != fingers:
            first, second = chain[number - 1], chain[number]
            findings.append(Finding("stack", f"link {number} from {first} to {second} has {found} fingers, "
                                             f"the record has {fingers}"))
    for unit in units:
        if unit.ends in links:
            continue
        if len(unit.ends) == 1:
            findings.append(Finding("stack", f"{_where(unit)} has both ends on {next(iter(unit.ends))}"))
        else:
            findings.append(Finding("stack", f"{_where(unit)} runs between {' and '.join(sorted(unit.ends))}, "
                                             f"which is no link of {' - '.join(chain)}"))

    # Gate and bulk
    for unit in units:
        for key in ("gate", "bulk"):
            if unit.nets.get(key) != terminals[key]:
                findings.append(Finding("terminals", f"{_where(unit)} has its {key} on {unit.nets.get(key)}, "
                                                     f"not {terminals[key]}"))
    return findings
