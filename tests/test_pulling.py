# ---------------------------------------------------------------------------
# test_pulling.py -- beat phase, Adler's slip fit and the pulling bench
# ---------------------------------------------------------------------------

from __future__ import annotations

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from bfd.measure import MeasureError
from bfd.pulling import ShortRecord, fit_edges, sampled_counts

ROOT  = Path(__file__).resolve().parent.parent
LIMIT = 0.0005                      # the lock_range row's 0.05 %
SLIP  = 1 / 50                      # cycles a B period, a count near 50


def load_bench():
    spec = importlib.util.spec_from_file_location("pulling_bench",
                                                  ROOT / "benches" / "pulling.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# ---------------------------------------------------------------------------
# Synthetic ring pairs
# ---------------------------------------------------------------------------

PERIOD_B = 5e-9


def adler_edges(slip: float = SLIP, terms=((15, 0.0004, 0.3),), beats: float = 1.3,
                mutual: bool = False, start: float = 0.1, substeps: int = 200,
                kinds: int = 30, wobble: float = 0.0, coupling=None):
    """Edges of two rings whose beat phase follows
    dφ/dn = slip + Σ K sin(2π h φ + θ), integrated by Runge-Kutta on a fine
    grid of n. Ring B runs steadily and ring A carries the whole phase, or
    each ring carries half of it where mutual is set. With kinds above 1
    each ring gives that many kinds of edge spread over its period, as its
    stage nodes would. A wobble moves ring A's cycles by a sawtooth of that
    height in ring B's own phase, as ring B's supply current does, without
    pulling the beat phase. A coupling, a function of φ, takes the place of
    the terms where given."""
    def rate(phi: float) -> float:
        if coupling is not None:
            return slip + coupling(phi)
        return slip + sum(k * math.sin(2 * math.pi * h * phi + theta) for h, k, theta in terms)

    periods = math.ceil(beats / abs(slip))
    steps = periods * substeps
    phase = np.empty(steps + 1)
    phi, dn = start, 1.0 / substeps
    for i in range(steps + 1):
        phase[i] = phi
        k1 = rate(phi)
        k2 = rate(phi + 0.5 * dn * k1)
        k3 = rate(phi + 0.5 * dn * k2)
        k4 = rate(phi + dn * k3)
        phi += dn * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    n = np.arange(steps + 1) / substeps
    times = PERIOD_B * n
    share = 0.5 if mutual else 0.0
    cycles_a, cycles_b = n + (1 - share) * phase, n - share * phase
    if wobble:
        own_b = cycles_b % 1.0
        cycles_a = cycles_a + wobble * np.where(own_b < 0.6, own_b / 0.6 - 0.5,
                                                0.5 - (own_b - 0.6) / 0.4)

    def whole(cycles, offset=0.0):
        counts = np.arange(math.ceil(cycles[0] - offset), math.floor(cycles[-1] - offset) + 1)
        return np.interp(counts + offset, cycles, times)

    if kinds == 1:
        return whole(cycles_a), whole(cycles_b)
    # Kinds a little off an even spread, as a real ring's nodes are
    offsets = [(k + 0.1 * math.sin(k)) / kinds for k in range(kinds)]
    return ({f"k{k}": whole(cycles_a, o) for k, o in enumerate(offsets)},
            {f"k{k}": whole(cycles_b, o) for k, o in enumerate(offsets)})


def coupling_peak(terms) -> float:
    grid = np.arange(100000) / 100000
    total = sum(k * np.sin(2 * np.pi * h * grid + theta) for h, k, theta in terms)
    return float(np.max(np.abs(total)))


# ---------------------------------------------------------------------------
# Adler's slip fit
# ---------------------------------------------------------------------------

def test_steady_rings_give_their_slip_and_no_pulling():
    detuning = 0.02
    edges_b = PERIOD_B * np.arange(80)
    edges_a = 0.3e-9 + PERIOD_B * (1 - detuning) * np.arange(82)
    fit = fit_edges(edges_a, edges_b, harmonics=(1, 2, 15))
    assert fit.detuning == pytest.approx(detuning, rel=1e-9)
    assert fit.slip == pytest.approx(detuning / (1 - detuning), rel=1e-9)
    assert fit.lock < 1e-10


@pytest.mark.parametrize("harmonic", [1, 15])
@pytest.mark.parametrize("mutual", [False, True])
def test_fit_recovers_the_pulling_at_the_first_and_fifteenth_harmonic(harmonic, mutual):
    # A shared pull is read per B period, which runs half a slip longer
    scale = 1 + SLIP / 2 if mutual else 1.0
    edges_a, edges_b = adler_edges(terms=((harmonic, 0.0001, 1.1),), mutual=mutual)
    fit = fit_edges(edges_a, edges_b)
    assert fit.lock == pytest.approx(0.0001 * scale, rel=0.005)
    assert fit.amplitudes[harmonic] == pytest.approx(0.0001 * scale, rel=0.005)
    assert max(v for h, v in fit.amplitudes.items() if h != harmonic) < 1e-6
    assert fit.slip == pytest.approx(SLIP * scale, rel=1e-4)


def test_harmonics_that_turn_too_fast_are_listed_not_fitted():
    # Sampled once a period at a slip of 1/50, harmonics above 20 alias
    fit = fit_edges(*adler_edges(kinds=1, beats=3.0))
    assert sorted(fit.amplitudes) == list(range(1, 21))
    assert fit.unresolved == tuple(range(21, 47))


def test_every_harmonic_below_the_count_is_fitted_from_stage_edges():
    fit = fit_edges(*adler_edges())
    assert sorted(fit.amplitudes) == list(range(1, 47))
    assert fit.unresolved == ()


def test_stage_edges_resolve_every_harmonic_at_a_count_near_50():
    # Sampled once a period, the 45th harmonic would alias onto the 2nd
    terms = ((45, 0.0001, 0.3), (2, 0.00005, 1.0))
    fit = fit_edges(*adler_edges(terms=terms, kinds=30))
    assert fit.unresolved == ()
    assert fit.amplitudes[45] == pytest.approx(0.0001, rel=0.01)
    assert fit.amplitudes[2] == pytest.approx(0.00005, rel=0.01)
    assert fit.lock == pytest.approx(coupling_peak(terms), rel=0.01)


def test_stage_edges_give_the_pull_of_a_single_edge_fit():
    terms = ((15, 0.0002, 0.3),)
    single = fit_edges(*adler_edges(terms=terms, kinds=1), harmonics=(1, 2, 15))
    stages = fit_edges(*adler_edges(terms=terms), harmonics=(1, 2, 15))
    assert stages.lock == pytest.approx(single.lock, rel=0.01)
    assert stages.edges[0] > 25 * single.edges[0]


def test_motion_within_the_other_rings_period_is_not_taken_for_pulling():
    # A wobble of 6e-4 cycles, as ring B's current gives ring A at tt, reads
    # as a false pull unless it is fitted in ring B's own phase
    terms = ((15, 0.0001, 0.3),)
    edges_a, edges_b = adler_edges(terms=terms, kinds=30, wobble=6e-4)
    plain = fit_edges(edges_a, edges_b)
    crossed = fit_edges(edges_a, edges_b, cross=tuple(range(1, 13)))
    assert crossed.lock == pytest.approx(0.0001, rel=0.05)
    assert abs(plain.lock - 0.0001) > 5 * abs(crossed.lock - 0.0001)


def test_cross_harmonics_leave_a_pull_without_wobble_alone():
    terms = ((45, 0.0001, 0.3), (1, 0.00005, 0.0))
    fit = fit_edges(*adler_edges(terms=terms, kinds=30), cross=tuple(range(1, 13)))
    assert fit.lock == pytest.approx(coupling_peak(terms), rel=0.01)


def test_cross_harmonics_need_enough_kinds_of_edge():
    with pytest.raises(MeasureError, match="cross harmonic 12"):
        fit_edges(*adler_edges(kinds=20), cross=tuple(range(1, 13)))


def odd_stage_comb(peak: float, odd: float = 1.15, width: float = 0.015):
    """A coupling of fifteen bumps, one a stage, with one bump larger, as an
    odd first stage would give; zero mean and scaled to the given peak."""
    grid = np.arange(20000) / 20000
    def raw(phi):
        total = 0.0
        for k in range(15):
            distance = (phi - k / 15 + 0.5) % 1.0 - 0.5
            total += (odd if k == 0 else 1.0) * np.exp(-0.5 * (distance / width) ** 2)
        return total
    values = raw(grid)
    mean = float(np.mean(values))
    scale = peak / float(np.max(np.abs(values - mean)))
    return lambda phi: scale * (float(raw(phi)) - mean)


# Pulls that sit on none of the stage harmonics, where a fit of harmonics 1,
# 2, 15, 30 and 45 alone read a failing pair as passing
@pytest.mark.parametrize("harmonic", [3, 14, 16, 44])
@pytest.mark.parametrize("factor, passes", [(0.8, True), (1.2, False)])
def test_a_pull_off_the_stage_harmonics_is_caught(harmonic, factor, passes):
    # A pull's own second harmonic lies above the count at the 44th, so it
    # reads up to 1.6 % high there
    fit = fit_edges(*adler_edges(terms=((harmonic, factor * LIMIT, 0.6),)))
    assert fit.lock == pytest.approx(factor * LIMIT, rel=0.02)
    assert (fit.lock <= LIMIT) == passes


@pytest.mark.parametrize("factor, passes", [(0.8, True), (1.2, False)])
def test_a_comb_with_one_odd_stage_is_caught(factor, passes):
    fit = fit_edges(*adler_edges(coupling=odd_stage_comb(factor * LIMIT)))
    assert fit.lock == pytest.approx(factor * LIMIT, rel=0.05)
    assert (fit.lock <= LIMIT) == passes


def test_a_kind_without_edges_in_the_span_fails():
    edges_a, edges_b = adler_edges(kinds=4)
    edges_a["k2"] = edges_a["k2"][:2]
    with pytest.raises(MeasureError):
        fit_edges(edges_a, edges_b)


def test_every_harmonic_to_the_highest_is_fitted_at_the_lock_threshold():
    terms = ((15, 0.0004, 0.3),)
    fit = fit_edges(*adler_edges(slip=1 / 272, terms=terms, beats=1.1))
    assert sorted(fit.amplitudes) == list(range(1, 91)) and fit.unresolved == ()
    assert fit.lock == pytest.approx(0.0004, rel=0.001)


@pytest.mark.parametrize("harmonic", [1, 15])
@pytest.mark.parametrize("lock, passes", [(0.99 * LIMIT, True), (1.01 * LIMIT, False)])
def test_fit_tells_a_lock_range_just_inside_from_one_just_outside(harmonic, lock, passes):
    fit = fit_edges(*adler_edges(terms=((harmonic, lock, 0.4),)))
    assert (fit.lock <= LIMIT) == passes


@pytest.mark.parametrize("terms", [
    ((1, 0.00015, 0.0), (15, 0.00005, 0.7)),
    ((1, 0.00005, 0.0), (15, 0.00015, 0.7)),
])
def test_lock_range_is_the_peak_of_the_summed_harmonics_in_either_order(terms):
    fit = fit_edges(*adler_edges(terms=terms))
    assert fit.lock == pytest.approx(coupling_peak(terms), rel=0.01)
    assert fit.lock > max(k for _, k, _ in terms)


def test_a_slower_ring_a_gives_a_negative_slip():
    fit = fit_edges(*adler_edges(slip=-SLIP, terms=((15, 0.0001, 0.0),)))
    assert fit.slip == pytest.approx(-SLIP, rel=1e-4)
    assert fit.lock == pytest.approx(0.0001, rel=0.01)


def test_fit_of_jittered_edges_stays_near_the_lock_range():
    rng = np.random.default_rng(11)
    edges_a, edges_b = adler_edges(terms=((15, 0.0002, 0.2),))
    edges_a = {kind: edges + rng.normal(0, 0.05e-12, edges.size)
               for kind, edges in edges_a.items()}
    fit = fit_edges(edges_a, edges_b)
    # White edge noise reads high, never low
    assert 0.0002 <= fit.lock <= 0.0002 * 1.1


def test_a_record_too_short_for_one_beat_fails():
    with pytest.raises(ShortRecord, match="fewer than 1"):
        fit_edges(*adler_edges(beats=0.9))


def test_a_locked_pair_fails_as_a_short_record():
    edges_a, edges_b = adler_edges(slip=0.0003, terms=((15, 0.0005, 0.0),), beats=0.5)
    with pytest.raises(ShortRecord):
        fit_edges(edges_a, edges_b)


def test_a_named_harmonic_that_aliases_is_refused():
    with pytest.raises(MeasureError, match="harmonic 30"):
        fit_edges(*adler_edges(kinds=1), harmonics=(1, 30))


@pytest.mark.parametrize("harmonics", [(), (0,), (1.5,), (True,), (1, 1), ("15",)])
def test_garbled_harmonics_are_refused(harmonics):
    with pytest.raises(MeasureError):
        fit_edges(*adler_edges(), harmonics=harmonics)


@pytest.mark.parametrize("damage", ["nan", "repeat", "few", "apart"])
def test_garbled_edges_are_refused(damage):
    edges_a, edges_b = adler_edges(kinds=1)
    if damage == "nan":
        edges_a[30] = float("nan")
    elif damage == "repeat":
        edges_b[10] = edges_b[9]
    elif damage == "few":
        edges_a = edges_a[:2]
    else:
        edges_b = edges_b + 1e-3
    with pytest.raises(MeasureError):
        fit_edges(edges_a, edges_b)


# ---------------------------------------------------------------------------
# Counts of the sampled beat signal
# ---------------------------------------------------------------------------

def test_sampled_counts_of_steady_rings():
    # Slip 1/49.5 a period gives counts of 49 and 50, a mean of 49.5
    period_b, slip = 5e-9, 1 / 49.5
    period_a = period_b / (1 + slip)
    edges_b = period_b * np.arange(400)
    rises_a = 0.7e-9 + period_a * np.arange(420)
    falls_a = rises_a + 0.5 * period_a
    counts = sampled_counts(rises_a, falls_a, edges_b)
    assert set(counts) == {49, 50}
    assert np.mean(counts) == pytest.approx(49.5, abs=0.3)


def test_sampled_counts_of_a_short_record_are_empty():
    edges_b = 5e-9 * np.arange(20)
    rises_a = 4.9e-9 * np.arange(21)
    assert sampled_counts(rises_a, rises_a + 2e-9, edges_b) == []
