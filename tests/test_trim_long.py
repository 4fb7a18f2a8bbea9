# ---------------------------------------------------------------------------
# test_trim_long.py -- reports of the trim bench's long forms, from saved
# readings (no ngspice run)
# ---------------------------------------------------------------------------

from __future__ import annotations

import importlib.util
import json
import sys
from pathlib import Path

import pytest

from bfd.measure import MeasureError
from bfd.trim import ALL_CODES, SHORT_CODES

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bfd_sky130.limits.toml"

PERIOD = 6.0e-9
UNIT   = 0.0004
KAPPA  = -0.2
LEAST  = 0.02                       # % of the specification's trim_step
BOUND  = 0.1 * LEAST                # a tenth of it, in % points


def load_long():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("trim_long", ROOT / "benches" / "trim_long.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


long_form = load_long()


def periods(codes, extra: dict[int, float] | None = None) -> dict[int, float]:
    """A compressed binary bank, with an extra relative period where given."""
    result = {}
    for code in codes:
        added = UNIT * code
        result[code] = PERIOD * (1 + added + KAPPA * added * added) \
            * (1 + (extra or {}).get(code, 0.0))
    return result


def both(codes, extra_a=None, extra_b=None) -> dict[str, dict[int, float]]:
    return {"a": periods(codes, extra_a), "b": periods(codes, extra_b)}


def write_short(root: Path, corner: str = "tt", step: str = "10p",
                readings: dict | None = None, **changes) -> Path:
    """A run folder of the short form, laid out as signoff sim leaves it."""
    folder = root / "spec" / "trim" / corner
    folder.mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "header.spice").write_text(f"* {corner}\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* cells\n")
    facts = {"codes": "short", "step": step, "stalled": {},
             "periods_s": {ring: {str(c): v for c, v in by_code.items()}
                           for ring, by_code in (readings or both(SHORT_CODES)).items()}}
    facts.update(changes)
    (folder / "trim_readings.json").write_text(json.dumps(facts))
    return folder


def write_long(work: Path, codes, step: str, readings: dict | None = None) -> None:
    work.mkdir(parents=True, exist_ok=True)
    run = {"commit": "test", "date": "2026-12-24", "step": step, "wall_s": 1.0, "core_s": 2.0}
    (work / "readings.json").write_text(json.dumps(
        {"run": run, "periods_s": {ring: {str(c): v for c, v in by_code.items()}
                                   for ring, by_code in (readings or both(codes)).items()}}))


def report(tmp_path: Path, kind: str, short: Path, work: Path) -> str:
    out = tmp_path / "report.txt"
    code = long_form.main([kind, str(short), str(work), str(out), "--limits", str(LIMITS),
                           "--again"])
    assert code == 0
    return out.read_text()


# ---------------------------------------------------------------------------
# Reports from saved readings
# ---------------------------------------------------------------------------

def test_sweep_of_the_same_bank_agrees(tmp_path):
    short = write_short(tmp_path / "sim")
    write_long(tmp_path / "work", ALL_CODES, "10p")
    text = report(tmp_path, "sweep", short, tmp_path / "work")
    assert "within a tenth of the least step" in text
    assert "+0.00000" in text


@pytest.mark.parametrize("size, verdict", [(0.9, "within"), (1.1, "PAST")])
def test_sweep_difference_just_inside_and_just_past_a_tenth(tmp_path, size, verdict):
    # A longer period at code 45 alone moves the measured steps 44 and 45
    relative = size * BOUND / 100
    long = both(ALL_CODES, extra_a={45: relative})
    short = write_short(tmp_path / "sim")
    write_long(tmp_path / "work", ALL_CODES, "10p", long)
    text = report(tmp_path, "sweep", short, tmp_path / "work")
    assert f"{verdict} a tenth of the least step" in text


@pytest.mark.parametrize("ring, other", [("a", "b"), ("b", "a")])
def test_sweep_names_the_ring_and_code_of_the_largest_difference(tmp_path, ring, other):
    long = {ring: periods(ALL_CODES, {20: 3e-6}), other: periods(ALL_CODES, {40: 1e-6})}
    short = write_short(tmp_path / "sim")
    write_long(tmp_path / "work", ALL_CODES, "10p", long)
    text = report(tmp_path, "sweep", short, tmp_path / "work")
    line = next(row for row in text.splitlines()
                if row.startswith(ring.upper()) and "with compression" in row)
    assert line.split()[-1] in ("19", "20")
    assert "0.00030 % points" in text


@pytest.mark.parametrize("size, verdict", [(0.9, "within"), (1.1, "PAST")])
def test_timestep_difference_just_inside_and_just_past_a_tenth(tmp_path, size, verdict):
    # The one-bit reading of bit 0 moves the computed step of every even code
    fine = both(SHORT_CODES, extra_b={1: size * BOUND / 100})
    short = write_short(tmp_path / "sim")
    write_long(tmp_path / "work", SHORT_CODES, "5p", fine)
    text = report(tmp_path, "timestep", short, tmp_path / "work")
    assert "the short form at 5p, against the short form at 10p" in text
    assert f"{verdict} a tenth of the least step" in text


def test_coarse_run_is_set_against_the_short_form(tmp_path):
    coarse = both(SHORT_CODES, extra_a={1: 1.5 * BOUND / 100})
    short = write_short(tmp_path / "sim")
    write_long(tmp_path / "work", SHORT_CODES, "20p", coarse)
    text = report(tmp_path, "coarse", short, tmp_path / "work")
    assert "the short form at 20p, against the short form at 10p" in text
    assert "PAST a tenth of the least step" in text


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def run(tmp_path: Path, kind: str, short: Path, work: Path) -> int:
    return long_form.main([kind, str(short), str(work), str(tmp_path / "report.txt"),
                           "--limits", str(LIMITS), "--again"])


def test_missing_short_form_fails(tmp_path, capsys):
    assert run(tmp_path, "sweep", tmp_path / "none", tmp_path / "work") == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_short_form_fails(tmp_path, capsys):
    short = write_short(tmp_path / "sim")
    (short / "trim_readings.json").write_text("{ not json")
    assert run(tmp_path, "sweep", short, tmp_path / "work") == 1
    assert "not JSON" in capsys.readouterr().err


@pytest.mark.parametrize("changes", [{"codes": "all"}, {"stalled": {"a": "no edge"}}])
def test_short_form_of_another_kind_fails(tmp_path, changes):
    short = write_short(tmp_path / "sim", **changes)
    assert run(tmp_path, "sweep", short, tmp_path / "work") == 1


def test_short_form_missing_a_code_fails(tmp_path):
    readings = both(SHORT_CODES)
    del readings["b"][56]
    short = write_short(tmp_path / "sim", readings=readings)
    assert run(tmp_path, "sweep", short, tmp_path / "work") == 1


def test_header_without_supply_fails(tmp_path, capsys):
    short = write_short(tmp_path / "sim")
    (short / "header.spice").write_text("* tt\n")
    write_long(tmp_path / "work", ALL_CODES, "10p")
    assert run(tmp_path, "sweep", short, tmp_path / "work") == 1
    assert "no .param vdd" in capsys.readouterr().err


def test_earlier_run_of_another_step_fails(tmp_path, capsys):
    short = write_short(tmp_path / "sim")
    write_long(tmp_path / "work", SHORT_CODES, "10p")
    assert run(tmp_path, "timestep", short, tmp_path / "work") == 1
    assert "other codes or step" in capsys.readouterr().err


def test_earlier_run_missing_fails(tmp_path, capsys):
    short = write_short(tmp_path / "sim")
    assert run(tmp_path, "sweep", short, tmp_path / "work") == 1
    assert "no earlier run" in capsys.readouterr().err


@pytest.mark.parametrize("step", ["10", "10n", "xp"])
def test_time_step_not_in_ps_fails(step):
    with pytest.raises(MeasureError):
        long_form.scaled(step, 0.5)


def test_time_step_scaling():
    assert long_form.scaled("10p", 0.5) == "5p"
    assert long_form.scaled("10p", 2.0) == "20p"
