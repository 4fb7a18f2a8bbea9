# ---------------------------------------------------------------------------
# test_trim.py -- trim schedule, superposition, steps and the trim bench
# ---------------------------------------------------------------------------

from __future__ import annotations

import importlib.util
import math
from pathlib import Path

import pytest

from bfd.cells.ring import bank_assignment
from bfd.measure import MeasureError, rising_edges
from bfd.trim import (ALL_CODES, SHORT_CODES, RingStalled, SuperpositionError, Window,
                      bit_points, bit_weights, check_superposition, composed_period,
                      fit_model, largest_difference, least_step_pct, measured_steps_pct,
                      monotonic, residuals_pct, schedule, steps_pct, window_periods)

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "trim"
LIMITS = ROOT / "signoff" / "bfd_sky130.limits.toml"

VDD      = 1.8
PERIOD   = 6.0e-9                   # s, code 0
UNIT     = 0.0004                   # relative weight of bit 0
RAMP     = 200e-12                  # s, rise of the synthetic ring output
SAMPLE   = 40e-12                   # s, samples on a synthetic rise
SETTLE   = 0.75 * PERIOD
DWELL    = 3.0 * PERIOD


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# ---------------------------------------------------------------------------
# Synthetic periods and ring outputs
# ---------------------------------------------------------------------------

def binary_periods(weights: list[float], codes=ALL_CODES, base: float = PERIOD,
                   extra: dict[int, float] | None = None) -> dict[int, float]:
    """Periods of codes whose bits add the given relative weights, plus an
    extra relative period where given."""
    extra = extra or {}
    return {code: base * (1 + sum(w for bit, w in enumerate(weights) if (code >> bit) & 1)
                          + extra.get(code, 0.0))
            for code in codes}


def compressed_periods(weights: list[float], kappa: float, codes=SHORT_CODES,
                       base: float = PERIOD) -> dict[int, float]:
    """Periods of a bank whose added period S is compressed by kappa S**2."""
    periods = {}
    for code in codes:
        added = sum(w for bit, w in enumerate(weights) if (code >> bit) & 1)
        periods[code] = base * (1 + added + kappa * added * added)
    return periods


def unit_weights(unit: float = UNIT) -> list[float]:
    return [unit * 2 ** bit for bit in range(6)]


def ring_output(edges: list[float], stop: float) -> list[tuple[float, float]]:
    """Trapezoid wave that crosses mid-supply rising at the given times; each
    rise is sampled every 40 ps, so the four samples around a crossing all lie
    on the ramp."""
    rows = [(0.0, 0.0)]
    half = RAMP / 2
    for index, edge in enumerate(edges):
        offsets = [-half + k * SAMPLE for k in range(round(RAMP / SAMPLE) + 1)]
        rows += [(edge + offset, VDD * (offset + half) / RAMP) for offset in offsets]
        fall = edge + 0.5 * (edges[index + 1] - edge if index + 1 < len(edges) else PERIOD)
        rows += [(fall - half, VDD), (fall + half, 0.0)]
    rows.append((stop, 0.0))
    return rows


def wrdata(rows: list[tuple[float, float]], name: str) -> str:
    lines = ["".join(f" {column:<19}" for column in ("time", name))]
    lines += ["".join(f"{value: .12e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def edges_for(periods: dict[int, float], windows: list[Window]) -> list[float]:
    """Rising edges that give each window its code's period from the first
    edge after its settling time on."""
    edges = [windows[0].start - 0.5 * PERIOD]
    for window in windows:
        period = periods[window.code]
        while edges[-1] < window.stop - period:
            edges.append(edges[-1] + period)
    return edges


def case_windows(codes=SHORT_CODES) -> list[Window]:
    return schedule(list(codes), 2 * PERIOD, [DWELL] * len(codes))


def write_case(folder: Path, ring: str, periods: dict[int, float],
               windows: list[Window]) -> Path:
    edges = edges_for(periods, windows)
    path = folder / ring / f"trim_{ring}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(wrdata(ring_output(edges, windows[-1].stop + PERIOD), f"v(osc_{ring})"))
    return path


GOOD = {"a": binary_periods(unit_weights(), SHORT_CODES),
        "b": binary_periods(unit_weights(1.1 * UNIT), SHORT_CODES)}


def test_good_case_files_are_the_generator_output(tmp_path):
    for ring, periods in GOOD.items():
        written = write_case(tmp_path, ring, periods, case_windows())
        committed = CASES / "good" / ring / f"trim_{ring}.txt"
        assert committed.read_text() == written.read_text()


# ---------------------------------------------------------------------------
# Schedule and code sources
# ---------------------------------------------------------------------------

def test_schedule_places_windows_back_to_back():
    windows = schedule([0, 1, 3], 10e-9, [5e-9, 6e-9, 7e-9])
    assert [(w.code, w.start, w.stop) for w in windows] == [
        (0, pytest.approx(10e-9), pytest.approx(15e-9)),
        (1, pytest.approx(15e-9), pytest.approx(21e-9)),
        (3, pytest.approx(21e-9), pytest.approx(28e-9))]


@pytest.mark.parametrize("codes, dwells", [
    ([0, 1], [5e-9]),
    ([0, 0], [5e-9, 5e-9]),
    ([0, 64], [5e-9, 5e-9]),
    ([0, -1], [5e-9, 5e-9]),
    ([0, 1.0], [5e-9, 5e-9]),
    ([0, True], [5e-9, 5e-9]),
    ([0, 1], [5e-9, 0.0]),
    ([0, 1], [5e-9, math.nan]),
])
def test_schedule_refuses_bad_codes_and_dwells(codes, dwells):
    with pytest.raises(MeasureError):
        schedule(codes, 0.0, dwells)


def flat(points: list[tuple[float, float]]) -> list[float]:
    return [value for point in points for value in point]


def test_bit_points_follow_each_bit_of_the_schedule():
    windows = schedule([0, 1, 2, 3], 10e-9, [5e-9] * 4)
    assert flat(bit_points(windows, 0, 1.8, 50e-12)) == pytest.approx(flat([
        (0.0, 0.0), (15e-9, 0.0), (15e-9 + 50e-12, 1.8), (20e-9, 1.8),
        (20e-9 + 50e-12, 0.0), (25e-9, 0.0), (25e-9 + 50e-12, 1.8)]))
    assert flat(bit_points(windows, 1, 1.8, 50e-12)) == pytest.approx(flat([
        (0.0, 0.0), (20e-9, 0.0), (20e-9 + 50e-12, 1.8)]))
    assert bit_points(windows, 5, 1.8, 50e-12) == [(0.0, 0.0)]


# ---------------------------------------------------------------------------
# Readings from edges
# ---------------------------------------------------------------------------

def test_window_periods_read_one_period_after_the_settling_time():
    windows = case_windows()
    periods = GOOD["a"]
    readings = window_periods(edges_for(periods, windows), windows, SETTLE)
    for code in SHORT_CODES:
        assert readings[code] == pytest.approx(periods[code], rel=1e-12)


def test_window_periods_skip_the_period_that_spans_the_change():
    windows = schedule([0, 63], 0.0, [3 * PERIOD, 3 * PERIOD])
    edges = [0.2e-9 + k * PERIOD for k in range(3)]
    edges += [edges[-1] + 7e-9, edges[-1] + 7e-9 + 6.1e-9, edges[-1] + 7e-9 + 12.2e-9]
    readings = window_periods(edges, windows, SETTLE)
    assert readings[63] == pytest.approx(6.1e-9)


def test_window_periods_call_a_ring_without_edges_stalled():
    windows = case_windows()
    edges = [w for w in edges_for(GOOD["a"], windows) if w < windows[3].start]
    with pytest.raises(RingStalled, match="code 3"):
        window_periods(edges, windows, SETTLE)


def test_window_periods_refuse_a_dwell_too_short():
    windows = schedule([0, 1], 0.0, [1.5 * PERIOD, 1.5 * PERIOD])
    edges = [0.1e-9 + k * PERIOD for k in range(6)]
    with pytest.raises(MeasureError, match="dwell is too short"):
        window_periods(edges, windows, SETTLE)


# ---------------------------------------------------------------------------
# Bit weights, residuals and steps
# ---------------------------------------------------------------------------

def test_bit_weights_and_composed_periods():
    periods = GOOD["a"]
    weights = bit_weights(periods)
    for bit, weight in enumerate(weights):
        assert weight == pytest.approx(PERIOD * UNIT * 2 ** bit, rel=1e-9)
    assert composed_period(periods, 45) == pytest.approx(PERIOD * (1 + 45 * UNIT), rel=1e-12)


def test_bit_weights_need_every_one_bit_code():
    periods = dict(GOOD["a"])
    del periods[8]
    with pytest.raises(MeasureError, match=r"\[8\]"):
        bit_weights(periods)


@pytest.mark.parametrize("bad", [0.0, -1e-9, math.nan, math.inf])
def test_bit_weights_refuse_a_garbled_period(bad):
    periods = dict(GOOD["a"])
    periods[4] = bad
    with pytest.raises(MeasureError):
        bit_weights(periods)


def test_steps_of_a_binary_bank_are_all_equal():
    steps = steps_pct(GOOD["a"])
    assert len(steps) == 63
    for code, step in enumerate(steps):
        lower = 1 + code * UNIT
        assert step == pytest.approx(100 * UNIT / lower, rel=1e-9)


def test_hand_calculation_of_the_major_carry():
    # Bit 5 short of 32 units by 40 % of a unit: the step from 31 to 32 is
    # 0.6 of a unit, over the period at code 31
    weights = unit_weights()
    weights[5] = UNIT * 31.6
    steps = steps_pct(binary_periods(weights, SHORT_CODES))
    assert steps[31] == pytest.approx(100 * 0.6 * UNIT / (1 + 31 * UNIT), rel=1e-9)
    assert steps[30] == pytest.approx(100 * UNIT / (1 + 30 * UNIT), rel=1e-9)


def test_residuals_of_composite_codes():
    # Code 3 has almost no weight in the fitted compression, so an error
    # there stays whole in its residual
    periods = binary_periods(unit_weights(), SHORT_CODES, extra={3: 2e-5})
    residuals = residuals_pct(periods)
    assert sorted(residuals) == [3, 7, 15, 31, 40, 48, 56, 63]
    assert residuals[3] == pytest.approx(100 * 2e-5 / (1 + 3 * UNIT), rel=1e-3)
    assert residuals[31] == pytest.approx(0.0, abs=1e-5)


def test_compression_is_recovered_from_a_compressed_bank():
    periods = compressed_periods(unit_weights(), -0.25)
    model = fit_model(periods)
    assert model.compression == pytest.approx(-0.25, rel=1e-6)
    for bit, weight in enumerate(model.weights):
        assert weight == pytest.approx(PERIOD * UNIT * 2 ** bit, rel=1e-6)
    assert max(abs(r) for r in residuals_pct(periods).values()) < 1e-8
    full = compressed_periods(unit_weights(), -0.25, ALL_CODES)
    for code in (45, 62):
        assert model.period(code) == pytest.approx(full[code], rel=1e-12)


def test_plain_sum_leaves_the_compression_in_the_residuals():
    # Hand calculation: S = 63 units at code 63, and the one-bit codes hold
    # the sum of the squares of the weights, so the residual is
    # kappa (S**2 - sum of w**2) over the period
    periods = compressed_periods(unit_weights(), -0.25)
    squares = sum((UNIT * 2 ** bit) ** 2 for bit in range(6))
    added = 63 * UNIT
    expected = 100 * -0.25 * (added ** 2 - squares) / (1 + added - 0.25 * squares)
    assert residuals_pct(periods, compressed=False)[63] == pytest.approx(expected, rel=1e-3)
    assert fit_model(periods, compressed=False).compression == 0.0


def test_model_refuses_a_compression_without_weights():
    # A one-bit reading far below code 0 leaves no weight that fits
    periods = binary_periods(unit_weights(), SHORT_CODES)
    periods[32] = PERIOD * 0.2
    with pytest.raises(MeasureError):
        fit_model(periods)


LIMIT = 0.25 * 0.02                 # a quarter of the least step, in percent


@pytest.mark.parametrize("residual, fails", [(0.99 * LIMIT, False), (1.01 * LIMIT, True),
                                             (-0.99 * LIMIT, False), (-1.01 * LIMIT, True)])
def test_superposition_just_inside_and_just_past_a_quarter_step(residual, fails):
    relative = residual / 100 * (1 + 3 * UNIT)
    periods = binary_periods(unit_weights(), SHORT_CODES, extra={3: relative})
    residuals = {"A": residuals_pct(periods), "B": residuals_pct(GOOD["b"])}
    if fails:
        with pytest.raises(SuperpositionError, match="ring A, code 3"):
            check_superposition(residuals, LIMIT)
    else:
        check_superposition(residuals, LIMIT)


@pytest.mark.xfail(strict=True, reason="listed miss: the fitted compression absorbs an error "
                                       "confined to code 63 up to about 0.011 %")
def test_superposition_catches_an_error_at_code_63_alone():
    periods = binary_periods(unit_weights(), SHORT_CODES, extra={63: 1e-4})
    with pytest.raises(SuperpositionError):
        check_superposition({"A": residuals_pct(periods)}, LIMIT)


# ---------------------------------------------------------------------------
# Node model of the bank: faults that a free compression could hide
# ---------------------------------------------------------------------------

GRID = bank_assignment(14, 5, 6)


def node_periods(codes, node: int | None = None, knee: float = 0.0, kappa: float = -0.234,
                 extra: dict[int, float] | None = None) -> dict[int, float]:
    """Periods of the drawn bank, 14 nodes of five sites, with a global
    compression; where node is given, its n active units weigh
    n (1 + 1/knee) / (1 + n/knee), as behind a resistive contact."""
    periods = {}
    for code in codes:
        units = 0.0
        for column in range(14):
            active = sum(1 for row in GRID if row[column].startswith("line")
                         and (code >> int(row[column][4:])) & 1)
            units += active * (1 + 1 / knee) / (1 + active / knee) if column == node else active
        added = UNIT * units
        periods[code] = PERIOD * (1 + added + kappa * added * added) \
            * (1 + (extra or {}).get(code, 0.0))
    return periods


def test_node_model_of_a_good_bank_passes():
    periods = node_periods(SHORT_CODES)
    check_superposition({"A": residuals_pct(periods)}, LIMIT)
    assert fit_model(periods).compression == pytest.approx(-0.234, rel=1e-3)


@pytest.mark.parametrize("node, knee", [(10, 5), (10, 3), (0, 5), (4, 10)])
def test_a_slow_node_fails_superposition(node, knee):
    # Its true least step lies at 55 to 56, 59 to 60 or 61 to 62, carries
    # that the short form does not read, at 0.011 to 0.020 %
    full = node_periods(ALL_CODES, node, knee)
    assert min(measured_steps_pct(full).values()) < 0.0205
    with pytest.raises(SuperpositionError):
        check_superposition({"A": residuals_pct(node_periods(SHORT_CODES, node, knee))}, LIMIT)


@pytest.mark.parametrize("error", [-1.9e-4, -2.7e-4])
def test_an_error_at_code_63_that_breaks_the_row_fails_superposition(error):
    # From -0.0186 % on, the true step from 62 to 63 is under 0.02 %
    full = node_periods(ALL_CODES, extra={63: error})
    assert measured_steps_pct(full)[62] < 0.02
    with pytest.raises(SuperpositionError, match="code 63"):
        check_superposition({"A": residuals_pct(node_periods(SHORT_CODES,
                                                            extra={63: error}))}, LIMIT)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_superposition_names_the_worst_residual_in_either_order(order):
    residuals = {"A": {3: 0.006, 7: 0.0}, "B": {3: 0.0, 63: -0.009}}
    with pytest.raises(SuperpositionError, match=r"ring B, code 63: period -0.00900"):
        check_superposition({ring: residuals[ring] for ring in order}, LIMIT)
    residuals = {"A": {3: 0.0, 7: -0.009}, "B": {15: 0.006}}
    with pytest.raises(SuperpositionError, match=r"ring A, code 7"):
        check_superposition({ring: residuals[ring] for ring in order}, LIMIT)


@pytest.mark.parametrize("residuals, limit", [({"A": {}}, LIMIT), ({"A": {3: 0.0}}, 0.0),
                                              ({"A": {3: math.nan}}, LIMIT)])
def test_superposition_refuses_an_untested_or_garbled_case(residuals, limit):
    with pytest.raises(MeasureError):
        check_superposition(residuals, limit)


def test_monotonic_flag():
    good = steps_pct(GOOD["a"])
    negative = list(good)
    negative[15] = -0.001
    assert monotonic({"a": good, "b": good}) == 1
    assert monotonic({"a": negative, "b": good}) == 0
    assert monotonic({"a": good, "b": negative}) == 0
    with pytest.raises(MeasureError):
        monotonic({"a": good[:-1], "b": good})
    with pytest.raises(MeasureError):
        monotonic({"a": good[:-1] + [math.nan], "b": good})


def test_measured_steps_and_the_long_form_comparison():
    measured = binary_periods(unit_weights())
    measured[40] *= 1 + 3e-6
    long = measured_steps_pct(measured)
    short = steps_pct(binary_periods(unit_weights(), SHORT_CODES))
    code, difference = largest_difference(short, long)
    assert code in (39, 40)
    assert abs(difference) == pytest.approx(3e-4 * (1 + 40 * UNIT) / (1 + 39 * UNIT), rel=1e-3)


@pytest.mark.parametrize("first, second", [(10, 50), (50, 10)])
def test_long_form_comparison_picks_the_largest_in_either_order(first, second):
    short = [0.04] * 63
    long = {code: 0.04 for code in range(63)}
    long[first] = 0.041
    long[second] = 0.037
    assert largest_difference(short, long) == (second, pytest.approx(-0.003))


def test_long_form_comparison_needs_every_step():
    with pytest.raises(MeasureError):
        largest_difference([0.04] * 63, {code: 0.04 for code in range(62)})


# ---------------------------------------------------------------------------
# Least step of the specification
# ---------------------------------------------------------------------------

def test_least_step_is_read_from_the_limits():
    assert least_step_pct(LIMITS) == 0.02


@pytest.mark.parametrize("text", [
    "",
    "[[spec]]\nname = 'trim_step'\n",
    "[[spec]]\nname = 'trim_step'\nmin = 0\n",
    "[[spec]]\nname = 'trim_step'\nmin = 'x'\n",
    "[[spec]]\nname = 'trim_step'\nmin = true\n",
    "[[spec]]\nname = 'trim_step'\nmin = 0.02\n[[spec]]\nname = 'trim_step'\nmin = 0.02\n",
    "[[spec]\nname = ",
])
def test_least_step_refuses_a_garbled_limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        least_step_pct(path)


def test_least_step_refuses_a_missing_limits_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        least_step_pct(tmp_path / "none.toml")


# ---------------------------------------------------------------------------
# The bench's reading of its waveforms and its figures
# ---------------------------------------------------------------------------

def figures_of(folder: Path, windows=None) -> dict[str, list[float]]:
    readings, stalled = bench.read_waveforms(folder, ("a", "b"), windows or case_windows(),
                                             SETTLE, VDD)
    values: dict[str, list[float]] = {}
    for name, value in bench.figures(readings, stalled, 0.02):
        values.setdefault(name, []).append(value)
    return values


@pytest.mark.parametrize("period, settle", [(5.4e-9, 4.3e-9), (5.7e-9, 4.3e-9),
                                            (5.8e-9, 4.35e-9), (8.8e-9, 6.6e-9)])
def test_settling_time_has_its_floor(period, settle):
    # 0.75 of a period, never under the 4.3 ns the filtered supply takes
    assert bench.settle_time(period) == pytest.approx(settle, rel=1e-12)


@pytest.mark.parametrize("period, spare", [(5.4e-9, 0.27e-9), (1.0e-9, 0.1e-9)])
def test_window_plan_holds_settling_two_periods_and_spare(period, spare):
    windows = bench.plan([0, 63], 2e-9, period)
    assert windows[0].start == pytest.approx(2e-9 + period, rel=1e-12)
    for window in windows:
        dwell = bench.settle_time(period) + 2 * period * (1 + 0.002 * window.code) + spare
        assert window.stop - window.start == pytest.approx(dwell, rel=1e-12)
    assert windows[1].start == pytest.approx(windows[0].stop, rel=1e-12)


@pytest.mark.parametrize("stop", [395.98891e-9, 1191.0301342e-9, 284.131091e-9, 40e-9])
def test_deck_runs_past_the_end_of_the_schedule(stop):
    # The stop written to the deck was once rounded down below the schedule
    text = bench.deck("t", "h", "n", [], "X", "10p", stop, "d.txt", "v(x)")
    written = next(line for line in text.splitlines() if line.startswith("tran"))
    stop_written = float(written.split()[2].rstrip("n")) * 1e-9
    assert stop <= stop_written <= stop + 2.01e-12


def test_bench_reads_the_good_case():
    values = figures_of(CASES / "good")
    assert len(values["step_pct"]) == 126
    assert values["monotonic"] == [1.0]
    assert min(values["step_pct"][:63]) == pytest.approx(100 * UNIT / (1 + 62 * UNIT), rel=1e-6)
    assert max(values["step_pct"][63:]) == pytest.approx(110 * UNIT, rel=1e-6)
    assert values["period_a_ns"] == [pytest.approx(6.0, rel=1e-9)]


@pytest.mark.parametrize("unit, limit", [(0.000199, "below"), (0.001001, "above")])
def test_bench_prints_a_step_just_past_each_limit(tmp_path, unit, limit):
    # 0.0199 % and 0.1001 % at code 0, so the row's bounds of 0.02 and 0.1 % fail
    windows = case_windows()
    write_case(tmp_path, "a", binary_periods(unit_weights(unit), SHORT_CODES), windows)
    write_case(tmp_path, "b", GOOD["b"], windows)
    steps = figures_of(tmp_path)["step_pct"][:63]
    if limit == "below":
        assert min(steps) < 0.02
        assert steps[0] == pytest.approx(0.0199, abs=1e-6)
    else:
        assert max(steps) > 0.1
        assert steps[0] == pytest.approx(0.1001, abs=1e-6)


@pytest.mark.parametrize("ring", ["a", "b"])
def test_bench_prints_a_negative_carry_step_of_either_ring(tmp_path, ring):
    # Bit 4 weighs 14.5 units, so the carry from 15 to 16 goes down
    weights = unit_weights()
    weights[4] = 14.5 * UNIT
    windows = case_windows()
    for side in ("a", "b"):
        periods = binary_periods(weights, SHORT_CODES) if side == ring else GOOD[side]
        write_case(tmp_path, side, periods, windows)
    values = figures_of(tmp_path)
    steps = values["step_pct"][:63] if ring == "a" else values["step_pct"][63:]
    assert steps[15] < 0
    assert values["monotonic"] == [0.0]


def test_bench_fails_where_superposition_does_not_hold(tmp_path):
    windows = case_windows()
    write_case(tmp_path, "a", GOOD["a"], windows)
    write_case(tmp_path, "b", binary_periods(unit_weights(), SHORT_CODES,
                                             extra={7: 0.0001}), windows)
    with pytest.raises(SuperpositionError, match="ring B, code 7"):
        figures_of(tmp_path)


def test_bench_prints_zero_for_a_stalled_ring(tmp_path):
    windows = case_windows()
    write_case(tmp_path, "a", GOOD["a"], windows)
    path = tmp_path / "b" / "trim_b.txt"
    path.parent.mkdir()
    path.write_text(wrdata([(0.0, VDD), (windows[-1].stop + PERIOD, VDD)], "v(osc_b)"))
    values = figures_of(tmp_path)
    assert values["step_pct"] == [0.0]
    assert values["monotonic"] == [0.0]


def test_bench_fails_on_a_missing_waveform(tmp_path):
    write_case(tmp_path, "a", GOOD["a"], case_windows())
    with pytest.raises(MeasureError, match="missing"):
        figures_of(tmp_path)


@pytest.mark.parametrize("damage", ["header", "number", "short", "empty"])
def test_bench_fails_on_a_garbled_waveform(tmp_path, damage):
    windows = case_windows()
    write_case(tmp_path, "a", GOOD["a"], windows)
    path = write_case(tmp_path, "b", GOOD["b"], windows)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("v(osc_b)", "v(osc_a)")
    elif damage == "number":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif damage == "short":
        lines = lines[:len(lines) // 2]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n" if lines else "")
    with pytest.raises(MeasureError):
        figures_of(tmp_path)


def test_bench_refuses_an_incomplete_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([str(LIMITS)]) == 1
    assert "incomplete environment" in capsys.readouterr().err


def test_cubic_crossing_of_a_curved_edge():
    # A tanh edge sampled every 20 ps: the straight line between samples
    # misses the crossing by 0.065 ps, the cubic by less than a fifth of that
    centre, width = 1.0e-9 + 7e-12, 60e-12
    times = [k * 20e-12 for k in range(120)]
    values = [VDD / 2 * (1 + math.tanh((t - centre) / width + 0.5)) for t in times]
    exact = centre - 0.5 * width
    cubic = rising_edges(times, values, VDD, 0.0, times[-1], cubic=True)
    linear = rising_edges(times, values, VDD, 0.0, times[-1])
    assert abs(cubic[0] - exact) < 0.2 * abs(linear[0] - exact)
    assert abs(linear[0] - exact) > 6e-14
