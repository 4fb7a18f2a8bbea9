# ---------------------------------------------------------------------------
# sky130.py -- SKY130 devices, layers and drawing rules
# ---------------------------------------------------------------------------

from __future__ import annotations

import re
from pathlib import Path

from bfd.kits import Kit, KitError


# ---------------------------------------------------------------------------
# Sources under PDK_ROOT
# ---------------------------------------------------------------------------

PDK_NAME = "sky130A"

SOURCES = {
    "lydrc":  ("libs.tech/klayout/drc/sky130A.lydrc",
               "SKY130 DRC runset (KLayout macro)"),
    "mrdrc":  ("libs.tech/klayout/drc/sky130A_mr.drc",
               "SKY130 DRC runset (KLayout, release 2024.2.11_01.09)"),
    "magic":  ("libs.tech/magic/sky130A.tech",
               "SkyWater SKY130: Open Source rules and DRC (Magic technology file)"),
    "layers": ("libs.tech/klayout/tech/sky130A.lyp",
               "SKY130 KLayout layer properties"),
}

DEVICES = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
}

# Resistors: model and whether the model is a subcircuit. The li resistor
# crashes Magic's resistance extraction, so supply filters use poly
RESISTORS = {
    "li":   ("sky130_fd_pr__res_generic_l1", False),
    "poly": ("sky130_fd_pr__res_generic_po", True),
}

# Rules the drawing uses, each with the runset that states it
RULES_LYDRC = [
    "poly.1a", "poly.2", "poly.4", "poly.5", "poly.6", "poly.7", "poly.8",
    "difftap.1", "difftap.2", "difftap.3", "difftap.8", "difftap.9",
    "difftap.10", "difftap.11",
    "licon.1", "licon.2", "licon.5", "licon.7", "licon.8", "licon.8a",
    "licon.11", "licon.14", "licon.15",
    "npc.1", "npc.2", "npc.4",
    "li.1", "li.3", "li.5", "li.6",
    "ct.1", "ct.2",
    "m1.1", "m1.2", "m1.4", "m1.5", "m1.6",
    "via.1a", "via.2", "via.4a",
    "m2.1", "m2.2", "m2.4", "m2.5", "m2.6",
    "nwell.1", "nwell.2a",
]
RULES_MRDRC = ["via.5a", "nsdm.1", "nsdm.2", "psdm.1", "psdm.2"]
RULES_MAGIC = ["licon.5c", "licon.9 + psdm.5a"]

LAYERS = [
    "diff.drawing", "tap.drawing", "nwell.drawing", "poly.drawing",
    "nsdm.drawing", "psdm.drawing", "npc.drawing", "licon1.drawing",
    "li1.drawing", "li1.label", "li1.pin", "li1.res", "poly.res", "mcon.drawing",
    "met1.drawing", "met1.label", "met1.pin", "via.drawing",
    "met2.drawing", "met2.label", "met2.pin", "prBoundary.boundary",
]


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

_RUNSET_RULE = re.compile(
    r'"(?P<name>[a-z0-9]+\.[0-9a-z_]+)\s*:\s*[^"]*?:\s*(?P<value>[0-9.]+)\s*um(?P<area>²)?"')


def _read(pdk_dir: Path, key: str) -> str:
    path = pdk_dir / SOURCES[key][0]
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except OSError:
        raise KitError(f"kit sky130: {SOURCES[key][1]} not found at {path}") from None


def runset_rules(text: str) -> dict[str, tuple[float, bool]]:
    """First value of each rule message, in um or um2."""
    found: dict[str, tuple[float, bool]] = {}
    for match in _RUNSET_RULE.finditer(text):
        name = match["name"]
        if name not in found:
            try:
                value = float(match["value"])
            except ValueError:
                raise KitError(f"kit sky130: rule {name} has a garbled value "
                               f"{match['value']!r}") from None
            found[name] = (value, bool(match["area"]))
    return found


def magic_rule(text: str, rule: str) -> int:
    """Distance in nm of the first Magic DRC statement tagged with this rule."""
    statement = ""
    for line in text.splitlines():
        if not statement and line.lstrip().startswith("#"):
            continue
        statement += line.rstrip("\\").strip() + " "
        if line.rstrip().endswith("\\"):
            continue
        if f"({rule})" in statement:
            for token in statement.split('"')[0].split()[1:]:
                if token.isdigit():
                    return int(token)
            raise KitError(f"kit sky130: Magic rule {rule} has no distance")
        statement = ""
    raise KitError(f"kit sky130: Magic rule {rule} not found")


def magic_implant_bloat(text: str) -> int:
    """Implant grown around active area when Magic writes NSDM."""
    block = re.search(r"templayer baseNSDM .*?\n\s*\n", text, re.S)
    if not block:
        raise KitError("kit sky130: Magic cifoutput has no baseNSDM layer")
    match = re.search(r"bloat-or allnactivenontap \* (\d+)", block.group(0))
    if not match:
        raise KitError("kit sky130: baseNSDM has no bloat of active area")
    return int(match.group(1))


def layer_map(text: str) -> dict[str, tuple[int, int]]:
    found = {}
    for match in re.finditer(r"<name>([A-Za-z0-9_]+\.[A-Za-z0-9_]+) - (\d+)/(\d+)</name>", text):
        found.setdefault(match.group(1), (int(match.group(2)), int(match.group(3))))
    return found


# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

def load(root: Path) -> Kit:
    pdk_dir = root / PDK_NAME
    magic_tech = pdk_dir / SOURCES["magic"][0]
    if not magic_tech.is_file():
        raise KitError(f"kit sky130 has no Magic tech file at {magic_tech}")

    rules: dict[str, int] = {}
    for key, names in (("lydrc", RULES_LYDRC), ("mrdrc", RULES_MRDRC)):
        table = runset_rules(_read(pdk_dir, key))
        for name in names:
            if name not in table:
                raise KitError(f"kit sky130: rule {name} not found in {SOURCES[key][1]}")
            value, is_area = table[name]
            rules[name] = round(value * (1e6 if is_area else 1e3))

    magic_text = _read(pdk_dir, "magic")
    for name in RULES_MAGIC:
        rules[name] = magic_rule(magic_text, name)
    rules["implant.enclosure"] = magic_implant_bloat(magic_text)

    table = layer_map(_read(pdk_dir, "layers"))
    layers = {}
    for name in LAYERS:
        if name not in table:
            raise KitError(f"kit sky130: layer {name} not found in {SOURCES['layers'][1]}")
        layers[name] = table[name]

    return Kit(
        name       = "sky130",
        pdk_dir    = pdk_dir,
        magic_tech = magic_tech,
        vdd        = 1.8,
        grid_nm    = 5,
        devices    = dict(DEVICES),
        resistors  = dict(RESISTORS),
        layers     = layers,
        rules_nm   = rules,
        sources    = {key: title for key, (_, title) in SOURCES.items()},
    )
