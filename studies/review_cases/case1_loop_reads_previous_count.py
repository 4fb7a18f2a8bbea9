#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# case1_loop_reads_previous_count.py -- lock point of the loop's comparison
# ---------------------------------------------------------------------------

import sys

import numpy as np

from cycle_model import LOCK_COUNT, Block, Logic, mean_count

PLAN       = Logic(compare="register")
FIX        = Logic(compare="counter")
AFTER_LOCK = 30
STOP       = 400_000.0
SAMPLES    = 60
MISMATCH   = (-0.022, 0.029)
LOW_EDGE   = 1 / 501            # delta-mu of a mean count of 500


def calibrate(mismatch: float, step: float, logic: Logic, seed: int) -> dict:
    block = Block(mismatch, step, logic, seed=seed)
    block.run(STOP, until=lambda b: b.cal_done or b.cal_fail)
    locked_at = len(block.captures)
    block.run(STOP, start=block.next_b,
              until=lambda b: len(b.captures) >= locked_at + AFTER_LOCK)
    counts = [capture.count for capture in block.captures[locked_at:]]
    return {
        "pointer":  block.pointer,
        "delta_mu": block.delta_mu(),
        "count":    float(np.mean(counts)),
        "done":     block.cal_done,
        "fail":     block.cal_fail,
    }


def first_lock_pointer(mismatch: float, step: float) -> int:
    return next(p for p in range(127) if mean_count(mismatch + (63 - p) * step) >= LOCK_COUNT)


# ---------------------------------------------------------------------------
# Reviewer's example, three pointers 0.1% apart
# ---------------------------------------------------------------------------

def example() -> None:
    step, mismatch = 0.001, 0.0007
    print("Example: s = 0.1 %, m = 0.07 %, so pointers 60, 61, 62 give delta-mu 0.37, 0.27, 0.17 %")
    for pointer in (60, 61, 62):
        print(f"  pointer {pointer}: mean count {mean_count(mismatch + (63 - pointer) * step):6.1f}")
    for name, logic in (("plan, loop reads capture register", PLAN),
                        ("fix, loop reads the counter being captured", FIX)):
        result = calibrate(mismatch, step, logic, seed=11)
        outside = not 200 <= result["count"] <= 500
        print(f"  {name:44s} final pointer {result['pointer']:3d}  "
              f"locked count {result['count']:6.1f}  cal_done {int(result['done'])}  "
              f"count outside 200 to 500 with cal_done {int(outside and result['done'])}")


# ---------------------------------------------------------------------------
# Sweep of the mismatch over the pointer's coverage
# ---------------------------------------------------------------------------

def sweep(step: float) -> None:
    rng = np.random.default_rng(2024)
    mismatches = rng.uniform(*MISMATCH, SAMPLES)
    print(f"\nSweep: s = {step * 100:.2f} %, {SAMPLES} values of m from "
          f"{MISMATCH[0] * 100:.1f} to {MISMATCH[1] * 100:.1f} %, seeds 100 to {99 + SAMPLES}")
    print(f"  {'logic':44s} {'pointer - first':>15s} {'count':>13s} {'delta-mu %':>15s} "
          f"{'low margin %':>12s} {'bad done':>8s}")
    for name, logic in (("plan, loop reads capture register", PLAN),
                        ("fix, loop reads the counter being captured", FIX)):
        results = [calibrate(m, step, logic, seed=100 + k) for k, m in enumerate(mismatches)]
        offsets = {r["pointer"] - first_lock_pointer(m, step) for r, m in zip(results, mismatches)}
        counts = [r["count"] for r in results]
        delta = [r["delta_mu"] * 100 for r in results]
        bad = sum(r["done"] and not 200 <= r["count"] <= 500 for r in results)
        margin = min(delta) - LOW_EDGE * 100
        print(f"  {name:44s} {str(sorted(offsets)):>15s} {min(counts):6.1f}-{max(counts):6.1f} "
              f"{min(delta):7.4f}-{max(delta):7.4f} {margin:12.4f} {bad:5d}/{SAMPLES}")


def main() -> int:
    example()
    sweep(0.0004)
    sweep(0.001)
    return 0


if __name__ == "__main__":
    sys.exit(main())
