# ---------------------------------------------------------------------------
# test_kit.py -- the kit registry and the SKY130 readers of the PDK files
# ---------------------------------------------------------------------------

from __future__ import annotations

import re

import pytest

from bfd.kits import KitError, known_kits, load_kit
from bfd.kits.sky130 import (LAYERS, RULES_LYDRC, RULES_MAGIC, RULES_MRDRC, layer_map,
                             magic_implant_bloat, magic_rule, runset_rules)


# ---------------------------------------------------------------------------
# Registry and PDK_ROOT
# ---------------------------------------------------------------------------

def test_known_kits():
    assert known_kits() == ["sky130"]


def test_unknown_kit_lists_known_kits():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'; known kits: sky130$"):
        load_kit("nokit")


def test_unknown_kit_needs_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="known kits: sky130"):
        load_kit("nokit")


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_pdk_root_not_set(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit("sky130")


def test_pdk_root_without_magic_tech(tmp_path, monkeypatch):
    # a PDK tree that has everything but the Magic tech file
    tech = tmp_path / "sky130A" / "libs.tech"
    for folder in ("klayout/drc", "klayout/tech", "magic", "ngspice"):
        (tech / folder).mkdir(parents=True)
    (tech / "magic" / "sky130A.magicrc").write_text("# not a tech file\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no Magic tech file at .*sky130A.tech"):
        load_kit("sky130")


def test_pdk_root_that_does_not_exist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(KitError, match="no Magic tech file"):
        load_kit("sky130")


# ---------------------------------------------------------------------------
# Values read from the installed PDK
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rule, nm", [
    ("poly.2",            210),
    ("licon.1",           170),
    ("m1.2",              140),
    ("via.5a",            85),
    ("licon.5c",          60),
    ("licon.9 + psdm.5a", 235),
    ("implant.enclosure", 125),
    ("li.6",              56100),     # an area, in nm2
])
def test_rule_values(kit, rule, nm):
    assert kit.rule(rule) == nm
    assert type(kit.rule(rule)) is int


@pytest.mark.parametrize("layer, pair", [
    ("diff.drawing",  (65, 20)),
    ("poly.drawing",  (66, 20)),
    ("nwell.drawing", (64, 20)),
    ("met1.pin",      (68, 16)),
    ("met1.label",    (68, 5)),
])
def test_layer_values(kit, layer, pair):
    assert kit.layers[layer] == pair


def test_kit_is_complete(kit):
    assert kit.name == "sky130"
    assert set(kit.rules_nm) == set(RULES_LYDRC + RULES_MRDRC + RULES_MAGIC) | \
        {"implant.enclosure"}
    assert set(kit.layers) == set(LAYERS)
    assert kit.magic_tech.is_file()
    assert kit.devices == {"nmos": "sky130_fd_pr__nfet_01v8",
                           "pmos": "sky130_fd_pr__pfet_01v8"}
    assert all(value > 0 for value in kit.rules_nm.values())


def test_private_copy_reads_the_same(pdk_copy, monkeypatch, kit):
    monkeypatch.setenv("PDK_ROOT", str(pdk_copy.root))
    copy = load_kit("sky130")
    assert copy.rules_nm == kit.rules_nm
    assert copy.layers == kit.layers


# ---------------------------------------------------------------------------
# A PDK whose files lack or garble an entry
# ---------------------------------------------------------------------------

def edit(path, pattern: str, replacement: str) -> None:
    text = path.read_text(encoding="utf-8")
    changed, count = re.subn(pattern, replacement, text)
    assert count >= 1, f"{pattern!r} not found in {path.name}"
    path.write_text(changed, encoding="utf-8")


@pytest.mark.parametrize("key, pattern, replacement, message", [
    ("lydrc",  r'"poly\.2 : ',               '"poly2 : ',
     "rule poly.2 not found in SKY130 DRC runset"),
    ("lydrc",  r'(min\. li area : )0\.0561um²', r"\1about 0.0561um²",
     "rule li.6 not found"),
    ("mrdrc",  r'"via\.5a : ',               '"via5a : ',
     "rule via.5a not found in SKY130 DRC runset"),
    ("magic",  r"\(licon\.5c\)",             "(licon.5x)",
     "Magic rule licon.5c not found"),
    ("magic",  r"templayer baseNSDM",        "templayer baseXSDM",
     "no baseNSDM layer"),
    ("magic",  r"bloat-or allnactivenontap \* 125", "bloat-or allnactivenontap * many",
     "baseNSDM has no bloat of active area"),
    ("layers", r"<name>met1\.pin - 68/16</name>", "<name>met1.pin - 68-16</name>",
     "layer met1.pin not found in SKY130 KLayout layer properties"),
], ids=["poly.2-missing", "li.6-garbled", "via.5a-missing", "licon.5c-missing",
        "nsdm-block-missing", "nsdm-bloat-garbled", "met1.pin-garbled"])
def test_incomplete_pdk(pdk_copy, monkeypatch, key, pattern, replacement, message):
    edit(pdk_copy(key), pattern, replacement)
    monkeypatch.setenv("PDK_ROOT", str(pdk_copy.root))
    with pytest.raises(KitError, match=re.escape(message)):
        load_kit("sky130")


@pytest.mark.parametrize("key", ["lydrc", "mrdrc", "layers"])
def test_missing_pdk_file(pdk_copy, monkeypatch, key):
    pdk_copy(key).unlink()
    monkeypatch.setenv("PDK_ROOT", str(pdk_copy.root))
    with pytest.raises(KitError, match=r"not found at .*" + re.escape(pdk_copy(key).name)):
        load_kit("sky130")


def test_garbled_runset_value_is_a_kit_error(pdk_copy, monkeypatch):
    edit(pdk_copy("lydrc"), r"(min\. poly spacing : 0\.21)um", r"\1.um")
    monkeypatch.setenv("PDK_ROOT", str(pdk_copy.root))
    with pytest.raises(KitError, match="poly.2"):
        load_kit("sky130")


# ---------------------------------------------------------------------------
# Readers on small strings
# ---------------------------------------------------------------------------

RUNSET = '''
poly.space(0.21, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um")
poly.space(0.3, euclidian).output("poly.2", "poly.2 : later duplicate : 0.3um")
li.with_area(0..0.0561).output("li.6", "li.6 : min. li area : 0.0561um²")
m1.width(0.14).output("m1.1", "m1.1 : min. m1 width : 0.14 um")
via.output("via.5a", "via.5a : min. m1 enclosure of 0.15um via : of 2 adjacent edges : 0.085um")
x.output("licon.1", "licon.1 : width of licon : 0.17nm")
x.output("ct.1", "ct.1 : width of mcon : um")
x.output("m2.1", "m2.1 min. m2 width 0.14um")
'''


def test_runset_rules():
    found = runset_rules(RUNSET)
    assert found["poly.2"] == (0.21, False)          # the first message wins
    assert found["li.6"] == (0.0561, True)           # um2
    assert found["m1.1"] == (0.14, False)            # space before the unit
    assert found["via.5a"] == (0.085, False)         # the value after the last colon
    # garbled entries are not read: a wrong unit, no value, no colons
    assert "licon.1" not in found
    assert "ct.1" not in found
    assert "m2.1" not in found


def test_runset_rules_empty():
    assert runset_rules("") == {}


MAGIC = '''
drc
 width ndc/a 170 \\
\t"N-diffusion contact width < %d (licon.1)"
 surround pdc/a *pdiff,pfet,scpfet \\
\t 60 directional \\
\t"P-diffusion overlap of P-diffusion contact < %d in one direction (licon.5c)"
 spacing ndc/a pdc/a 999 \\
\t"second statement with the same tag (licon.5c)"
 spacing npc npc \\
\t"no distance given (npc.2)"
 spacing nwell nwell 1270 touching_ok "space (nwell.2a)"
end
'''


@pytest.mark.parametrize("rule, nm", [("licon.1", 170), ("licon.5c", 60), ("nwell.2a", 1270)])
def test_magic_rule(rule, nm):
    assert magic_rule(MAGIC, rule) == nm


def test_magic_rule_needs_the_whole_tag():
    with pytest.raises(KitError, match="Magic rule licon.5 not found"):
        magic_rule(MAGIC, "licon.5")


def test_magic_rule_without_distance():
    with pytest.raises(KitError, match="Magic rule npc.2 has no distance"):
        magic_rule(MAGIC, "npc.2")


def test_magic_rule_missing():
    with pytest.raises(KitError, match="Magic rule poly.2 not found"):
        magic_rule("", "poly.2")


def test_magic_rule_skips_comments():
    text = "# licon.5c is a directional rule (licon.5c)\n" + MAGIC
    assert magic_rule(text, "licon.5c") == 60


BLOAT = '''
style gdsii
 templayer basePSDM pdiffres
\tbloat-or allpactivenontap * 125 allnactivetap 0

 templayer baseNSDM ndiffres,mvndiffres
\tgrow\t125
\tbloat-or allnactivetap * 125 allpactivenontap 0
\tbloat-or allnactivenontap * 130 allpactivetap 0

 templayer baseNSDM later
\tbloat-or allnactivenontap * 999 allpactivetap 0

'''


def test_magic_implant_bloat():
    assert magic_implant_bloat(BLOAT) == 130


def test_magic_implant_bloat_without_block():
    with pytest.raises(KitError, match="no baseNSDM layer"):
        magic_implant_bloat(BLOAT.replace("baseNSDM", "baseXSDM"))


@pytest.mark.parametrize("line", [
    "\tbloat-or allnactivenontap * l30 allpactivetap 0\n",     # a letter for a digit
    "\tbloat-or allnactivenontap 130 allpactivetap 0\n",       # no type mask
    "",                                                        # no bloat at all
], ids=["letter", "no-mask", "absent"])
def test_magic_implant_bloat_garbled(line):
    # the later block's bloat lies past the blank line and must not be read
    text = BLOAT.replace("\tbloat-or allnactivenontap * 130 allpactivetap 0\n", line)
    with pytest.raises(KitError, match="baseNSDM has no bloat of active area"):
        magic_implant_bloat(text)


LYP = '''
<properties>
 <name>diff.drawing - 65/20</name>
</properties>
<properties>
 <name>met1.pin - 68/16</name>
 <name>met1.pin - 99/99</name>
</properties>
<name>met1.label - 68/5</name>
<name>met2.pin - 69-16</name>
<name>met2 - 69/20</name>
<name>li1.label - 67/x</name>
'''


def test_layer_map():
    found = layer_map(LYP)
    assert found["diff.drawing"] == (65, 20)
    assert found["met1.pin"] == (68, 16)              # the first entry wins
    assert found["met1.label"] == (68, 5)
    # garbled entries are not read
    assert "met2.pin" not in found
    assert "met2" not in found
    assert "li1.label" not in found
    assert len(found) == 3
