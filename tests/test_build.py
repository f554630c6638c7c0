"""Library cell discovery."""

import types

import pytest

from cliprim import build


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
