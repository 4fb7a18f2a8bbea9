# ---------------------------------------------------------------------------
# closed_forms.py -- the reference's count statistics in closed form
# ---------------------------------------------------------------------------

from __future__ import annotations

import math

from bfd.model.counts import (COUNTER_BITS, MAX_MEAN_COUNT, ModelError, _real, check_bit,
                              check_point, check_sigma)

P1_LIMIT    = 0.0009        # |p1 - 1/2| that passes the frequency test
BITS_FACTOR = 40 / 23       # equation 12


# ---------------------------------------------------------------------------
# Mean and spread of the count (equations 6 to 11)
# ---------------------------------------------------------------------------

def mean_count(delta_mu) -> float:
    """E(N) = 1/Δμ, equation 8."""
    delta_mu, _ = check_point(delta_mu, 0.0)
    return 1.0 / delta_mu


def mean_count_correction(delta_mu, sigma) -> float:
    """Second term of equation 6 times N: (σ²/Δμ²)(2/Δμ - 1)."""
    delta_mu, sigma = check_point(delta_mu, sigma)
    return sigma**2 / delta_mu**2 * (2.0 / delta_mu - 1.0)


def count_variance(delta_mu, sigma) -> float:
    """Equation 9 with N = 1/Δμ."""
    delta_mu, sigma = check_point(delta_mu, sigma)
    return sigma**2 / delta_mu * (1.0 - 2.0 / delta_mu + 2.0 / delta_mu**2)


def sigma_g(delta_mu, sigma) -> float:
    """σ_G = √2·σ/Δμ^1.5, equation 11."""
    delta_mu, sigma = check_point(delta_mu, sigma)
    return math.sqrt(2.0) * sigma / delta_mu**1.5


# ---------------------------------------------------------------------------
# Bias of one count bit (section 4.3, Table II)
# ---------------------------------------------------------------------------

def _spread(value) -> float:
    value = _real("sigma_g", value)
    if value <= 0:
        raise ModelError(f"sigma_g: {value} is not above zero")
    return value


def bit_bias(mean, spread, bit) -> float:
    """p1 - 1/2 of one bit of a Gaussian count N(mean, spread²) rounded to
    whole counts."""
    mean = _real("mean", mean)
    spread = _spread(spread)
    bit = check_bit(bit)
    reach = 12 * spread + 1
    if mean - reach < 0:
        raise ModelError(f"mean: {mean} leaves counts below zero at sigma_g {spread}")
    if mean + reach > 4 * MAX_MEAN_COUNT:
        raise ModelError(f"mean: {mean} is above {4 * MAX_MEAN_COUNT} counts")

    first = math.floor(mean - reach)
    last = math.ceil(mean + reach)
    scale = spread * math.sqrt(2.0)
    ones = 0.0
    for count in range(first, last + 1):
        if (count >> bit) & 1:
            ones += 0.5 * (math.erf((count + 0.5 - mean) / scale)
                           - math.erf((count - 0.5 - mean) / scale))
    return ones - 0.5


def worst_mean(bit, spread) -> float:
    """Worst-case mean 2^k·m + 2^(k-1) - 1/2 for bit k, with m odd and the
    whole distribution above zero."""
    bit = check_bit(bit)
    spread = _spread(spread)
    run = 2**bit
    lowest = 12 * spread + 2 * run
    multiple = math.ceil((lowest - run / 2 + 0.5) / run)
    if multiple % 2 == 0:
        multiple += 1
    return run * multiple + run / 2 - 0.5


def worst_bias(spread, bit) -> float:
    """ε = |p1 - 1/2| of bit k at its worst-case mean, as in Table II."""
    return abs(bit_bias(worst_mean(bit, spread), spread, bit))


def unbiased_bits_worst_case(spread, limit=P1_LIMIT) -> int:
    """Low bits, from b0 up, whose worst-case ε stays within the limit."""
    limit = _real("limit", limit)
    if not 0 < limit < 0.5:
        raise ModelError(f"limit: {limit} is not between 0 and 1/2")
    bits = 0
    while bits < COUNTER_BITS and worst_bias(spread, bits) <= limit:
        bits += 1
    return bits


# ---------------------------------------------------------------------------
# Unbiased bits and throughput (equations 12 to 15)
# ---------------------------------------------------------------------------

def unbiased_bits(spread) -> int:
    """floor(log2(40/23) + log2 σ_G), equation 12, and never below 0.

    A count without jitter (σ_G = 0) has no unbiased bit."""
    spread = _real("sigma_g", spread)
    if spread < 0:
        raise ModelError(f"sigma_g: {spread} is negative")
    if spread == 0:
        return 0
    return max(math.floor(math.log2(BITS_FACTOR) + math.log2(spread)), 0)


def throughput(delta_mu, sigma) -> float:
    """Δμ times the unbiased bits of equation 12, equation 13."""
    return delta_mu * unbiased_bits(sigma_g(delta_mu, sigma))


def throughput_smooth(delta_mu, sigma) -> float:
    """Equation 13 without the floor, equation 14."""
    delta_mu, sigma = check_point(delta_mu, sigma)
    return delta_mu * (math.log2(BITS_FACTOR) + math.log2(sigma) - 1.5 * math.log2(delta_mu)
                       + 0.5)


def _jitter(sigma) -> float:
    sigma = check_sigma(sigma)
    if sigma == 0:
        raise ModelError("sigma: 0 has no optimum; the count carries no jitter")
    return sigma


def optimum_delta_mu(sigma) -> float:
    """Δμ = 2^((2/3)·log2(40·√2·σ/23) - 1/ln 2), where equation 14 peaks."""
    sigma = _jitter(sigma)
    return 2.0**(2.0 / 3.0 * math.log2(40.0 * math.sqrt(2.0) * sigma / 23.0) - 1.0 / math.log(2))


def best_throughput(sigma) -> tuple[float, int]:
    """Δμ and bit count where equation 13 peaks.

    Each bit count b holds up to the Δμ where σ_G falls to (23/40)·2^b, so the
    peak lies at the upper end of one plateau."""
    sigma = _jitter(sigma)
    best = (0.0, 0)
    for bits in range(1, COUNTER_BITS + 1):
        edge = (math.sqrt(2.0) * sigma / (2**bits / BITS_FACTOR))**(2.0 / 3.0)
        if bits * edge > best[0] * best[1]:
            best = (edge, bits)
    return best
