# ---------------------------------------------------------------------------
# test_spec.py -- the specification loader and the build command's refusals
# ---------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import pytest

from bfd.cli import GENERATOR, main
from bfd.spec import Spec, SpecError, load_spec, parse_spec

ROOT       = Path(__file__).resolve().parent.parent
SPEC       = ROOT / "specs" / "sky130.toml"
SPEC_CASES = ROOT / "tests" / "cases" / "spec"


def case(name: str) -> str:
    path = SPEC_CASES / f"{name}.toml"
    assert path.is_file(), f"test input {path} is missing"
    return str(path)


# ---------------------------------------------------------------------------
# The project's own specification
# ---------------------------------------------------------------------------

def test_good_spec_values():
    spec = load_spec(SPEC)
    assert isinstance(spec, Spec)
    assert spec.kit == "sky130"
    assert spec.supply.nominal_v == 1.8
    assert spec.supply.tolerance_pct == 10
    assert spec.supply.low_v == pytest.approx(1.62)
    assert spec.supply.high_v == pytest.approx(1.98)
    assert (spec.temperature.min_c, spec.temperature.max_c) == (-40, 125)
    assert (spec.count.lock_threshold, spec.count.window_min, spec.count.window_max) == \
        (272, 200, 500)
    assert (spec.ring.stages, spec.ring.min_stages, spec.ring.max_stages) == (15, 5, 15)


def test_good_spec_types():
    spec = load_spec(SPEC)
    for value in (spec.supply.nominal_v, spec.supply.tolerance_pct,
                  spec.temperature.min_c, spec.temperature.max_c):
        assert type(value) is float
    for value in (spec.count.lock_threshold, spec.count.window_min, spec.count.window_max,
                  spec.ring.stages, spec.ring.min_stages, spec.ring.max_stages):
        assert type(value) is int


def test_parse_spec_matches_load_spec():
    assert parse_spec(SPEC.read_text(encoding="utf-8")) == load_spec(SPEC)


# ---------------------------------------------------------------------------
# Accepted edge cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, attribute, expected", [
    ("stages_at_min",         "ring.stages",          5),
    ("stages_at_max",         "ring.stages",          15),
    ("lock_above_window_min", "count.lock_threshold", 201),
    ("lock_below_window_max", "count.lock_threshold", 499),
])
def test_accepted(name, attribute, expected):
    spec = load_spec(case(name))
    table, field = attribute.split(".")
    assert getattr(getattr(spec, table), field) == expected


# ---------------------------------------------------------------------------
# Refusals: every one a SpecError that names its field
# ---------------------------------------------------------------------------

REFUSALS = [
    # kit
    ("kit_unknown",               "kit"),
    ("kit_missing",               "kit"),
    ("kit_not_string",            "kit"),
    # missing tables and fields
    ("supply_missing",            "supply"),
    ("supply_not_table",          "supply"),
    ("nominal_v_missing",         "supply.nominal_v"),
    ("ring_stages_missing",       "ring.stages"),
    ("ring_missing",              "ring"),
    ("empty",                     "kit"),
    # wrong types
    ("nominal_v_string",          "supply.nominal_v"),
    ("window_max_string",         "count.window_max"),
    ("nominal_v_boolean",         "supply.nominal_v"),
    ("stages_boolean",            "ring.stages"),
    ("stages_float",              "ring.stages"),
    ("lock_threshold_float",      "count.lock_threshold"),
    ("min_c_date",                "temperature.min_c"),
    # not TOML, not text
    ("garbled",                   "(file)"),
    ("duplicate_key",             "(file)"),
    ("not_utf8",                  "(file)"),
    # stage counts
    ("stages_even",               "ring.stages"),
    ("stages_below_min",          "ring.stages"),
    ("stages_above_max",          "ring.stages"),
    ("min_stages_below_three",    "ring.min_stages"),
    ("min_stages_above_max",      "ring.min_stages"),
    # count window
    ("lock_at_window_min",        "count.lock_threshold"),
    ("lock_at_window_max",        "count.lock_threshold"),
    ("window_min_equal_max",      "count.window_min"),
    ("window_min_above_max",      "count.window_min"),
    ("window_min_zero",           "count.window_min"),
    # supply and temperature values
    ("nominal_v_zero",            "supply.nominal_v"),
    ("nominal_v_negative",        "supply.nominal_v"),
    ("tolerance_zero",            "supply.tolerance_pct"),
    ("tolerance_fifty",           "supply.tolerance_pct"),
    ("temperature_min_equal_max", "temperature.min_c"),
    # non-finite numbers
    ("nominal_v_nan",             "supply.nominal_v"),
    ("nominal_v_inf",             "supply.nominal_v"),
    ("tolerance_nan",             "supply.tolerance_pct"),
    ("max_c_minus_inf",           "temperature.max_c"),
    ("stages_nan",                "ring.stages"),
    # extra fields
    ("extra_top_field",           "name"),
    ("extra_table",               "sizing"),
    ("extra_ring_field",          "ring.fingers"),
    ("extra_supply_field",        "supply.nominal"),
]


@pytest.mark.parametrize("name, field", REFUSALS, ids=[name for name, _ in REFUSALS])
def test_refused(name, field):
    with pytest.raises(SpecError) as caught:
        load_spec(case(name))
    error = caught.value
    assert error.field == field, str(error)
    assert error.source == case(name)
    assert error.reason
    assert str(error) == f"{error.source}: {field}: {error.reason}"


def test_refusal_names_the_given_source():
    text = (SPEC_CASES / "stages_even.toml").read_text(encoding="utf-8")
    with pytest.raises(SpecError) as caught:
        parse_spec(text, "inline")
    assert (caught.value.source, caught.value.field) == ("inline", "ring.stages")
    assert "14" in caught.value.reason


def test_unknown_kit_lists_known_kits():
    with pytest.raises(SpecError) as caught:
        load_spec(case("kit_unknown"))
    assert "nokit" in caught.value.reason
    assert "known kits: sky130" in caught.value.reason


def test_window_max_past_counter_names_window_max():
    with pytest.raises(SpecError) as caught:
        load_spec(case("window_max_past_counter"))
    assert caught.value.field == "count.window_max"


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    assert (caught.value.source, caught.value.field) == (str(path), "(file)")
    assert "cannot be read" in caught.value.reason


def test_unreadable_file(tmp_path):
    # a folder stands in for a file that cannot be read, whoever runs the tests
    with pytest.raises(SpecError) as caught:
        load_spec(tmp_path)
    assert caught.value.field == "(file)"
    assert "cannot be read" in caught.value.reason


def test_kit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpecError) as caught:
        load_spec(SPEC)
    assert caught.value.field == "kit"
    assert "PDK_ROOT" in caught.value.reason


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, field", [
    ("kit_unknown",      "kit"),
    ("garbled",          "(file)"),
    ("stages_even",      "ring.stages"),
    ("stages_above_max", "ring.stages"),
    ("nominal_v_nan",    "supply.nominal_v"),
    ("extra_ring_field", "ring.fingers"),
])
def test_cli_refuses_bad_spec(tmp_path, capsys, name, field):
    out = tmp_path / "out"
    out.mkdir()
    assert main(["build", case(name), "--out", str(out)]) == 2
    assert list(out.iterdir()) == []
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("bfd: ")
    assert f": {field}: " in captured.err


def test_cli_refuses_missing_spec(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["build", str(tmp_path / "absent.toml"), "--out", str(out)]) == 2
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []
    assert ": (file): " in capsys.readouterr().err


def test_cli_good_build(tmp_path, capsys, osc):
    from bfd.views.lef import lef_text
    from bfd.views.spice import spice_text

    assert main(["build", str(SPEC), "--out", str(tmp_path)]) == 0
    assert [p.name for p in tmp_path.iterdir()] == ["sky130"]
    folder = tmp_path / "sky130"
    written = {p.name for p in folder.iterdir()}
    assert {"bfd_osc.gds", "bfd_osc.lef", "bfd_osc.spice"} <= written
    for item in folder.iterdir():
        # no staging folder is left behind, and nothing is empty
        assert item.is_file() and item.stat().st_size > 0, item.name
    assert (folder / "bfd_osc.spice").read_text() == spice_text(osc, GENERATOR)
    assert (folder / "bfd_osc.lef").read_text() == lef_text(osc, GENERATOR)
    assert capsys.readouterr().out == f"bfd: wrote {folder}\n"


def test_cli_spec_at_min_stages_builds_or_is_refused(tmp_path):
    out = tmp_path / "out"
    code = main(["build", case("stages_at_min"), "--out", str(out)])
    if code == 0:
        assert (out / "sky130" / "bfd_osc.spice").is_file()
    else:
        assert code == 2
        assert not out.exists()
