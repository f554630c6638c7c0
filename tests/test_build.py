"""Library cell discovery."""

import ast
import types
from pathlib import Path

import pytest

from cliprim import build, primitives


def test_library_lists_every_primitive_cell():
    cells = build.library()
    print(f"library cells: {', '.join(cells)}")
    assert {"pnp_array_W3p40L3p40", "pnp_array_W0p68L0p68", "guard_ring_ptap"} <= set(cells)


def test_list_prints_the_cells(capsys):
    assert build.main(["--list"]) == 0
    assert capsys.readouterr().out.split() == list(build.library())


def test_unknown_cell_is_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        build.main(["--out", "unused", "no_such_cell"])
    assert stopped.value.code == 2
    assert "unknown cells: no_such_cell" in capsys.readouterr().err


def test_cell_defined_twice_is_refused(monkeypatch):
    twice = types.SimpleNamespace(CELLS={"guard_ring_ptap": lambda out: "guard_ring_ptap"})
    real = build.importlib.import_module

    def fake(name):
        return twice if name.endswith(".pnp_array") else real(name)

    monkeypatch.setattr(build.importlib, "import_module", fake)
    with pytest.raises(ValueError, match="guard_ring_ptap is defined twice"):
        build.library()


# Import circles among the primitives

def imports(folder: Path, package: str) -> dict[str, set[str]]:
    """The modules of the package that each of its modules imports, at any level, __init__ included."""
    modules = {path.stem: path for path in sorted(folder.glob("*.py"))}
    if not modules:
        raise ValueError(f"no modules in {folder}")

    def inside(name: str) -> set[str]:
        if name == package:
            return {"__init__"}
        if name.startswith(f"{package}."):
            return {"__init__", name.split(".")[len(package.split("."))]}
        return set()

    graph = {}
    for module, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                found |= {target for alias in node.names for target in inside(alias.name)}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parent = package.split(".")[:len(package.split(".")) - node.level + 1]
                    base = ".".join(parent + ([base] if base else []))
                found |= inside(base)
                if base == package:
                    found |= {alias.name for alias in node.names}
        graph[module] = {target for target in found if target in modules and target != module}
    return graph


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Every import circle once, as a path that starts and ends at its least module."""
    found = set()

    def walk(path: list[str]) -> None:
        for target in sorted(graph[path[-1]]):
            if target == path[0]:
                found.add(tuple(path + [target]))
            elif target not in path and target > path[0]:
                walk(path + [target])

    for start in sorted(graph):
        walk([start])
    return [list(circle) for circle in sorted(found)]


def test_primitives_import_no_circle():
    graph = imports(Path(primitives.__file__).parent, primitives.__name__)
    for module, targets in sorted(graph.items()):
        print(f"{module}: {', '.join(sorted(targets)) or '-'}")
    assert {"pnp_array", "res_string"} <= graph["guard_ring"]
    found = circles(graph)
    assert not found, "import circles: " + "; ".join(" -> ".join(circle) for circle in found)


def write_package(root: Path, modules: dict[str, str]) -> Path:
    folder = root / "pkg"
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for name, text in modules.items():
        (folder / f"{name}.py").write_text(text)
    return folder


PAIRS = {
    "import in a function": {"a": "def f():\n    from pkg import b\n", "b": "from pkg.a import f\n"},
    "relative imports": {"a": "from . import b\n", "b": "from .a import f\n"},
    "plain import": {"a": "import pkg.b\n", "b": "import pkg.a as other\n"},
    "import in a method": {"a": "class C:\n    def m(self):\n        import pkg.b\n", "b": "from pkg import a\n"},
}


@pytest.mark.parametrize("modules", PAIRS.values(), ids=PAIRS.keys())
def test_circle_of_two_modules_is_found(tmp_path, modules):
    graph = imports(write_package(tmp_path, modules), "pkg")
    assert circles(graph) == [["a", "b", "a"]]


def test_longer_circle_is_found_once(tmp_path):
    folder = write_package(tmp_path, {"a": "from pkg import b\n", "b": "from pkg import c\n",
                                      "c": "def f():\n    from pkg import a\n"})
    assert circles(imports(folder, "pkg")) == [["a", "b", "c", "a"]]


def test_chain_without_circle_passes(tmp_path):
    folder = write_package(tmp_path, {"a": "from pkg import b\nimport os\n", "b": "from pkg import c\n",
                                      "c": "from other import a\n"})
    graph = imports(folder, "pkg")
    assert graph["a"] == {"b", "__init__"} and graph["c"] == set()
    assert circles(graph) == []


def test_unparsed_module_fails(tmp_path):
    folder = write_package(tmp_path, {"a": "from pkg import b\n", "b": "def broken(:\n"})
    with pytest.raises(SyntaxError):
        imports(folder, "pkg")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no modules"):
        imports(tmp_path, "pkg")
