#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# case2_trim_load_missed.py -- trim_load pulse against gated pointer flops
# ---------------------------------------------------------------------------

import sys

import numpy as np

from cycle_model import Block, Inputs, Logic, Wave, mean_count

PLAN     = Logic(load="capture")
FIX      = Logic(load="synchronised")
MISMATCH = 0.0
STEP     = 0.0004
TRIM_IN  = 54
PHASES   = 40
RESET    = 10.0
SETTLE   = 2000.0
AFTER    = 20_000.0


def load_run(logic: Logic, start: float, width: float, trim_in: int, seed: int,
             stop: float) -> Block:
    inputs = Inputs(reset_n=Wave(0, [(RESET, 1)]),
                    cal_hold=Wave(1),
                    trim_load=Wave(0, [(start, 1), (start + width, 0)]),
                    trim_in=Wave(trim_in))
    return Block(MISMATCH, STEP, logic, seed=seed).run(stop, inputs)


# ---------------------------------------------------------------------------
# Restore of a stored pointer, loop held
# ---------------------------------------------------------------------------

def restore(width: float) -> None:
    print(f"\nRestore: reset, cal_hold high, trim_load {width:.0f} ns with trim_in = {TRIM_IN}, "
          f"{PHASES} pulse phases")
    for name, logic in (("plan, pointer clocked on captures", PLAN),
                        ("fix, trim_load synchronised to ring B", FIX)):
        pointers, counts = [], []
        for k in range(PHASES):
            start = SETTLE + k * 400.0 / PHASES
            block = load_run(logic, start, width, TRIM_IN, seed=300 + k, stop=start + AFTER)
            late = [c.count for c in block.captures if c.time > start + width + 3000.0]
            pointers.append(block.pointer)
            counts.append(np.mean(late))
        loaded = sum(p == TRIM_IN for p in pointers)
        print(f"  {name:40s} trim_out = trim_in in {loaded:2d}/{PHASES}  "
              f"pointers {sorted(set(pointers))}  mean count {min(counts):6.1f}-{max(counts):6.1f}")


# ---------------------------------------------------------------------------
# Capture bench, pointer loaded for a count near 50
# ---------------------------------------------------------------------------

def capture_bench() -> None:
    trim_in = 13
    print(f"\nCapture bench: trim_in = {trim_in} (mean count {mean_count(STEP * 50):.1f}), "
          f"trim_load 100 ns, loop held, first three captures after arming")
    for name, logic in (("plan, pointer clocked on captures", PLAN),
                        ("fix, trim_load synchronised to ring B", FIX)):
        block = load_run(logic, SETTLE, 100.0, trim_in, seed=400, stop=SETTLE + 3000.0)
        first = [c for c in block.captures if c.time > SETTLE][:3]
        delta_mu = block.delta_mu()
        ratios = [c.count * delta_mu for c in first]
        row = all(0.9 <= r <= 1.1 for r in ratios) and len(ratios) == 3
        print(f"  {name:40s} counts {[c.count for c in first]}  ratio to 1/delta-mu "
              f"{min(ratios):.3f}-{max(ratios):.3f}  capture row {'passes' if row else 'fails'}  "
              f"trim_out = trim_in {'yes' if block.pointer == trim_in else 'no'}")


# ---------------------------------------------------------------------------
# Shortest trim_load that the plan's logic takes
# ---------------------------------------------------------------------------

def widths() -> None:
    print("\nPulse width against loads taken, plan's logic, "
          f"beat period at pointer 0 is {mean_count(MISMATCH + 63 * STEP) * 5:.0f} ns")
    for width in (100.0, 200.0, 400.0, 600.0):
        loaded = 0
        for k in range(PHASES):
            start = SETTLE + k * 400.0 / PHASES
            block = load_run(PLAN, start, width, TRIM_IN, seed=500 + k, stop=start + width + 500.0)
            loaded += block.pointer == TRIM_IN
        print(f"  {width:5.0f} ns  loaded in {loaded:2d}/{PHASES}")
    print("  fix, 15 ns (three ring B periods)  ", end="")
    loaded = 0
    for k in range(PHASES):
        start = SETTLE + k * 400.0 / PHASES
        block = load_run(FIX, start, 15.0, TRIM_IN, seed=500 + k, stop=start + 500.0)
        loaded += block.pointer == TRIM_IN
    print(f"loaded in {loaded:2d}/{PHASES}")


def main() -> int:
    print(f"m = {MISMATCH * 100:.2f} %, s = {STEP * 100:.2f} %: pointer 0 gives mean count "
          f"{mean_count(MISMATCH + 63 * STEP):.1f}, pointer {TRIM_IN} gives "
          f"{mean_count(MISMATCH + (63 - TRIM_IN) * STEP):.1f}")
    restore(100.0)
    capture_bench()
    widths()
    return 0


if __name__ == "__main__":
    sys.exit(main())
