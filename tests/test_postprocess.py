# ---------------------------------------------------------------------------
# test_postprocess.py -- von Neumann and XOR algebra and seeded streams
# ---------------------------------------------------------------------------

from __future__ import annotations

import math

import numpy as np
import pytest
import sympy

from bfd.model.counts import ModelError
from bfd.model.postprocess import (EPSILON, biased_bits, is_identity, von_neumann,
                                   von_neumann_p1_symbolic, von_neumann_rate_symbolic,
                                   xor_bias_closed, xor_blocks, xor_p1_symbolic)

STREAM   = 10**6
SIGMAS   = 4          # standard errors allowed against the algebra
BIASES   = (0.3, -0.3)
BLOCKS   = range(2, 7)
HALF     = sympy.Rational(1, 2)


# ---------------------------------------------------------------------------
# Symbolic identities
# ---------------------------------------------------------------------------

def test_von_neumann_rate_identity():
    assert is_identity(von_neumann_rate_symbolic(), sympy.Rational(1, 4) - EPSILON**2)


def test_von_neumann_output_is_unbiased():
    assert is_identity(von_neumann_p1_symbolic(), HALF)


@pytest.mark.parametrize("block", BLOCKS)
def test_xor_bias_identity(block):
    bias = xor_p1_symbolic(block) - HALF
    assert is_identity(bias, xor_bias_closed(block))
    size = sympy.Abs(xor_bias_closed(block)) - 2**(block - 1) * sympy.Abs(EPSILON)**block
    assert sympy.simplify(size) == 0


def test_xor_of_two_bits_by_hand():
    # P(1) = 2·p·(1 - p) = 1/2 - 2ε²: bias 0.02 at ε = 0.1, towards 0
    assert xor_p1_symbolic(2).subs(EPSILON, sympy.Rational(1, 10)) == sympy.Rational(48, 100)


def test_identity_tells_a_factor_of_two():
    assert not is_identity(von_neumann_rate_symbolic(), sympy.Rational(1, 4) - 2 * EPSILON**2)
    assert not is_identity(xor_p1_symbolic(3) - HALF, 2 * xor_bias_closed(3))


# ---------------------------------------------------------------------------
# Seeded streams
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("epsilon", BIASES)
def test_von_neumann_stream(epsilon):
    bits = biased_bits(epsilon, STREAM, seed=21)
    out = von_neumann(bits)

    # Pairs that differ are Bernoulli(1/2 - 2ε²) over STREAM/2 pairs
    rate = 0.25 - epsilon**2
    pair = 2 * rate
    error = math.sqrt(STREAM / 2 * pair * (1 - pair)) / STREAM
    assert abs(out.size / STREAM - rate) < SIGMAS * error
    assert abs(out.size / STREAM - (0.25 - 2 * epsilon**2)) > 2 * SIGMAS * error

    error = 0.5 / math.sqrt(out.size)
    assert abs(out.mean() - 0.5) < SIGMAS * error


@pytest.mark.parametrize("epsilon", BIASES)
@pytest.mark.parametrize("block", BLOCKS)
def test_xor_stream(epsilon, block):
    bits = biased_bits(epsilon, STREAM, seed=22)
    out = xor_blocks(bits, block)
    expected = 0.5 + float(xor_bias_closed(block).subs(EPSILON, epsilon))
    error = math.sqrt(expected * (1 - expected) / out.size)
    assert abs(out.mean() - expected) < SIGMAS * error

    # The stream tells the bias from twice or half of it, and from the other sign
    bias = expected - 0.5
    for wrong in (2 * bias, bias / 2, -bias):
        assert abs(out.mean() - 0.5 - wrong) > SIGMAS * error


def test_biased_bits_have_their_bias():
    bits = biased_bits(0.1, STREAM, seed=23)
    assert abs(bits.mean() - 0.6) < SIGMAS * math.sqrt(0.24 / STREAM)


def test_small_streams_by_hand():
    assert von_neumann([0, 1, 1, 0, 1, 1, 0, 0, 1]).tolist() == [0, 1]
    assert xor_blocks([1, 1, 0, 1, 0, 0, 1], 3).tolist() == [0, 1]


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0.0, 1.0], [[0, 1]], ["1", "0"]])
def test_refused_bit_streams(bits):
    with pytest.raises(ModelError):
        von_neumann(bits)
    with pytest.raises(ModelError):
        xor_blocks(bits, 2)


@pytest.mark.parametrize("block", [1, 0, -2, 2.5, True, 65])
def test_refused_blocks(block):
    with pytest.raises(ModelError):
        xor_blocks([0, 1] * 40, block)
    with pytest.raises(ModelError):
        xor_p1_symbolic(block)


def test_too_few_bits_for_a_block():
    with pytest.raises(ModelError):
        xor_blocks([0, 1, 1], 4)


@pytest.mark.parametrize("epsilon, samples", [(0.5, 10), (-0.5, 10), (float("nan"), 10),
                                              (0.1, 0), (0.1, -5)])
def test_refused_bias_and_length(epsilon, samples):
    with pytest.raises(ModelError):
        biased_bits(epsilon, samples)


def test_refused_bits_stay_unwritten():
    bits = np.array([0, 1, 3], dtype=np.int8)
    with pytest.raises(ModelError):
        von_neumann(bits)
    assert bits.tolist() == [0, 1, 3]
