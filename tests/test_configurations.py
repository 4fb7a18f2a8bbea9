# ---------------------------------------------------------------------------
# test_configurations.py -- logic cells alike in both sign-off configurations
# ---------------------------------------------------------------------------

from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from bfd.cells.logic import CELLS

ROOT    = Path(__file__).resolve().parent.parent
BLOCK   = ROOT / "signoff" / "bfd_sky130.toml"
LIBRARY = ROOT / "signoff" / "bfd_cells_sky130.toml"
LIMITS  = ROOT / "signoff" / "bfd_sky130.limits.toml"
VIEWS   = ("layout", "schematic", "lef", "verilog", "parasitics")


def load(path: Path) -> dict:
    return tomllib.loads(path.read_text())


def library_cell(configuration: dict, name: str) -> dict:
    """A cell of the library with the [library] defaults filled in."""
    entry = next(cell for cell in configuration["cell"] if cell["name"] == name)
    merged = {key: value.replace("{cell}", name) if isinstance(value, str) else value
              for key, value in configuration["library"].items()}
    merged.update(entry)
    return merged


def test_both_configurations_list_every_logic_cell():
    block = {cell["name"] for cell in load(BLOCK)["cell"]}
    library = load(LIBRARY)
    assert set(CELLS) <= block
    assert set(library["library"]["cells"]) == set(CELLS)
    assert {cell["name"] for cell in library["cell"]} == set(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_a_cell_has_the_same_views_and_ports_in_both(name):
    block = next(cell for cell in load(BLOCK)["cell"] if cell["name"] == name)
    library = library_cell(load(LIBRARY), name)
    for key in VIEWS + ("ports",):
        assert block[key] == library[key], key


def test_both_configurations_run_the_same_corners_and_options():
    limits, library, block = load(LIMITS), load(LIBRARY), load(BLOCK)
    assert library["corner"] == limits["corner"]
    assert library["kit"] == limits["kit"]
    assert library["spice"] == block["spice"]
