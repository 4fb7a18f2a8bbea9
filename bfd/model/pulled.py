# ---------------------------------------------------------------------------
# pulled.py -- mean count of a pulled ring pair, Adler's law
# ---------------------------------------------------------------------------

from __future__ import annotations

import math

from bfd.model.counts import MAX_DELTA_MU, ModelError, _real

LOCKED_COUNT = 0.0          # printed for a locked pair: no beat, so no capture


class RingsLocked(ModelError):
    """A detuning inside the lock range: the rings lock and no beat comes."""

    def __init__(self, delta_mu: float, lock_range: float):
        self.delta_mu = delta_mu
        self.lock_range = lock_range
        super().__init__(f"delta_mu {100 * delta_mu:.5f} % lies inside the lock range of "
                         f"{100 * lock_range:.5f} %, so the rings lock and no beat comes")


# ---------------------------------------------------------------------------
# Adler count
# ---------------------------------------------------------------------------

def check_lock_range(lock_range) -> float:
    """Lock range K, a half-width in units of ring B's mean period."""
    lock_range = _real("lock_range", lock_range)
    if lock_range < 0:
        raise ModelError(f"lock_range: {lock_range} is negative")
    if lock_range >= MAX_DELTA_MU:
        raise ModelError(f"lock_range: {lock_range} is not below {MAX_DELTA_MU}")
    return lock_range


def adler_count(delta_mu, lock_range) -> float:
    """Mean count of the circuit for a detuning Δμ = (TB - TA)/TB of the
    free-running rings and a lock range K.

    The beat phase slips at sqrt(Δμ² - K²) a period on average (Adler), and
    the count of B periods between rising edges of A sampled on B is
    1/sqrt(Δμ² - K²) - 1. With ring A the slower (Δμ < 0) it completes fewer
    cycles than B between beats, and the count is 1/sqrt(Δμ² - K²) + 1."""
    delta_mu = _real("delta_mu", delta_mu)
    lock_range = check_lock_range(lock_range)
    if delta_mu == 0:
        raise RingsLocked(delta_mu, lock_range)
    if abs(delta_mu) > MAX_DELTA_MU:
        raise ModelError(f"delta_mu: {delta_mu} is beyond ±{MAX_DELTA_MU}, where the mean "
                         f"count falls below the guard")
    if abs(delta_mu) <= lock_range:
        raise RingsLocked(delta_mu, lock_range)
    # Two roots, so that a tiny detuning does not underflow to a zero slip
    slip = math.sqrt(abs(delta_mu) - lock_range) * math.sqrt(abs(delta_mu) + lock_range)
    count = 1.0 / slip - math.copysign(1.0, delta_mu)
    if not math.isfinite(count):
        raise ModelError(f"delta_mu: {delta_mu} gives no finite count")
    return count


def printed_count(delta_mu, lock_range) -> tuple[float, str | None]:
    """The count that a bench prints, and the reason where the rings lock.

    A locked pair gives no beat and no capture, so it prints 0, which lies
    below every count window and fails the row."""
    try:
        return adler_count(delta_mu, lock_range), None
    except RingsLocked as locked:
        return LOCKED_COUNT, str(locked)
