"""Magic Tcl writer and batch runner."""

from __future__ import annotations

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

GRID_UM = 0.005
TIMEOUT_S = 300

# Lines of Magic's output that mean the script did not do what it says
TROUBLE = re.compile(
    r"(?im)^.*(error|couldn't|can't|cannot|unknown|not found|invalid|bad |unrecognized|"
    r"expected|malformed|no such|failed|unable|aborted).*$")

# Magic says these on every start, and they are harmless
HARMLESS = re.compile(
    r"(?i)(types are not handled by extraction|Can't place a cell on an exact copy|"
    r"DRC CIF style)")


class MagicError(RuntimeError):
    """Magic failed, timed out, or left out a file that it was asked for."""


def snap(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 3)


def um(value: float) -> str:
    return f"{snap(value):.3f}um"


@dataclasses.dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box has negative size: {self}")

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def centre(self) -> tuple[float, float]:
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grown(self, by: float) -> "Box":
        return Box(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def tcl(self) -> str:
        return " ".join(um(v) for v in (self.x0, self.y0, self.x1, self.y1))

    def as_list(self) -> list[float]:
        return [snap(v) for v in (self.x0, self.y0, self.x1, self.y1)]


class Layout:
    """The Tcl that draws one cell, built up command by command."""

    def __init__(self, cell: str):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
            raise ValueError(f"not a usable cell name: {cell!r}")
        self.cell = cell
        self.lines: list[str] = []

    def comment(self, text: str) -> None:
        self.lines.append(f"# {text}")

    def paint(self, layer: str, box: Box) -> None:
        self.lines.append(f"box {box.tcl()}")
        self.lines.append(f"paint {layer}")

    def label(self, text: str, layer: str, box: Box, port: int | None = None) -> None:
        self.lines.append(f"box {box.tcl()}")
        self.lines.append(f"label {text} FreeSans 0.2um 0 0 0 c {layer}")
        if port is not None:
            self.lines.append(f"port {text} make {port}")
            self.lines.append(f"port {text} class inout")
            self.lines.append(f"port {text} use signal")

    def device(self, generator: str, instance: str, x: float, y: float,
               params: dict[str, object] | None = None, flatten: bool = False) -> None:
        """Places a kit device through the kit's own generator, lower left corner at (x, y).

        A generated cell (a MOS or a resistor) is flattened into this cell, because only the
        library's own cell is saved; the kit's fixed cells (the PNPs) stay as instances."""
        words = " ".join(f"{key} {value}" for key, value in (params or {}).items())
        self.lines.append(f"box {um(x)} {um(y)} {um(x)} {um(y)}")
        self.lines.append(f"magic::gencell sky130::{generator} {instance} {words}".rstrip())
        if flatten:
            self.lines.append(f"select cell {instance}")
            self.lines.append("flatten -doinplace")
        self.lines.append("select clear")

    def script(self) -> str:
        return batch(f"Magic script for {self.cell}", [
            f"cellname rename (UNNAMED) {self.cell}", f"load {self.cell}", *self.lines,
            "select top cell", 'puts "CLIPRIM-BBOX [box values]"', f"save {self.cell}", f"gds write {self.cell}.gds"])


def batch(title: str, lines: list[str]) -> str:
    """A batch script that reports a Tcl error as CLIPRIM-ERROR and a clean end as CLIPRIM-DONE."""
    body = "\n".join("    " + line for line in lines)
    return f"""# {title}, written by cliprim
drc off
locking disable
if {{[catch {{
{body}
}} message]}} {{
    puts "CLIPRIM-ERROR $message"
    quit -noprompt
}}
puts "CLIPRIM-DONE"
quit -noprompt
"""


def rcfile() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"the kit's Magic rc file is missing: {path}")
    return path


def run(script: Path, folder: Path, expect: list[str], timeout: int = TIMEOUT_S) -> str:
    """Runs a Tcl script in Magic, in batch, inside folder; returns Magic's output."""
    magic = shutil.which("magic")
    if not magic:
        raise MagicError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for name in expect:
        (folder / name).unlink(missing_ok=True)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(script.resolve())]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as failed:
        raise MagicError(f"Magic timed out after {timeout} s on {script.name}") from failed
    output = done.stdout + done.stderr
    (folder / "magic.log").write_text(output)

    # Judge the run by its own markers, then by what it printed
    error = re.search(r"^CLIPRIM-ERROR (.*)$", output, re.M)
    if error:
        raise MagicError(f"Magic failed on {script.name}: {error[1]}")
    if done.returncode != 0 or "CLIPRIM-DONE" not in output:
        raise MagicError(f"Magic stopped early on {script.name} (exit {done.returncode}): {output.strip()[-400:]}")
    trouble = [hit[0] for hit in TROUBLE.finditer(output) if not HARMLESS.search(hit[0])]
    if trouble:
        raise MagicError(f"Magic reported trouble on {script.name}: {trouble[0].strip()}")
    missing = [name for name in expect if not (folder / name).is_file()]
    if missing:
        raise MagicError(f"Magic did not write {', '.join(missing)} for {script.name}")
    return output


def build(layout: Layout, out: Path, timeout: int = TIMEOUT_S) -> dict[str, Path]:
    """Writes CELL.tcl under out, runs it in out/run/CELL, and keeps CELL.mag and CELL.gds."""
    out.mkdir(parents=True, exist_ok=True)
    script = out / f"{layout.cell}.tcl"
    script.write_text(layout.script())
    folder = out / "run" / layout.cell
    if folder.exists():
        shutil.rmtree(folder)
    names = [f"{layout.cell}.mag", f"{layout.cell}.gds"]
    run(script, folder, names, timeout)

    # Keep only the project's own cell
    extra = sorted(path.name for path in folder.glob("*.mag") if path.name != names[0])
    if extra:
        raise MagicError(f"Magic saved cells that are not {layout.cell}: {', '.join(extra)}")
    kept = {}
    for name in names:
        target = out / name
        shutil.move(str(folder / name), target)
        kept[Path(name).suffix.lstrip(".")] = target
    return kept
