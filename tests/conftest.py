# ---------------------------------------------------------------------------
# conftest.py -- kit, bfd_osc build, PDK copy and bench-script runner
# ---------------------------------------------------------------------------

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bfd.kits import load_kit
from bfd.kits.sky130 import PDK_NAME, SOURCES

# ---------------------------------------------------------------------------
# Kit and cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def kit():
    """The SKY130 kit as read from PDK_ROOT."""
    return load_kit("sky130")


@pytest.fixture(scope="module")
def osc(kit):
    """One bfd_osc cell, built once for each module that asks for it."""
    from bfd.cells.osc import build_osc
    return build_osc(kit)


# ---------------------------------------------------------------------------
# A private copy of the PDK files the kit reads
# ---------------------------------------------------------------------------

@pytest.fixture
def pdk_copy(tmp_path, kit):
    """A PDK_ROOT holding copies of only the four files the SKY130 kit reads.

    Returns a function that gives the path of one copied source by its key
    (lydrc, mrdrc, magic, layers); the root itself is its .root attribute."""
    root = tmp_path / "pdk"
    for relative, _ in SOURCES.values():
        target = root / PDK_NAME / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit.pdk_dir / relative, target)

    def source(key: str) -> Path:
        return root / PDK_NAME / SOURCES[key][0]

    source.root = root
    return source


# ---------------------------------------------------------------------------
# Bench scripts, run as the sign-off runs them
# ---------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent


def run_bench_script(script: Path, folder: Path | None, vdd: str | None,
                     corner: str | None = "tt") -> subprocess.CompletedProcess:
    """A bench's post script with only the run folder, supply and corner given."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, str(script.relative_to(ROOT))], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
