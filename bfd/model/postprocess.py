# ---------------------------------------------------------------------------
# postprocess.py -- von Neumann and block-wise XOR correctors
# ---------------------------------------------------------------------------

from __future__ import annotations

import numpy as np
import sympy

from bfd.model.counts import (ModelError, _real, _whole, check_samples, check_seed,
                              whole_numbers)

EPSILON = sympy.Symbol("epsilon", real=True)
MAX_BLOCK = 64


# ---------------------------------------------------------------------------
# Symbolic derivations for bits of P(1) = 1/2 + ε
# ---------------------------------------------------------------------------

def von_neumann_rate_symbolic() -> sympy.Expr:
    """Output bits per input bit: a pair gives one bit when its bits differ."""
    one = sympy.Rational(1, 2) + EPSILON
    zero = 1 - one
    return sympy.expand((one * zero + zero * one) / 2)


def von_neumann_p1_symbolic() -> sympy.Expr:
    """P(1) of an output bit: pair 10 against pairs 10 and 01."""
    one = sympy.Rational(1, 2) + EPSILON
    zero = 1 - one
    return sympy.simplify(one * zero / (one * zero + zero * one))


def xor_p1_symbolic(block: int) -> sympy.Expr:
    """P(1) of the XOR of a block of independent bits, summed over every odd
    number of ones in the block."""
    block = check_block(block)
    one = sympy.Rational(1, 2) + EPSILON
    zero = 1 - one
    total = sum(sympy.binomial(block, ones) * one**ones * zero**(block - ones)
                for ones in range(1, block + 1, 2))
    return sympy.expand(total)


def xor_bias_closed(block: int) -> sympy.Expr:
    """Signed bias of the XOR output, -(-2ε)^d/2; its size is 2^(d-1)·|ε|^d."""
    block = check_block(block)
    return sympy.expand(-(-2 * EPSILON)**block / 2)


def is_identity(left: sympy.Expr, right: sympy.Expr) -> bool:
    return sympy.expand(left - right) == 0


# ---------------------------------------------------------------------------
# Seeded bit streams
# ---------------------------------------------------------------------------

def check_block(block) -> int:
    block = _whole("block", block, 2)
    if block > MAX_BLOCK:
        raise ModelError(f"block: {block} is above {MAX_BLOCK}")
    return block


def check_bits(bits) -> np.ndarray:
    values = whole_numbers("bits", bits)
    if np.any((values != 0) & (values != 1)):
        raise ModelError("bits: a value other than 0 and 1")
    return values.astype(np.int8, copy=False)


def biased_bits(epsilon, samples, seed=1) -> np.ndarray:
    """Independent bits with P(1) = 1/2 + ε."""
    epsilon = _real("epsilon", epsilon)
    if not -0.5 < epsilon < 0.5:
        raise ModelError(f"epsilon: {epsilon} is not inside -1/2 to 1/2")
    samples = check_samples(samples)
    rng = np.random.default_rng(check_seed(seed))
    return (rng.random(samples) < 0.5 + epsilon).astype(np.int8)


def von_neumann(bits) -> np.ndarray:
    """First bit of every pair whose bits differ."""
    values = check_bits(bits)
    pairs = values[:values.size // 2 * 2].reshape(-1, 2)
    return pairs[pairs[:, 0] != pairs[:, 1], 0]


def xor_blocks(bits, block) -> np.ndarray:
    """XOR of each whole block of bits; a part block at the end is dropped."""
    values = check_bits(bits)
    block = check_block(block)
    whole = values[:values.size // block * block].reshape(-1, block)
    if whole.shape[0] == 0:
        raise ModelError(f"bits: {values.size} bits make no block of {block}")
    return np.bitwise_xor.reduce(whole, axis=1)
