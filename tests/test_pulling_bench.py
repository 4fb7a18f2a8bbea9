# ---------------------------------------------------------------------------
# test_pulling_bench.py -- pulling bench script and its long forms
# ---------------------------------------------------------------------------

from __future__ import annotations

import functools
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from bfd.measure import MeasureError
from bfd.trim import SHORT_CODES

ROOT   = Path(__file__).resolve().parent.parent
LIMIT  = 0.05                       # the lock_range row, in %
VDD    = 1.8
PERIOD = 1e-9                       # s, ring B
RAMP   = 60e-12                     # s, synthetic edges
SAMPLE = 10e-12                     # s
NODES  = list(range(1, 16))


def load(name: str):
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("pulling")
long_form = load("pulling_long")


# ---------------------------------------------------------------------------
# Synthetic run of the pair
# ---------------------------------------------------------------------------

def cycle_counts(times: np.ndarray, start: float, detuning: float, lock: float,
                 harmonic: int = 15) -> tuple[np.ndarray, np.ndarray]:
    """Cycles of ring A and ring B; from start the beat phase follows Adler
    with a pull of the given harmonic on ring A."""
    slip = detuning / (1 - detuning)
    cycles_b = times / PERIOD
    phase = np.zeros_like(times)
    dn = 1.0 / 50
    k = np.searchsorted(times, start)
    phase[:k] = slip * cycles_b[:k]
    phi = phase[k - 1]
    step = cycles_b[1] - cycles_b[0]
    substeps = max(1, round(step / dn))
    for i in range(k, times.size):
        for _ in range(substeps):
            rate = slip + lock * math.sin(2 * math.pi * harmonic * phi + 0.4)
            phi += rate * step / substeps
        phase[i] = phi
    return cycles_b + phase, cycles_b


def waveform(cycles: np.ndarray, offset: float) -> np.ndarray:
    """Trapezoid wave that crosses mid-supply rising at whole cycles plus
    offset and falling half a cycle later."""
    ramp = RAMP / PERIOD
    fraction = (cycles - offset + 0.5 * ramp) % 1.0
    up = np.clip(fraction / ramp, 0.0, 1.0)
    down = np.clip((fraction - 0.5) / ramp, 0.0, 1.0)
    return VDD * (up - down)


@functools.lru_cache(maxsize=None)
def cached_run(lock: float, detuning: float, record_periods: int, harmonic: int):
    return synthetic_columns(lock, detuning, record_periods, harmonic)


def synthetic_run(lock: float, detuning: float = 0.02, record_periods: int = 62,
                  harmonic: int = 15) -> tuple[dict, "bench.Schedule"]:
    columns, schedule = cached_run(lock, detuning, record_periods, harmonic)
    return {name: list(values) for name, values in columns.items()}, schedule


def synthetic_columns(lock: float, detuning: float, record_periods: int,
                      harmonic: int) -> tuple[dict, "bench.Schedule"]:
    b_alone = (5 * PERIOD, 10 * PERIOD)
    a_alone = (12 * PERIOD, 17 * PERIOD)
    first = 20 * PERIOD
    last = first + record_periods * PERIOD
    schedule = bench.Schedule(b_alone, a_alone, 11 * PERIOD, 18 * PERIOD, (first, last),
                              last + PERIOD)
    times = np.arange(0.0, schedule.stop + SAMPLE, SAMPLE)
    cycles_a, cycles_b = cycle_counts(times, first - 2 * PERIOD, detuning, lock, harmonic)
    columns = {"time": list(times),
               "v(osc_a)": list(waveform(cycles_a, 0.0)),
               "v(osc_b)": list(waveform(cycles_b, 0.0)),
               "i(vload)": [0.4e-3] * times.size}
    for ring, cycles in (("a", cycles_a), ("b", cycles_b)):
        for node in NODES:
            columns[f"v(xdut.{ring}_n{node})"] = list(waveform(cycles, 0.3 + node / 31))
    return columns, schedule


# ---------------------------------------------------------------------------
# Reading of the pair
# ---------------------------------------------------------------------------

def test_reading_of_a_pulled_pair():
    columns, schedule = synthetic_run(0.0002)
    reading = bench.read_pair(columns, NODES, VDD, schedule)
    assert reading.lock_pct == pytest.approx(0.02, rel=0.03)
    assert reading.alone_pct == pytest.approx(2.0, abs=1e-4)
    assert reading.fitted_pct == pytest.approx(2.0, abs=2e-3)
    assert reading.amplitudes["15"] == pytest.approx(0.02, rel=0.03)
    assert reading.load_ma == pytest.approx(0.4)
    assert set(reading.counts) <= {48, 49, 50}
    assert reading.adler_count == pytest.approx(1 / math.sqrt(0.02**2 - 0.0002**2) - 1,
                                                rel=1e-3)


@pytest.mark.parametrize("lock, passes", [(0.97 * LIMIT / 100, True),
                                          (1.02 * LIMIT / 100, False)])
def test_bench_prints_a_lock_range_just_inside_and_just_past_the_limit(lock, passes):
    columns, schedule = synthetic_run(lock)
    reading = bench.read_pair(columns, NODES, VDD, schedule)
    assert (reading.lock_pct <= LIMIT) == passes


def test_a_record_short_of_one_beat_prints_the_detuning_as_the_lock_range():
    columns, schedule = synthetic_run(0.0002, record_periods=40)
    reading = bench.read_pair(columns, NODES, VDD, schedule)
    assert reading.fitted_pct is None
    assert reading.lock_pct == pytest.approx(2.0, abs=1e-3)
    assert "fewer than 1" in reading.note
    names = [name for name, _ in bench.figures(reading)]
    assert "detuning_fit_pct" not in names and names[0] == "lock_pct"


def test_figures_name_every_fitted_harmonic():
    columns, schedule = synthetic_run(0.0001)
    names = [name for name, _ in bench.figures(bench.read_pair(columns, NODES, VDD, schedule))]
    for harmonic in (1, 2, 15, 30, 45):
        assert f"pull_h{harmonic}_pct" in names


def test_a_ring_that_stops_fails_the_reading():
    columns, schedule = synthetic_run(0.0001)
    half = len(columns["time"]) // 2
    columns["v(xdut.a_n7)"] = columns["v(xdut.a_n7)"][:half] + [0.0] * (len(columns["time"])
                                                                          - half)
    with pytest.raises(MeasureError, match="node n7"):
        bench.read_pair(columns, NODES, VDD, schedule)


# ---------------------------------------------------------------------------
# Schedule, decks and files
# ---------------------------------------------------------------------------

def test_plan_runs_b_alone_then_a_alone_then_the_pair():
    schedule = bench.plan(10e-9, 10e-9, 6.3e-9, 6.4e-9, 0.019)
    assert schedule.b_alone[0] < schedule.b_alone[1] == schedule.b_off
    assert schedule.b_off < schedule.a_alone[0] < schedule.a_alone[1] == schedule.pair_on
    assert schedule.pair_on < schedule.record[0] < schedule.record[1] < schedule.stop
    periods = (schedule.record[1] - schedule.record[0]) / 6.4e-9
    assert periods >= bench.MARGIN * (1 / 0.019 - 1)


def test_plan_delays_ring_b_without_moving_the_alone_readings():
    plain = bench.plan(10e-9, 10e-9, 6.3e-9, 6.4e-9, 0.019)
    later = bench.plan(10e-9, 10e-9, 6.3e-9, 6.4e-9, 0.019, delay=2e-9)
    assert later.a_alone == plain.a_alone
    assert later.pair_on == pytest.approx(plain.pair_on + 2e-9)
    assert later.record[0] == pytest.approx(plain.record[0] + 2e-9)


@pytest.mark.parametrize("detuning", [0.0, -0.01, 0.6])
def test_plan_refuses_a_pilot_that_does_not_make_ring_a_faster(detuning):
    with pytest.raises(MeasureError):
        bench.plan(10e-9, 10e-9, 6.3e-9, 6.4e-9, detuning)


def test_enables_step_at_the_schedule():
    enables = bench.plan(10e-9, 10e-9, 6.3e-9, 6.4e-9, 0.019).enables()
    assert enables["enable_b"].count("{vdd}") == 3
    assert enables["enable_a"].count("{vdd}") == 1
    assert enables["load_en"].startswith("pwl(0 0 ")


def test_deck_holds_the_stand_in_load_and_the_codes(tmp_path):
    text = bench.deck("t", "h.spice", "c.spice", {"enable_a": "0"}, (0, 48), "20p", 1e-7,
                      "d.txt", ["v(osc_a)"])
    assert "Cload  s3      vss     " + bench.LOAD_CAP in text
    assert "Vcb4   code_b4  0       {vdd}" in text and "Vcb0   code_b0  0       0" in text
    assert "save v(osc_a)" in text and "tran 20p 100.001n 0 20p" in text


def test_stage_nodes_are_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X1 a_n1 a_n2 a_n3 vss n\nX2 b_n1 b_n2 b_n3 vss n\nX3 xa_n9 q\n")
    assert bench.stage_nodes(str(netlist)) == [1, 2, 3]
    netlist.write_text("X1 a_n1 a_n2 a_n3 vss n\nX2 b_n1 b_n2 vss n\n")
    with pytest.raises(MeasureError, match="stage nodes"):
        bench.stage_nodes(str(netlist))
    with pytest.raises(MeasureError, match="missing"):
        bench.stage_nodes(str(tmp_path / "none.spice"))


def test_waveforms_refuse_a_missing_column_and_a_short_record(tmp_path):
    path = tmp_path / "pulling.txt"
    path.write_text(" time v(osc_a)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(MeasureError, match="header"):
        bench.waveforms(path, ["v(osc_a)", "v(osc_b)"], 1e-9)
    with pytest.raises(MeasureError, match="before"):
        bench.waveforms(path, ["v(osc_a)"], 2e-9)


def test_mean_period_needs_the_alone_periods():
    with pytest.raises(MeasureError, match="alone"):
        bench.mean_period([1e-9, 2e-9], "a", (0.0, 3e-9))
    assert bench.mean_period([1e-9, 2e-9, 3e-9, 4e-9], "a", (0.0, 5e-9)) == pytest.approx(1e-9)


def test_mean_current_of_a_steady_load():
    columns = {"time": [0.0, 1e-9, 2e-9, 3e-9], "i(vload)": [1e-3, 1e-3, 3e-3, 3e-3]}
    assert bench.mean_value(columns["time"], columns["i(vload)"], 0.0, 3e-9) == \
        pytest.approx(2e-3)


def test_bench_refuses_an_incomplete_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "incomplete environment" in capsys.readouterr().err


def test_again_refuses_a_folder_without_a_run(tmp_path, capsys):
    assert bench.main(["--again", str(tmp_path)]) == 1
    assert "no earlier run" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Long forms
# ---------------------------------------------------------------------------

def test_pointer_codes_follow_the_loop():
    assert long_form.pointer_codes(0) == (0, 63)
    assert long_form.pointer_codes(63) == (63, 63)
    assert long_form.pointer_codes(64) == (63, 62)
    assert long_form.pointer_codes(126) == (63, 0)


class LinearModel:
    def __init__(self, base: float, step: float):
        self.base, self.step = base, step

    def period(self, code: int) -> float:
        return self.base * (1 + self.step * code)


@pytest.mark.parametrize("mismatch", [0.002, -0.002])
def test_lock_pointer_is_the_first_count_of_272_for_either_sign_of_mismatch(mismatch):
    models = {"a": LinearModel(6.3e-9 * (1 - mismatch), 0.0004), "b": LinearModel(6.3e-9, 0.0004)}
    pointer, delta_mu, count = long_form.lock_pointer(models, 0.0001, 272)
    assert count >= 272
    code_a, code_b = long_form.pointer_codes(pointer - 1)
    before = (models["b"].period(code_b) - models["a"].period(code_a)) / models["b"].period(code_b)
    assert 1 / math.sqrt(before**2 - 0.0001**2) - 1 < 272


@pytest.mark.parametrize("threshold", [450, 480, 560])
def test_nearest_pointer_lies_nearest_the_count_on_either_side(threshold):
    models = {"a": LinearModel(6.3e-9, 0.0004), "b": LinearModel(6.3e-9, 0.0004)}
    first, _, first_count = long_form.lock_pointer(models, 0.0001, threshold)
    code_a, code_b = long_form.pointer_codes(first - 1)
    period_b = models["b"].period(code_b)
    delta_mu = (period_b - models["a"].period(code_a)) / period_b
    before = 1 / math.sqrt(delta_mu**2 - 0.0001**2) - 1
    pointer, _, count = long_form.lock_pointer(models, 0.0001, threshold, nearest=True)
    expected = first if abs(first_count - threshold) <= abs(before - threshold) else first - 1
    assert pointer == expected
    assert count == pytest.approx(first_count if expected == first else before)


def test_lock_pointer_fails_where_no_pointer_reaches_the_threshold():
    models = {"a": LinearModel(6.0e-9, 0.0004), "b": LinearModel(6.3e-9, 0.0)}
    with pytest.raises(MeasureError, match="no pointer"):
        long_form.lock_pointer(models, 0.0001, 272)


@pytest.mark.parametrize("text", ["", "{", '{"reading": {}}',
                                  '{"reading": {"lock_pct": 0.01, "fitted_pct": null}, '
                                  '"step": "20p", "codes": [0, 48]}'])
def test_pulling_short_refuses_a_garbled_reading(tmp_path, text):
    (tmp_path / bench.READINGS).write_text(text)
    with pytest.raises(MeasureError):
        long_form.pulling_short(tmp_path)


def test_pulling_short_refuses_a_missing_reading(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        long_form.pulling_short(tmp_path)


def test_trim_models_need_every_short_code_of_both_rings(tmp_path):
    periods = {str(code): 6e-9 * (1 + 0.0004 * code) for code in SHORT_CODES}
    (tmp_path / "trim_readings.json").write_text(json.dumps({"periods_s": {"a": periods}}))
    with pytest.raises(MeasureError, match="both rings"):
        long_form.trim_models(tmp_path)
    (tmp_path / "trim_readings.json").write_text(json.dumps(
        {"periods_s": {"a": periods, "b": periods}}))
    models = long_form.trim_models(tmp_path)
    assert models["a"].period(5) == pytest.approx(6e-9 * (1 + 0.002), rel=1e-6)


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'ring_freq'\nmax = 600\n",
                                  "[[spec]]\nname = 'lock_range'\n"])
def test_row_limit_refuses_a_limits_file_without_the_row(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        long_form.row_limit(str(path))


def test_row_limit_reads_the_locked_limit():
    assert long_form.row_limit(str(ROOT / "signoff" / "bfd_sky130.limits.toml")) == LIMIT
