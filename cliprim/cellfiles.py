"""The five files that every primitive writes."""

from __future__ import annotations

import json
from pathlib import Path

from cliprim import magic


def subcircuit(cell: str, ports: list[str], instances: list[str], title: str) -> str:
    lines = [f"* {cell}: {title}", "* written by cliprim", f".subckt {cell} {' '.join(ports)}"]
    lines += instances
    lines += [".ends", ""]
    return "\n".join(lines)


def port_list(ports: list[tuple[str, str, str]]) -> str:
    lines = ["# port direction layer"]
    lines += [f"{name} {direction} {layer}" for name, direction, layer in ports]
    return "\n".join(lines) + "\n"


def write(out: Path, layout: magic.Layout, spice: str, ports: list[tuple[str, str, str]], record: dict) -> dict[str, Path]:
    """Draws the cell in Magic and writes its netlist, port list and matching record beside it."""
    out.mkdir(parents=True, exist_ok=True)
    cell = layout.cell
    names = [line.split()[2:] for line in spice.splitlines() if line.startswith(".subckt")][0]
    if names != [name for name, _, _ in ports]:
        raise ValueError(f"{cell}: the subcircuit's ports {names} differ from the port list")
    files = magic.build(layout, out)
    files["spice"] = out / f"{cell}.spice"
    files["spice"].write_text(spice)
    files["ports"] = out / f"{cell}.ports"
    files["ports"].write_text(port_list(ports))
    files["match"] = out / f"{cell}.match.json"
    files["match"].write_text(json.dumps({"cell": cell, "version": 1, **record}, indent=1) + "\n")
    return files
