from pathlib import Path

import pytest

from strakel import liberty
from tests.conftest import ROOT

CELLS = sorted(path.stem for path in (ROOT / "verilog").glob("*.v"))


def test_every_characterised_cell_has_its_views():
    described = sorted(path.parent.name for path in (ROOT / "cells").glob("*/char.toml"))
    assert CELLS == described
    for corner in ("typ", "slow"):
        assert sorted(path.stem for path in (ROOT / "lib" / corner).glob("*.lib")) == described


@pytest.mark.parametrize("cell", CELLS)
def test_committed_specify_delays_equal_their_liberty_entries(cell):
    library = liberty.read(ROOT / "lib" / "typ" / f"{cell}.lib")
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    assert liberty.check_specify(text, library) == []


@pytest.mark.parametrize("cell", CELLS)
def test_committed_libraries_read_back(cell):
    for corner, voltage in (("typ", "1.2"), ("slow", "1.08")):
        library = liberty.read(ROOT / "lib" / corner / f"{cell}.lib")
        assert library.child("operating_conditions").attribute("voltage") == voltage
        assert library.child("cell", cell)
