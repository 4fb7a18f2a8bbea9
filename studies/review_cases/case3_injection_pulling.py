#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# case3_injection_pulling.py -- benches and loop against ring pulling
# ---------------------------------------------------------------------------

import sys

import numpy as np

from cycle_model import PERIOD_B, Block, Inputs, Logic, Wave, mean_count

LOGIC     = Logic(compare="counter")
MISMATCH  = 0.0
STEP      = 0.0004
WINDOW    = (20.0, 160.0)       # ns, one calibration run of the plan's budget
PHASES    = np.arange(8) / 8    # phase of the pulling law against the in-phase start
LOCK_RULE = 1 / 272
HELD      = Inputs(cal_hold=Wave(1))

# Pulling strength as a fraction of the period, and the harmonic of the beat
# phase that it acts on. The last entry is the 15th-harmonic term fitted to the
# shared-supply ngspice run of case3_injection_pulling_spice.py.
PULLING   = ((0.0, 1), (0.001, 1), (0.002, 1), (0.003, 1), (0.004, 1), (0.00164, 15))


def short_window(pointer: int, pulling: tuple[float, int], phase: float) -> float:
    """Delta-mu from ring A's periods inside one short run."""
    block = Block(MISMATCH, STEP, LOGIC, seed=21, pulling=pulling[0], pulling_harmonic=pulling[1],
                  pulling_phase=phase)
    block.pointer = pointer
    block.run(WINDOW[1], HELD)
    edges = np.array([t for t in block.edges_a if WINDOW[0] <= t <= WINDOW[1]])
    period_a = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return 1 - period_a / PERIOD_B


def bench_pointer(pulling: tuple[float, int], phase: float) -> int:
    """The plan's calibration bench, the loop's rule on short-window periods."""
    return next(p for p in range(127) if short_window(p, pulling, phase) <= LOCK_RULE)


def full_beats(pointer: int, pulling: tuple[float, int], phase: float) -> list[int]:
    """Captured counts over three whole beats of count 500 at a frozen pointer."""
    block = Block(MISMATCH, STEP, LOGIC, seed=22, pulling=pulling[0], pulling_harmonic=pulling[1],
                  pulling_phase=phase)
    block.pointer = pointer
    block.run(4 * 500 * PERIOD_B, HELD)
    return [c.count for c in block.captures]


def hardware_loop(pulling: tuple[float, int], phase: float) -> dict:
    """The loop itself, reading beats of the pulled pair, then a drift of -0.13 %."""
    block = Block(MISMATCH, STEP, LOGIC, seed=23, pulling=pulling[0], pulling_harmonic=pulling[1],
                  pulling_phase=phase)
    block.run(2_000_000.0, until=lambda b: b.cal_done or b.cal_fail)
    pointer, delta_mu = block.pointer, block.delta_mu()
    after = len(block.captures)
    block.run(block.next_b + 20 * 300 * PERIOD_B, start=block.next_b)
    locked = [c.count for c in block.captures[after:]]
    block.mismatch -= 0.0013
    drift_start = len(block.captures)
    block.run(block.next_b + 20 * 500 * PERIOD_B, start=block.next_b)
    drifted = [c.count for c in block.captures[drift_start:]]
    return {"pointer": pointer, "delta_mu": delta_mu, "done": block.cal_done,
            "count": float(np.mean(locked)) if locked else 0.0,
            "drifted": float(np.mean(drifted)) if drifted else None}


def span(values, form: str = "6.1f") -> str:
    values = [v for v in values if v is not None]
    if not values:
        return "none"
    return f"{min(values):{form}}-{max(values):{form}}"


def capture_row(pulling: tuple[float, int]) -> float:
    """Mean count at delta-mu 2 %, against the same pair unpulled."""
    counts = []
    for strength in (pulling[0], 0.0):
        block = Block(MISMATCH, STEP, LOGIC, seed=24, pulling=strength,
                      pulling_harmonic=pulling[1], pulling_phase=0.25)
        block.pointer = 13
        block.run(40_000.0, HELD)
        counts.append(np.mean([c.count for c in block.captures]))
    return counts[0] / counts[1]


def main() -> int:
    print(f"m = {MISMATCH * 100:.2f} %, s = {STEP * 100:.2f} %, jitter 1.5e-4, rings start in phase, "
          f"pulling law K sin(2 pi (n phi - psi)) on ring A, psi over {len(PHASES)} values")

    # Plan as written
    print("\nPlan as written: calibration bench on a 140 ns window, capture row at delta-mu 2 %")
    print(f"  {'K %':>5s} {'n':>2s} {'pointers':>9s} {'bench count':>13s} {'locked at bench pointer':>24s} "
          f"{'capture row change':>19s}")
    chosen = {}
    for pulling in PULLING:
        pointers = [bench_pointer(pulling, phase) for phase in PHASES]
        chosen[pulling] = pointers
        counts = [mean_count(short_window(p, pulling, phase)) for p, phase in zip(pointers, PHASES)]
        locked = sum(abs(MISMATCH + (63 - p) * STEP) < pulling[0] for p in pointers)
        change = capture_row(pulling) - 1
        print(f"  {pulling[0] * 100:5.2f} {pulling[1]:2d} {span(pointers, 'd'):>9s} {span(counts):>13s} "
              f"{locked:18d} of {len(PHASES)} {change * 100:18.2f}%")

    # Whole beats and the loop itself
    print("\nFix: 10 us (three beats of count 500) at the bench's pointer, and the loop itself")
    print(f"  {'K %':>5s} {'n':>2s} {'no capture':>12s} {'count':>13s} {'loop pointer':>12s} "
          f"{'cal_done':>8s} {'loop count':>13s} {'no beat after drift':>19s} {'drifted count':>13s}")
    for pulling in PULLING:
        beats = [full_beats(p, pulling, phase) for p, phase in zip(chosen[pulling], PHASES)]
        silent = sum(len(counts) == 0 for counts in beats)
        means = [float(np.mean(counts)) if counts else None for counts in beats]
        loops = [hardware_loop(pulling, phase) for phase in PHASES]
        stopped = sum(loop["drifted"] is None for loop in loops)
        print(f"  {pulling[0] * 100:5.2f} {pulling[1]:2d} {silent:7d} of {len(PHASES)} {span(means):>13s} "
              f"{span([l['pointer'] for l in loops], 'd'):>12s} "
              f"{sum(l['done'] for l in loops):3d} of {len(PHASES)} "
              f"{span([l['count'] for l in loops]):>13s} {stopped:14d} of {len(PHASES)} "
              f"{span([l['drifted'] for l in loops], '6.0f'):>13s}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
