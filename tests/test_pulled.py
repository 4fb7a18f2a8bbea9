# ---------------------------------------------------------------------------
# test_pulled.py -- Adler count of the pulled ring pair
# ---------------------------------------------------------------------------

from __future__ import annotations

import math

import numpy as np
import pytest

from bfd.model import circuit_counts
from bfd.model.counts import ModelError
from bfd.model.pulled import LOCKED_COUNT, RingsLocked, adler_count, printed_count

LOCK = 0.0005               # the lock_range row's 0.05 %


# ---------------------------------------------------------------------------
# Unpulled and pulled counts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delta_mu", [1 / 272, 0.0025, 0.02])
def test_zero_lock_range_gives_the_unpulled_count(delta_mu):
    assert adler_count(delta_mu, 0.0) == pytest.approx(1 / delta_mu - 1, rel=1e-12)


def test_zero_lock_range_against_the_circuit_stream():
    # The circuit-definition stream at a small jitter holds the unpulled mean
    delta_mu = 0.01
    counts = circuit_counts(delta_mu, 1e-5, 4000, seed=3)
    assert np.mean(counts) == pytest.approx(adler_count(delta_mu, 0.0), abs=0.05)


def test_hand_calculation_of_a_pulled_count():
    # Δμ = 0.25 %, K = 0.05 %: 1/sqrt(6.25e-6 - 2.5e-7) - 1 = 407.25
    assert adler_count(0.0025, LOCK) == pytest.approx(407.2483, abs=1e-3)


def test_pulling_raises_the_count():
    assert adler_count(0.004, 0.0002) > adler_count(0.004, 0.0001) > adler_count(0.004, 0.0)


def test_both_signs_of_the_detuning():
    # With ring A the slower it completes fewer cycles than ring B between
    # beats, so the count is two more than at the same detuning of the other sign
    for delta_mu in (0.003, 0.02):
        positive = adler_count(delta_mu, 0.0004)
        negative = adler_count(-delta_mu, 0.0004)
        assert negative == pytest.approx(positive + 2, rel=1e-12)
        assert negative == pytest.approx(1 / math.sqrt(delta_mu**2 - 0.0004**2) + 1)


# ---------------------------------------------------------------------------
# Lock range
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_just_outside_the_lock_range_the_rings_beat(sign):
    count = adler_count(sign * LOCK * (1 + 1e-6), LOCK)
    assert math.isfinite(count) and count > 1e4


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("delta_mu", [LOCK * (1 - 1e-6), LOCK, 0.0])
def test_inside_the_lock_range_the_count_is_refused(sign, delta_mu):
    with pytest.raises(RingsLocked, match="lock"):
        adler_count(sign * delta_mu, LOCK)


def test_a_bench_prints_a_locked_pair_as_a_failing_count():
    count, reason = printed_count(0.0004, LOCK)
    assert count == LOCKED_COUNT == 0.0
    assert "lock" in reason
    count, reason = printed_count(0.003, LOCK)
    assert count == pytest.approx(adler_count(0.003, LOCK)) and reason is None


# ---------------------------------------------------------------------------
# Garbled inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delta_mu, lock_range", [
    ("0.01", 0.0),
    (None, 0.0),
    (True, 0.0),
    (float("nan"), 0.0),
    (float("inf"), 0.0),
    (0.2, 0.0),
    (-0.2, 0.0),
    (0.01, -1e-6),
    (0.01, "0.0005"),
    (0.01, float("nan")),
    (0.01, 0.1),
])
def test_garbled_inputs_are_refused(delta_mu, lock_range):
    with pytest.raises(ModelError):
        adler_count(delta_mu, lock_range)


@pytest.mark.parametrize("delta_mu", [1e-300, 5e-324])
def test_a_tiny_detuning_gives_a_count_or_a_clear_refusal(delta_mu):
    try:
        count = adler_count(delta_mu, 0.0)
    except ModelError as error:
        assert "finite" in str(error)
    else:
        assert math.isfinite(count) and count > 1e299


def test_a_garbled_input_is_not_taken_for_a_locked_pair():
    with pytest.raises(ModelError) as error:
        printed_count(float("nan"), LOCK)
    assert not isinstance(error.value, RingsLocked)
