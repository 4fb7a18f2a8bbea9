# ---------------------------------------------------------------------------
# trim.py -- trim code schedule, bit weights and period steps
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bfd.measure import MeasureError

BITS        = 6
CODES       = 2 ** BITS
SHORT_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 40, 48, 56, 63)
ALL_CODES   = tuple(range(CODES))
STEP_ROW    = "trim_step"


class RingStalled(MeasureError):
    """A ring that stops oscillating during the run."""


class SuperpositionError(MeasureError):
    """A composite code whose period is not the sum of its bit weights."""


# ---------------------------------------------------------------------------
# Code schedule
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    code:  int
    start: float                    # s, code applied
    stop:  float                    # s, next code applied


def schedule(codes: tuple[int, ...] | list[int], start: float,
             dwells: list[float]) -> list[Window]:
    """Back-to-back windows, one a code, from start."""
    if len(codes) != len(dwells):
        raise MeasureError(f"{len(codes)} codes and {len(dwells)} dwell times")
    if len(set(codes)) != len(codes):
        raise MeasureError("a code appears twice in the schedule")
    windows = []
    for code, dwell in zip(codes, dwells):
        check_code(code)
        if not (math.isfinite(dwell) and dwell > 0):
            raise MeasureError(f"code {code}: dwell {dwell} s is not positive")
        windows.append(Window(code, start, start + dwell))
        start += dwell
    return windows


def bit_points(windows: list[Window], bit: int, high: float,
               rise: float) -> list[tuple[float, float]]:
    """Corner points of the source of one code bit over the schedule."""
    points = [(0.0, 0.0)]
    level = 0.0
    for window in windows:
        target = high if (window.code >> bit) & 1 else 0.0
        if target != level:
            points += [(window.start, level), (window.start + rise, target)]
            level = target
    return points


def check_code(code: int) -> None:
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise MeasureError(f"code {code!r} is not a whole number from 0 to {CODES - 1}")


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def window_periods(edges: list[float], windows: list[Window],
                   settle: float) -> dict[int, float]:
    """One period a window, between the first two rising edges that follow
    the code change by at least settle and lie inside the window."""
    periods = {}
    for window in windows:
        after = [edge for edge in edges if window.start + settle <= edge]
        if not after:
            raise RingStalled(f"code {window.code}: no rising edge from "
                              f"{1e9 * (window.start + settle):.3f} ns on, the ring has stopped")
        inside = [edge for edge in after if edge <= window.stop]
        if len(inside) < 2:
            raise MeasureError(f"code {window.code}: {len(inside)} rising edges between "
                               f"{1e9 * (window.start + settle):.3f} and "
                               f"{1e9 * window.stop:.3f} ns, fewer than the two of a period; "
                               f"the dwell is too short")
        periods[window.code] = inside[1] - inside[0]
    return periods


# ---------------------------------------------------------------------------
# Bit weights and steps
# ---------------------------------------------------------------------------

def check_periods(periods: dict[int, float]) -> None:
    for code, period in periods.items():
        check_code(code)
        if not (math.isfinite(period) and period > 0):
            raise MeasureError(f"code {code}: period {period} s is not positive and finite")


def bit_weights(periods: dict[int, float]) -> list[float]:
    """Period that each bit adds alone, read at its one-bit code, in s."""
    check_periods(periods)
    missing = [code for code in [0] + [1 << bit for bit in range(BITS)] if code not in periods]
    if missing:
        raise MeasureError(f"codes {missing} were not read, so the bit weights are unknown")
    return [periods[1 << bit] - periods[0] for bit in range(BITS)]


@dataclass(frozen=True)
class TrimModel:
    """Period of a code as code 0 plus the sum S of its bit weights, less a
    compression common to the whole bank, kappa * S**2 / T0."""
    base:        float              # s, code 0
    weights:     tuple[float, ...]  # s, one a bit
    compression: float              # kappa, dimensionless

    def added(self, code: int) -> float:
        check_code(code)
        return sum(self.weights[bit] for bit in range(BITS) if (code >> bit) & 1)

    def period(self, code: int) -> float:
        added = self.added(code)
        return self.base + added + self.compression * added * added / self.base


FIT_ROUNDS = 50


def fit_model(periods: dict[int, float], compressed: bool = True) -> TrimModel:
    """Bit weights, and the compression that fits the composite codes best
    in least squares; without compression, the plain sum of the weights."""
    readings = bit_weights(periods)
    base = periods[0]
    composites = [code for code in sorted(periods) if bin(code).count("1") >= 2]
    kappa = 0.0
    weights = list(readings)
    if not compressed or not composites:
        return TrimModel(base, tuple(weights), 0.0)
    for _ in range(FIT_ROUNDS):
        # Each one-bit reading holds its own compression, w + kappa w**2 / T0
        roots = [1 + 4 * kappa * reading / base for reading in readings]
        if min(roots) <= 0:
            raise MeasureError(f"compression {kappa:.4g} has no bit weights that fit")
        weights = [2 * reading / (1 + math.sqrt(root)) for reading, root in zip(readings, roots)]
        model = TrimModel(base, tuple(weights), 0.0)
        shape = [model.added(code) ** 2 / base for code in composites]
        error = [periods[code] - model.period(code) for code in composites]
        if sum(value * value for value in shape) == 0:
            break
        update = (sum(e * q for e, q in zip(error, shape))
                  / sum(q * q for q in shape))
        if abs(update - kappa) <= 1e-9 * max(1.0, abs(update)):
            kappa = update
            break
        kappa = update
    else:
        raise MeasureError(f"the compression did not settle in {FIT_ROUNDS} rounds")
    roots = [1 + 4 * kappa * reading / base for reading in readings]
    weights = [2 * reading / (1 + math.sqrt(root)) for reading, root in zip(readings, roots)]
    return TrimModel(base, tuple(weights), kappa)


def composed_period(periods: dict[int, float], code: int, compressed: bool = True) -> float:
    """Period of a code from the model fitted to the readings."""
    return fit_model(periods, compressed).period(code)


def residuals_pct(periods: dict[int, float], compressed: bool = True) -> dict[int, float]:
    """Measured against modelled period of every code read with two or more
    bits set, in percent of the modelled period."""
    model = fit_model(periods, compressed)
    residuals = {}
    for code in sorted(periods):
        if bin(code).count("1") >= 2:
            modelled = model.period(code)
            residuals[code] = 100 * (periods[code] - modelled) / modelled
    return residuals


def check_superposition(residuals: dict[str, dict[int, float]], limit_pct: float) -> None:
    """Refuse the computed steps where a residual exceeds the limit; the
    worst residual is named."""
    if not (math.isfinite(limit_pct) and limit_pct > 0):
        raise MeasureError(f"residual limit {limit_pct} % is not positive")
    worst = None
    for ring, by_code in residuals.items():
        for code, residual in by_code.items():
            if not math.isfinite(residual):
                raise MeasureError(f"ring {ring}, code {code}: residual {residual}")
            if worst is None or abs(residual) > abs(worst[2]):
                worst = (ring, code, residual)
    if worst is None:
        raise MeasureError("no composite code was read, so superposition is untested")
    ring, code, residual = worst
    if abs(residual) > limit_pct:
        raise SuperpositionError(f"ring {ring}, code {code}: period {residual:+.5f} % from the "
                                 f"sum of its bit weights, past the {limit_pct:.5f} % limit, so "
                                 f"the steps cannot be computed from the bit weights")


def steps_pct(periods: dict[int, float], compressed: bool = True) -> list[float]:
    """Step of every code transition from the model, in percent of the
    period of the lower code."""
    model = fit_model(periods, compressed)
    composed = [model.period(code) for code in ALL_CODES]
    return [100 * (upper - lower) / lower for lower, upper in zip(composed, composed[1:])]


def measured_steps_pct(periods: dict[int, float]) -> dict[int, float]:
    """Step from code c to c + 1 wherever both were read, keyed by c."""
    check_periods(periods)
    return {code: 100 * (periods[code + 1] - periods[code]) / periods[code]
            for code in sorted(periods) if code + 1 in periods}


def monotonic(steps: dict[str, list[float]]) -> int:
    """1 where every step of every ring is positive, else 0."""
    if not steps or any(len(values) != CODES - 1 for values in steps.values()):
        raise MeasureError(f"monotonic needs the {CODES - 1} steps of each ring")
    for ring, values in steps.items():
        for code, step in enumerate(values):
            if not math.isfinite(step):
                raise MeasureError(f"ring {ring}, step from code {code}: {step}")
    return int(all(step > 0 for values in steps.values() for step in values))


def largest_difference(short: list[float], long: dict[int, float]) -> tuple[int, float]:
    """Code and size of the largest difference between computed and
    measured steps, in percentage points."""
    if len(short) != CODES - 1 or sorted(long) != list(range(CODES - 1)):
        raise MeasureError(f"the comparison needs all {CODES - 1} steps of both forms")
    worst = None
    for code in range(CODES - 1):
        difference = long[code] - short[code]
        if not math.isfinite(difference):
            raise MeasureError(f"step from code {code}: difference {difference}")
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (code, difference)
    return worst


# ---------------------------------------------------------------------------
# Specification
# ---------------------------------------------------------------------------

def least_step_pct(limits: str | Path) -> float:
    """Least step that the specification allows, in percent."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError:
        raise MeasureError(f"{path}: missing") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: not TOML ({error})") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == STEP_ROW]
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows named {STEP_ROW}, expected one")
    least = rows[0].get("min")
    if isinstance(least, bool) or not isinstance(least, (int, float)) \
            or not (math.isfinite(least) and least > 0):
        raise MeasureError(f"{path}: {STEP_ROW} has no positive min ({least!r})")
    return float(least)
