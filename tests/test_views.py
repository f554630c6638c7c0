"""Text views of the library cells."""

import hashlib
import re
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

# Put the repository root on the import path when this file is run as a script
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cliprim import build  # noqa: E402

RECORD = ROOT / "tests" / "cases" / "views.sha1"
COMMAND = "python3 tests/test_views.py"
VIEWS = ("tcl", "spice", "ports", "match.json")
LINE = re.compile(r"([0-9a-f]{40})  ([A-Za-z_][A-Za-z0-9_]*)\.(tcl|spice|ports|match\.json)")


class RecordError(ValueError):
    """The record of views is missing or cannot be read."""


def digests(folder: Path) -> dict[tuple[str, str], str]:
    """SHA-1 of every text view in a build folder, by cell and view."""
    found = {}
    for path in sorted(folder.iterdir()):
        view = next((view for view in VIEWS if path.name.endswith(f".{view}")), None)
        if view and path.is_file():
            found[path.name[:-len(view) - 1], view] = hashlib.sha1(path.read_bytes()).hexdigest()
    return found


def read_record(path: Path) -> dict[tuple[str, str], str]:
    if not path.is_file():
        raise RecordError(f"{path} is missing; write it with {COMMAND}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise RecordError(f"{path} is not text: {error}") from error
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise RecordError(f"{path} line {number} is not 'sha1  cell.view': {line!r}")
        digest, cell, view = match.groups()
        if (cell, view) in found:
            raise RecordError(f"{path} line {number} repeats {cell}.{view}")
        found[cell, view] = digest
    if not found:
        raise RecordError(f"{path} holds no views")
    return found


def write_record(found: dict[tuple[str, str], str], path: Path) -> None:
    lines = [f"# Written by {COMMAND} from a fresh build of every library cell",
             "# SHA-1 of each cell's Tcl, SPICE, port list and matching record"]
    lines += [f"{digest}  {cell}.{view}" for (cell, view), digest in sorted(found.items())]
    path.write_text("\n".join(lines) + "\n")


def differences(record: dict[tuple[str, str], str], built: dict[tuple[str, str], str]) -> list[str]:
    found = []
    for cell, view in sorted(record.keys() | built.keys()):
        if (cell, view) not in built:
            found.append(f"cell {cell}, view {view}: in the record but not built")
        elif (cell, view) not in record:
            found.append(f"cell {cell}, view {view}: built but not in the record")
        elif record[cell, view] != built[cell, view]:
            found.append(f"cell {cell}, view {view}: differs from the record "
                         f"(built {built[cell, view]}, recorded {record[cell, view]})")
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    print(f"building every library cell into {out}")
    assert build.main(["--out", str(out)]) == 0, "the library build failed"
    return out


@pytest.fixture
def copied(built, tmp_path):
    for path in built.iterdir():
        if path.name.endswith(tuple(f".{view}" for view in VIEWS)):
            shutil.copy(path, tmp_path / path.name)
    return tmp_path


# Fresh build against the committed record

def test_fresh_build_matches_record(built):
    record = read_record(RECORD)
    fresh = digests(built)
    print(f"compared {len(fresh)} views of {len({cell for cell, _ in fresh})} cells with {len(record)} recorded")
    found = differences(record, fresh)
    assert not found, "\n".join(found + [f"rewrite the record with {COMMAND} only if the change is meant"])


def test_build_gives_four_views_of_every_cell(built):
    fresh = digests(built)
    assert set(fresh) == {(cell, view) for cell in build.library() for view in VIEWS}


# Comparison names the cell and the view

def test_changed_view_is_named(built, copied):
    with open(copied / "guard_ring_ptap.spice", "a") as spice:
        spice.write("* planted change\n")
    found = differences(digests(built), digests(copied))
    print("\n".join(found))
    assert len(found) == 1
    assert found[0].startswith("cell guard_ring_ptap, view spice: differs from the record")


def test_missing_view_is_named(built, copied):
    (copied / "pnp_array_W3p40L3p40.match.json").unlink()
    assert differences(digests(built), digests(copied)) == [
        "cell pnp_array_W3p40L3p40, view match.json: in the record but not built"]


def test_unrecorded_view_is_named(built, copied):
    shutil.copy(copied / "guard_ring_ptap.tcl", copied / "guard_ring_extra.tcl")
    assert differences(digests(built), digests(copied)) == ["cell guard_ring_extra, view tcl: built but not in the record"]


# Record file

def test_written_record_reads_back(built, tmp_path):
    path = tmp_path / "views.sha1"
    write_record(digests(built), path)
    assert path.read_text().startswith(f"# Written by {COMMAND}")
    assert read_record(path) == digests(built)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_record(tmp_path / "views.sha1")


DIGEST = "0123456789abcdef0123456789abcdef01234567"
GARBLED = {
    "short digest": f"{DIGEST[:-1]}  guard_ring_ptap.tcl\n",
    "upper case digest": f"{DIGEST.upper()}  guard_ring_ptap.tcl\n",
    "one space": f"{DIGEST} guard_ring_ptap.tcl\n",
    "unknown view": f"{DIGEST}  guard_ring_ptap.gds\n",
    "no view": f"{DIGEST}  guard_ring_ptap\n",
    "repeated line": f"{DIGEST}  guard_ring_ptap.tcl\n{DIGEST}  guard_ring_ptap.tcl\n",
    "comments only": "# A record with no digest line\n",
    "empty": "",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "views.sha1"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_record(path)


def test_binary_record_fails(tmp_path):
    path = tmp_path / "views.sha1"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    with pytest.raises(RecordError, match="not text"):
        read_record(path)


def main() -> int:
    with tempfile.TemporaryDirectory() as folder:
        print(f"building every library cell into {folder}", flush=True)
        if build.main(["--out", folder]) != 0:
            print(f"the build failed, {RECORD} is left as it was", file=sys.stderr)
            return 1
        found = digests(Path(folder))
    write_record(found, RECORD)
    print(f"wrote {len(found)} views of {len({cell for cell, _ in found})} cells to {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
