# ---------------------------------------------------------------------------
# test_model.py -- count streams and closed forms against each other
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from functools import cache

import numpy as np
import pytest

from bfd.model import closed_forms as closed
from bfd.model import counts as model_counts
from bfd.model.counts import (EARLY_END, GUARD, MAX_MEAN_COUNT, SATURATION, ModelError,
                              _reference_rows, beat_flags, bit_p1, capture, check_point,
                              circuit_counts, count_statistics, reference_counts, summed_periods)

GRID_DELTA_MU = (0.002, 0.004, 0.006, 0.008, 0.010)
GRID_SIGMA    = (0.0003, 0.0006, 0.0009, 0.0012)
GRID          = [(d, s) for d in GRID_DELTA_MU for s in GRID_SIGMA]
GRID_SAMPLES  = 20_000

# Tolerances of the grid
MEAN_COUNTS     = 1.0       # equation 8 rounded up, counts, plus four standard errors
SPREAD_RELATIVE = 0.03      # equation 11 where it gives σ_G of 2 or more
ROUNDED_RELATIVE = 0.05     # rounding-corrected form below σ_G of 2
CIRCUIT_MEAN    = 0.2       # counts
CIRCUIT_SPREAD  = 0.03      # relative to the equation-2 stream


@cache
def grid_stream(delta_mu: float, sigma: float):
    return count_statistics(reference_counts(delta_mu, sigma, GRID_SAMPLES, seed=11))


# ---------------------------------------------------------------------------
# Equation 2, hand-calculated cases
# ---------------------------------------------------------------------------

def test_reference_without_jitter_ends_one_period_past_the_crossing():
    # n·(255/256) < n - 1 first holds at n = 257; both sides are exact in binary
    assert set(reference_counts(1 / 256, 0.0, 50).tolist()) == {257}
    assert set(reference_counts(0.003, 0.0, 50).tolist()) == {334}


def test_reference_is_not_limited_by_the_counter():
    assert set(reference_counts(1 / 1500, 0.0, 5).tolist()) == {1501}


def test_reference_seed_repeats_and_differs():
    first = reference_counts(0.004, 0.0006, 500, seed=3)
    assert np.array_equal(first, reference_counts(0.004, 0.0006, 500, seed=3))
    assert not np.array_equal(first, reference_counts(0.004, 0.0006, 500, seed=4))


def test_summed_periods_bound_is_met_and_is_the_largest():
    for delta_mu, sigma in ((0.0028, 0.0006), (0.002, 0.0012), (0.01, 0.0003)):
        summed = summed_periods(delta_mu, sigma)

        def bound(n):
            margin = (1 - n * delta_mu) / (sigma * math.sqrt(2 * n - 1))
            return n * 0.5 * math.erfc(margin / math.sqrt(2))

        assert 0 < summed < 1 / delta_mu
        assert bound(summed) <= EARLY_END < bound(summed + 1)
    assert EARLY_END <= 1e-12
    assert summed_periods(0.0028, 0.0006) == 315


def test_summed_periods_match_period_by_period_draws():
    delta_mu, sigma, rows = 0.0028, 0.0006, 20_000
    summed = _reference_rows(np.random.default_rng(5), rows, delta_mu, sigma,
                             summed_periods(delta_mu, sigma), 120, 64)
    stepped = _reference_rows(np.random.default_rng(6), rows, delta_mu, sigma, 0, 420, 64)
    error = math.sqrt(2 / rows) * stepped.std()
    assert abs(summed.mean() - stepped.mean()) < 4 * error
    assert summed.std() == pytest.approx(stepped.std(), rel=0.03)


def test_rows_that_run_past_the_first_block_go_on():
    # A first block of 10 periods forces every row into the following blocks
    counts = _reference_rows(np.random.default_rng(1), 200, 1 / 256, 0.0, 0, 10, 7)
    assert set(counts.tolist()) == {257}


def test_rows_are_drawn_in_bounded_chunks(monkeypatch):
    # A small cell budget splits the rows; the counts keep their statistics
    monkeypatch.setattr(model_counts, "ROW_CELLS", 1000)
    stats = count_statistics(reference_counts(0.004, 0.0006, 3000, seed=4))
    assert abs(stats.mean - 250.5) < 4 * stats.sigma_g / math.sqrt(3000) + 0.5


# ---------------------------------------------------------------------------
# Closed forms against the seeded equation-2 stream
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delta_mu, sigma", GRID)
def test_mean_is_one_over_delta_mu(delta_mu, sigma):
    # The count rounds the crossing up to a whole period, so it lies above 1/Δμ
    stats = grid_stream(delta_mu, sigma)
    error = stats.sigma_g / math.sqrt(stats.samples)
    offset = stats.mean - closed.mean_count(delta_mu)
    assert -4 * error < offset <= MEAN_COUNTS + 4 * error


@pytest.mark.parametrize("delta_mu, sigma", GRID)
def test_sigma_g_follows_equation_11(delta_mu, sigma):
    stats = grid_stream(delta_mu, sigma)
    spread = closed.sigma_g(delta_mu, sigma)
    if spread >= 2:
        assert stats.sigma_g == pytest.approx(spread, rel=SPREAD_RELATIVE)
    else:
        # Few counts are taken, so whole-count rounding adds its 1/12 to the variance
        assert stats.sigma_g == pytest.approx(math.sqrt(spread**2 + 1 / 12), rel=ROUNDED_RELATIVE)


def test_six_sigma_g_of_the_reference():
    stats = count_statistics(reference_counts(0.0028, 0.0006, 200_000, seed=1))
    assert stats.six_sigma_g == pytest.approx(34.6, rel=0.03)


@pytest.mark.parametrize("delta_mu, sigma", GRID)
def test_unbiased_bits_of_equation_12(delta_mu, sigma):
    # Equation 12 gives b bits from σ_G = (23/40)·2^b, 0.27 % below the worst-case edge
    spread = grid_stream(delta_mu, sigma).sigma_g
    fitted = closed.unbiased_bits(spread)
    exact = closed.unbiased_bits_worst_case(spread)
    if fitted >= 1 and spread < 1.005 * 23 / 40 * 2**fitted:
        assert exact in (fitted, fitted - 1)
    else:
        assert exact == fitted


def test_unbiased_bits_just_past_a_boundary():
    edge = 23 / 40 * 4
    assert closed.unbiased_bits(edge * 0.999) == 1
    assert closed.unbiased_bits(edge * 1.001) == 2
    assert closed.unbiased_bits(0.3) == 0
    assert closed.unbiased_bits(0.0) == 0
    assert closed.throughput(0.003, 0.0) == 0


def test_equation_7_hand_value():
    assert closed.mean_count_correction(0.0028, 0.0006) == pytest.approx(32.75, abs=0.005)


def test_equation_9_hand_value():
    # (σ²/Δμ)·(1 - 2/Δμ + 2/Δμ²) at Δμ = 0.28 %, σ = 0.0006
    assert closed.count_variance(0.0028, 0.0006) == pytest.approx(32.7071, abs=1e-3)


def test_equation_9_tends_to_equation_11():
    for delta_mu, sigma in ((0.002, 0.0006), (0.0028, 0.0006), (0.01, 0.0012)):
        assert math.sqrt(closed.count_variance(delta_mu, sigma)) == pytest.approx(
            closed.sigma_g(delta_mu, sigma), rel=delta_mu)


# ---------------------------------------------------------------------------
# Bit bias and throughput
# ---------------------------------------------------------------------------

def test_worst_bias_of_b0_is_the_leading_fourier_term():
    # (-1)^N has mean (4/π)·exp(-π²σ²/2) at the worst mean, so ε = (2/π)·exp(-π²σ²/2)
    for spread in (1.0, 1.5, 2.0):
        expected = 2 / math.pi * math.exp(-math.pi**2 * spread**2 / 2)
        assert closed.worst_bias(spread, 0) == pytest.approx(expected, rel=0.01)


def test_worst_mean_is_the_worst():
    for bit, spread in ((0, 1.0), (2, 3.0), (4, 9.0)):
        worst = closed.worst_mean(bit, spread)
        period = 2**(bit + 1)
        scan = [abs(closed.bit_bias(worst + period * k / 64, spread, bit)) for k in range(64)]
        # Half a period on, the mean sits in a run of zeros with the same bias
        assert max(scan) <= scan[0] * (1 + 1e-9)
        assert scan[32] == pytest.approx(scan[0], rel=1e-9)


def test_table_ii_cells():
    assert closed.worst_bias(1, 0) == pytest.approx(0.0046, abs=5e-5)
    assert closed.worst_bias(5, 2) == pytest.approx(0.0003, abs=5e-5)
    assert closed.worst_bias(9, 3) == pytest.approx(0.0012, abs=5e-5)
    assert closed.worst_bias(15, 4) == pytest.approx(0.0083, abs=5e-5)


def test_bit_bias_centred_between_runs_is_zero():
    # A mean of 2^k·m - 1/2 splits the distribution evenly
    assert abs(closed.bit_bias(2**3 * 40 - 0.5, 4.0, 3)) < 1e-12


def test_unbiased_bits_worst_case_just_past_the_limit():
    spread = 1.1531
    assert closed.worst_bias(spread, 0) > closed.P1_LIMIT
    assert closed.unbiased_bits_worst_case(spread) == 0
    assert closed.unbiased_bits_worst_case(spread * 1.0001) == 1


def test_equation_15_is_the_peak_of_equation_14():
    for sigma in (0.0003, 0.0006, 0.0012):
        peak = closed.optimum_delta_mu(sigma)
        grid = np.linspace(0.5 * peak, 1.5 * peak, 20001)
        values = [closed.throughput_smooth(d, sigma) for d in grid]
        assert grid[int(np.argmax(values))] == pytest.approx(peak, rel=1e-4)
    assert closed.optimum_delta_mu(0.0006) == pytest.approx(0.004768, abs=5e-7)


def test_best_throughput_is_a_plateau_edge_and_the_peak():
    for sigma in (0.0006, 0.003):
        best, bits = closed.best_throughput(sigma)
        assert closed.unbiased_bits(closed.sigma_g(best * (1 - 1e-9), sigma)) == bits
        assert closed.unbiased_bits(closed.sigma_g(best * (1 + 1e-6), sigma)) == bits - 1
        grid = np.linspace(0.001, 0.05, 49001)
        scan = max(closed.throughput(d, sigma) for d in grid)
        assert bits * best >= scan
        assert bits * best == pytest.approx(scan, rel=1e-3)


def test_best_throughput_is_two_bits_at_any_sigma():
    # b·Δμ at the plateau edges goes as b·2^(-2b/3): 0.630, 0.794, 0.750 for b = 1, 2, 3
    for sigma in (0.0001, 0.0006, 0.01):
        best, bits = closed.best_throughput(sigma)
        assert bits == 2
        assert best == pytest.approx(closed.optimum_delta_mu(sigma) * 1.0788, rel=1e-3)


# ---------------------------------------------------------------------------
# The circuit's count
# ---------------------------------------------------------------------------

def test_circuit_without_jitter_counts_one_less_than_one_over_delta_mu():
    assert set(circuit_counts(1 / 256, 0.0, 50, skew=0.001).tolist()) == {255}


def test_circuit_phase_carries_over():
    # 1/Δμ - 1 = 332.33, so counts of 332 and 333 come in a fixed mix
    counts = circuit_counts(0.003, 0.0, 3000)
    assert set(counts.tolist()) == {332, 333}
    assert counts.mean() == pytest.approx(1 / 0.003 - 1, abs=1 / 3000)


def test_circuit_counter_saturates():
    assert set(circuit_counts(1 / 1500, 0.0, 3).tolist()) == {SATURATION}


def test_circuit_guard_skips_a_short_beat(monkeypatch):
    # Inside the accepted range beats come at least 9 edges apart, so the
    # range is widened here to put true beats under the guard
    monkeypatch.setattr(model_counts, "MAX_DELTA_MU", 0.2)
    # Beats every 7 edges fall under the guard, so every other one is captured
    assert set(circuit_counts(1 / 8, 0.0, 20).tolist()) == {2 * 7}
    # Beats 8.5 edges apart: 8 is captured
    assert set(circuit_counts(1 / 9.5, 0.0, 20).tolist()) == {8, 9}


@pytest.mark.parametrize("delta_mu", (0.002, 0.0028, 0.005))
def test_circuit_mean_is_one_over_delta_mu_less_one(delta_mu):
    stats = count_statistics(circuit_counts(delta_mu, 0.0006, 20_000, seed=2))
    assert abs(stats.mean - (1 / delta_mu - 1)) <= CIRCUIT_MEAN


@pytest.mark.parametrize("delta_mu", (0.002, 0.0028, 0.005))
def test_circuit_sigma_g_agrees_with_equation_2(delta_mu):
    circuit = count_statistics(circuit_counts(delta_mu, 0.0006, 20_000, seed=2))
    reference = count_statistics(reference_counts(delta_mu, 0.0006, 20_000, seed=2))
    assert circuit.sigma_g == pytest.approx(reference.sigma_g, rel=CIRCUIT_SPREAD)


def test_circuit_latency_and_skew_leave_the_count():
    base = circuit_counts(0.004, 0.0, 200)
    assert np.array_equal(base, circuit_counts(0.004, 0.0, 200, skew=0.3))


def test_circuit_aperture_bubbles_are_not_beats():
    # Samples within 0.01 of an A edge resolve at random, which makes bubbles
    counts = circuit_counts(0.01, 0.0, 5000, aperture=0.01)
    assert counts.min() >= 90
    assert counts.mean() == pytest.approx(99, abs=CIRCUIT_MEAN)


def _edge_loop_counts(delta_mu, sigma, samples, rng_b, rng_a, rng_phase, skew=0.0):
    """Edge-by-edge count of the circuit on absolute times, one draw at a time."""
    half = (1 - delta_mu) / 2
    next_a = -rng_phase.uniform(0.0, 1 - delta_mu)
    rising = True
    level = 1
    time_b = 0.0
    edge = 0
    lows = 0
    restart = None
    counts = []
    while len(counts) < samples:
        time_b += rng_b.normal(1.0, sigma)
        edge += 1
        while next_a <= time_b + skew:
            level = 1 if rising else 0
            rising = not rising
            next_a += rng_a.normal(half, sigma / math.sqrt(2))
        if level == 1 and lows >= 3:
            if restart is None:
                restart = edge
            elif edge - restart >= 8:
                counts.append(min(edge - restart, 1023))
                restart = edge
        lows = lows + 1 if level == 0 else 0
    return np.array(counts)


def test_circuit_stream_matches_an_edge_by_edge_count():
    # σ/Δμ of 0.3 makes bubbles at both edges of the beat signal
    delta_mu, sigma, samples = 0.01, 0.003, 3000
    vector = count_statistics(circuit_counts(delta_mu, sigma, samples, seed=8))
    rng = np.random.default_rng(9)
    scalar = count_statistics(_edge_loop_counts(delta_mu, sigma, samples, rng, rng, rng))
    assert abs(vector.mean - scalar.mean) < 4 * math.hypot(vector.sigma_g, scalar.sigma_g) / \
        math.sqrt(samples)
    assert vector.sigma_g == pytest.approx(scalar.sigma_g, rel=0.06)


@pytest.mark.parametrize("chunk", [3, 7, 100, 1 << 16])
@pytest.mark.parametrize("delta_mu, sigma, skew", [(0.01, 0.003, 0.0), (0.0037, 0.0006, -0.3),
                                                   (0.0213, 0.0, 0.2)])
def test_circuit_stream_count_for_count(monkeypatch, chunk, delta_mu, sigma, skew):
    # Every chunk boundary hands on ring A's edges, the last samples and the restart
    monkeypatch.setattr(model_counts, "EDGE_CHUNK", chunk)
    samples = 300
    vector = circuit_counts(delta_mu, sigma, samples, seed=13, skew=skew)
    rng_b, rng_a, rng_phase = (np.random.default_rng(stream)
                               for stream in np.random.SeedSequence(13).spawn(3))
    loop = _edge_loop_counts(delta_mu, sigma, samples, rng_b, rng_a, rng_phase, skew)
    assert np.array_equal(vector, loop)


def test_circuit_falling_edge_chatter_passes_the_three_low_rule():
    # At σ/Δμ = 0.6 the beat signal chatters at its falling edge for more than
    # three samples, and the counter takes half beats near 250
    counts = circuit_counts(0.002, 0.0012, 20_000, seed=7)
    assert np.count_nonzero((counts > 150) & (counts < 350)) > 100
    clean = circuit_counts(0.002, 0.0006, 20_000, seed=7)
    assert np.count_nonzero((clean > 150) & (clean < 350)) == 0


# ---------------------------------------------------------------------------
# Beat detector and capture
# ---------------------------------------------------------------------------

def test_beat_needs_three_low_samples():
    assert beat_flags([0, 0, 0, 1], [1, 1, 1]).tolist() == [False, False, False, True]
    assert beat_flags([0, 0, 1], [1, 1, 1]).tolist() == [False, False, False]
    assert beat_flags([1], [0, 0, 0]).tolist() == [True]
    assert beat_flags([1], [1, 0, 0]).tolist() == [False]


def test_bubbles_at_both_edges_give_one_beat():
    rising = [0, 0, 0, 1, 0, 1, 1, 1]
    falling = [1, 1, 0, 1, 0, 0, 0, 0]
    assert np.count_nonzero(beat_flags(rising, [0, 0, 0])) == 1
    assert np.count_nonzero(beat_flags(falling, [1, 1, 1])) == 0


def test_capture_arms_then_counts():
    counts = []
    assert capture([10, 20, 35], None, counts) == 35
    assert counts == [10, 15]


def test_capture_guard_just_below_and_at():
    counts = []
    capture([0, GUARD - 1, GUARD], None, counts)
    assert counts == [GUARD]
    counts = []
    capture([0, GUARD - 1, GUARD + 3], None, counts)
    assert counts == [GUARD + 3]


def test_capture_saturates_just_past_the_counter():
    counts = []
    capture([0, SATURATION, 2 * SATURATION + 1], None, counts)
    assert counts == [SATURATION, SATURATION]


@pytest.mark.parametrize("history, bits", [([0, 0], [1]), ([0, 0, 0], [[1]]),
                                           ([0, 0, 0], [2]), ([0, 0, 0.5], [1])])
def test_beat_flags_refuses_garbled_samples(history, bits):
    with pytest.raises(ModelError):
        beat_flags(bits, history)


# ---------------------------------------------------------------------------
# Statistics and refused inputs
# ---------------------------------------------------------------------------

def test_statistics_and_bits():
    counts = np.array([356, 357, 358, 359])
    stats = count_statistics(counts)
    assert stats.mean == 357.5
    assert stats.sigma_g == pytest.approx(math.sqrt(5 / 3))
    assert stats.six_sigma_g == pytest.approx(6 * math.sqrt(5 / 3))
    assert bit_p1(counts, 0) == 0.5
    assert bit_p1(counts, 8) == 1.0
    assert bit_p1(counts, 9) == 0.0


@pytest.mark.parametrize("delta_mu, sigma", [
    (0.0, 0.0006), (-0.001, 0.0006), (float("nan"), 0.0006), (float("inf"), 0.0006),
    ("0.003", 0.0006), (True, 0.0006), (0.1001, 0.0006), (0.2, 0.0),
    (1 / (MAX_MEAN_COUNT + 1), 0.0006),
    (0.003, -1e-9), (0.003, float("nan")), (0.003, float("inf")), (0.003, 0.051),
    (0.003, None)])
def test_refused_points(delta_mu, sigma):
    with pytest.raises(ModelError):
        check_point(delta_mu, sigma)
    with pytest.raises(ModelError):
        reference_counts(delta_mu, sigma, 10)
    with pytest.raises(ModelError):
        circuit_counts(delta_mu, sigma, 10)


def test_edges_of_the_accepted_points():
    assert check_point(0.1, 0.05) == (0.1, 0.05)
    assert check_point(1 / MAX_MEAN_COUNT, 0.0) == (1 / MAX_MEAN_COUNT, 0.0)


def test_ends_of_the_accepted_range_give_counts():
    assert set(circuit_counts(0.1, 0.0, 20).tolist()) <= {9, 10}
    assert set(reference_counts(0.1, 0.0, 20).tolist()) == {11}
    slow = circuit_counts(1 / MAX_MEAN_COUNT, 0.0006, 3)
    assert set(slow.tolist()) == {SATURATION}
    assert reference_counts(1 / MAX_MEAN_COUNT, 0.05, 50).min() > 0


def test_circuit_stream_that_stops_capturing_is_refused(monkeypatch):
    # Past Δμ = 1/7 the beat signal has no three low samples, so no beat comes
    monkeypatch.setattr(model_counts, "MAX_DELTA_MU", 0.5)
    with pytest.raises(ModelError, match="no count was captured"):
        circuit_counts(0.3, 0.0, 5)


@pytest.mark.parametrize("samples", [0, -1, 2.5, True, "10"])
def test_refused_sample_counts(samples):
    with pytest.raises(ModelError):
        reference_counts(0.003, 0.0006, samples)
    with pytest.raises(ModelError):
        circuit_counts(0.003, 0.0006, samples)


@pytest.mark.parametrize("seed", [-1, 1.5, None])
def test_refused_seeds(seed):
    with pytest.raises(ModelError):
        reference_counts(0.003, 0.0006, 10, seed=seed)


@pytest.mark.parametrize("skew, aperture", [(0.5, 0.0), (-0.5, 0.0), (0.0, -0.01),
                                            (0.0, 0.5), (float("nan"), 0.0)])
def test_refused_sampler_settings(skew, aperture):
    with pytest.raises(ModelError):
        circuit_counts(0.003, 0.0006, 10, skew=skew, aperture=aperture)


@pytest.mark.parametrize("bit", [-1, 10, 1.5, True])
def test_refused_bits(bit):
    with pytest.raises(ModelError):
        bit_p1([300, 301], bit)


@pytest.mark.parametrize("counts", [[], [[300, 301]], [300.0, 301.0], [0, 300], ["300"],
                                    [True, True]])
def test_refused_count_lists(counts):
    with pytest.raises(ModelError):
        count_statistics(counts)
    with pytest.raises(ModelError):
        bit_p1(counts, 0)


def test_one_count_has_no_spread():
    with pytest.raises(ModelError):
        count_statistics([300])


@pytest.mark.parametrize("call", [
    lambda: closed.sigma_g(0.0, 0.0006), lambda: closed.unbiased_bits(-1e-9),
    lambda: closed.unbiased_bits(float("nan")), lambda: closed.worst_bias(float("nan"), 0),
    lambda: closed.bit_bias(1e17, 1.0, 0), lambda: closed.unbiased_bits_worst_case(5.0, -1),
    lambda: closed.unbiased_bits_worst_case(5.0, 0.5),
    lambda: closed.worst_bias(2.0, 10), lambda: closed.bit_bias(10.0, 2.0, 0),
    lambda: closed.optimum_delta_mu(0.0), lambda: closed.best_throughput(-0.001),
    lambda: closed.throughput_smooth(-0.001, 0.0006)])
def test_refused_closed_form_inputs(call):
    with pytest.raises(ModelError):
        call()
