# ---------------------------------------------------------------------------
# __init__.py -- registry of process kits
# ---------------------------------------------------------------------------

from __future__ import annotations

import importlib
import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    """A kit that is unknown or incomplete on this machine."""


@dataclass(frozen=True)
class Kit:
    name:       str
    pdk_dir:    Path
    magic_tech: Path
    vdd:        float
    grid_nm:    int
    devices:    dict[str, str]
    layers:     dict[str, tuple[int, int]]
    rules_nm:   dict[str, int]
    sources:    dict[str, str] = field(default_factory=dict)
    resistors:  dict[str, tuple[str, bool]] = field(default_factory=dict)

    def rule(self, name: str) -> int:
        return self.rules_nm[name]


# ---------------------------------------------------------------------------
# Registry
# ---------------------------------------------------------------------------

_MODULES = {
    "sky130": "bfd.kits.sky130",
}


def known_kits() -> list[str]:
    return sorted(_MODULES)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def load_kit(name: str) -> Kit:
    if name not in _MODULES:
        raise KitError(f"unknown kit '{name}'; known kits: {', '.join(known_kits())}")
    module = importlib.import_module(_MODULES[name])
    return module.load(pdk_root())
