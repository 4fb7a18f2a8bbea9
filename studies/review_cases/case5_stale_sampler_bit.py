#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# case5_stale_sampler_bit.py -- first count after enable falls and rises
# ---------------------------------------------------------------------------

import sys

import numpy as np

from cycle_model import PERIOD_B, Block, Inputs, Logic, Wave, mean_count

VARIANTS = (("plan, first beat after enable arms", Logic(compare="counter", arming="plan")),
            ("fix, arming beat needs a fresh low sample", Logic(compare="counter", arming="fresh_low")),
            ("alternative, sampler chain set high while off", Logic(compare="counter", arming="preset_high")))
STEP      = 0.0004
POINTER   = 60
OFF_TIME  = 1000.0
RESTARTS  = 200


def locked_block(logic: Logic, count: float, skew: float, seed: int) -> Block:
    delta_mu = 1 / (count + 1)
    block = Block(delta_mu - (63 - POINTER) * STEP, STEP, logic, seed=seed, skew=skew)
    block.pointer = POINTER
    return block


def restart(logic: Logic, count: float, skew: float, seed: int, stale: int | None) -> list[int]:
    """First captures after enable falls (with the resolved bit at stale) and rises."""
    block = locked_block(logic, count, skew, seed)
    hold = Inputs(cal_hold=Wave(1))
    settle = 4000.0 + np.random.default_rng(seed).uniform(0.0, 2 * count * PERIOD_B)
    block.run(settle, hold)
    if stale is not None:
        block.run(40_000.0, hold, start=block.next_b, until=lambda b: b.chain == [stale] * 3)
    fall = block.next_b - 0.5 * PERIOD_B
    rise = fall + OFF_TIME
    inputs = Inputs(enable=Wave(1, [(fall, 0), (rise, 1)]), cal_hold=Wave(1))
    before = len(block.captures)
    block.run(rise + 12 * count * PERIOD_B, inputs, start=fall - 1e-6)
    return [c.count for c in block.captures[before:] if c.time > rise][:3]


def main() -> int:
    count = 300.0
    print(f"Locked at mean count {count:.0f} (delta-mu {100 / (count + 1):.4f} %), loop held, "
          f"enable off for {OFF_TIME:.0f} ns, period {PERIOD_B:.0f} ns")

    # Skew sweep, resolved bit 0 when enable falls
    skews = (0.05, 0.5, 1.25, 2.0, 3.0, 4.0)
    print("\nFirst capture after the restart, resolved beat bit 0 when enable fell")
    print("  " + " " * 46 + "".join(f"{f'skew {s:.2f} ns':>16s}" for s in skews))
    for name, logic in VARIANTS:
        firsts = [restart(logic, count, skew, seed=800, stale=0)[0] for skew in skews]
        print(f"  {name:46s}" + "".join(f"{value:16d}" for value in firsts))
    print("  resolved bit 1 when enable fell, plan" + " " * 8
          + "".join(f"{restart(VARIANTS[0][1], count, skew, seed=800, stale=1)[0]:16d}" for skew in skews))

    # Restarts at random instants
    print(f"\n{RESTARTS} restarts at random instants, skew 1.25 ns, first capture off by more than 10 %")
    for name, logic in VARIANTS:
        firsts = np.array([restart(logic, count, 1.25, seed=900 + k, stale=None)[0]
                           for k in range(RESTARTS)])
        wrong = np.abs(firsts / mean_count(1 / (count + 1)) - 1) > 0.1
        near = f", wrong ones near {np.median(firsts[wrong]):.0f}" if wrong.any() else ""
        print(f"  {name:46s} {wrong.sum():3d}/{RESTARTS}  first counts "
              f"{firsts.min()}-{firsts.max()}{near}")

    # Capture row with a disable and re-enable step
    print("\nCapture bench with enable off and on again at mean count 50, skew 1.25 ns, resolved bit 0")
    for name, logic in VARIANTS:
        firsts = restart(logic, 50.0, 1.25, seed=801, stale=0)
        ratios = [value / 51.0 for value in firsts]
        verdict = "passes" if len(ratios) == 3 and all(0.9 <= r <= 1.1 for r in ratios) else "fails"
        print(f"  {name:46s} counts {firsts}  ratios {min(ratios):.2f}-{max(ratios):.2f}  row {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
