# ---------------------------------------------------------------------------
# test_configurations.py -- logic cells alike in both sign-off configurations
# ---------------------------------------------------------------------------

from __future__ import annotations

import copy
import tomllib
from pathlib import Path

import pytest

from bfd.cells.logic import CELLS

ROOT    = Path(__file__).resolve().parent.parent
BLOCK   = ROOT / "signoff" / "bfd_sky130.toml"
LIBRARY = ROOT / "signoff" / "bfd_cells_sky130.toml"
LIMITS  = ROOT / "signoff" / "bfd_sky130.limits.toml"
PENDING = ROOT / "signoff" / "pending"
VIEWS   = ("layout", "schematic", "lef", "verilog", "parasitics", "ports")


def load(path: Path) -> dict:
    return tomllib.loads(path.read_text())


def library_cell(library: dict, name: str) -> dict | None:
    """A cell of the library with the [library] defaults filled in."""
    entry = next((cell for cell in library.get("cell", []) if cell["name"] == name), None)
    if entry is None:
        return None
    merged = {key: value.replace("{cell}", name) if isinstance(value, str) else value
              for key, value in library["library"].items()}
    merged.update(entry)
    return merged


def differences(block: dict, library: dict, limits: dict) -> list[str]:
    """What the library configuration holds otherwise than the block's."""
    found = []
    if library.get("corner") != limits.get("corner"):
        found.append("corners differ from the locked limits")
    if library.get("kit") != limits.get("kit"):
        found.append("kit differs")
    if library.get("spice") != block.get("spice"):
        found.append("spice options differ")
    if set(library["library"].get("cells", [])) != set(CELLS):
        found.append("the library does not list every logic cell")
    block_cells = {cell["name"]: cell for cell in block.get("cell", [])}
    for name in CELLS:
        mine, theirs = block_cells.get(name), library_cell(library, name)
        if mine is None or theirs is None:
            found.append(f"{name} is missing from a configuration")
            continue
        found += [f"{name}: {key} differs" for key in VIEWS if mine.get(key) != theirs.get(key)]
    return found


@pytest.fixture(scope="module")
def configurations():
    return load(BLOCK), load(LIBRARY), load(LIMITS)


def test_both_configurations_hold_the_cells_alike(configurations):
    assert differences(*configurations) == []


@pytest.mark.parametrize("change, expected", [
    (lambda b, l: l["corner"][1].update(vdd=1.8), "corners differ"),
    (lambda b, l: l["corner"].pop(), "corners differ"),
    (lambda b, l: l["spice"].update(options="klu"), "spice options differ"),
    (lambda b, l: l["library"]["cells"].remove("bfd_dff"), "every logic cell"),
    (lambda b, l: l["cell"][0].update(ports="a y vss vdd"), "bfd_inv: ports differs"),
    (lambda b, l: l["library"].update(parasitics="c"), "parasitics differs"),
    (lambda b, l: b["cell"].pop(next(k for k, c in enumerate(b["cell"])
                                     if c["name"] == "bfd_xor2")), "bfd_xor2 is missing"),
], ids=["corner-supply", "corner-dropped", "options", "cell-dropped", "ports", "parasitics",
        "block-cell-dropped"])
def test_a_difference_is_found(configurations, change, expected):
    block, library, limits = copy.deepcopy(configurations)
    change(block, library)
    assert any(expected in line for line in differences(block, library, limits))


def test_no_pending_row_opens_the_library():
    # The library must end in SIGNOFF PASS; a pending row would let it end OPEN
    keys = [line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    assert not [key for key in keys if key.startswith("bfd_cells")]
