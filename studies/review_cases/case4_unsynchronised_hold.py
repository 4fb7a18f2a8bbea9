#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# case4_unsynchronised_hold.py -- cal_hold released at a capture edge
# ---------------------------------------------------------------------------

import sys
from collections import Counter

import numpy as np

from cycle_model import Block, Inputs, Logic, Wave, mean_count

PLAN      = Logic(compare="counter", sync_controls=False)
FIX       = Logic(compare="counter", sync_controls=True)
MISMATCH  = -0.001
STEP      = 0.0004
POINTER   = 31
OFFSETS   = np.linspace(-0.03, 0.03, 25)   # ns, release against the capture edge
DRAWS     = 40                             # seeds of the pointer flops' skews
AFTER     = 12


def held_block(logic: Logic, seed: int) -> Block:
    block = Block(MISMATCH, STEP, logic, seed=seed)
    block.pointer = POINTER
    return block


def capture_times(seed: int) -> list[float]:
    block = held_block(PLAN, seed).run(20_000.0, Inputs(cal_hold=Wave(1)))
    return [c.time for c in block.captures]


def release_run(logic: Logic, seed: int, release: float) -> tuple[int, Block]:
    inputs = Inputs(cal_hold=Wave(1, [(release, 0)]))
    block = held_block(logic, seed)
    block.run(release + 1.0, inputs)
    after_edge = block.pointer
    block.run(200_000.0, inputs, start=block.next_b,
              until=lambda b: b.cal_done or b.cal_fail)
    locked = len(block.captures)
    block.run(400_000.0, inputs, start=block.next_b,
              until=lambda b: len(b.captures) >= locked + AFTER)
    return after_edge, block


def main() -> int:
    print(f"m = {MISMATCH * 100:.2f} %, s = {STEP * 100:.2f} %, pointer {POINTER} "
          f"(mean count {mean_count(MISMATCH + (63 - POINTER) * STEP):.1f}), "
          f"pointer 63 gives {mean_count(MISMATCH):.1f}")
    print(f"cal_hold falls within +-30 ps of a capture edge, {len(OFFSETS)} instants, "
          f"{DRAWS} draws of the flops' skews (40 ps spread)")

    for name, logic in (("plan, cal_hold taken raw by each flop", PLAN),
                        ("fix, cal_hold through two flops on ring B", FIX)):
        after_edge, finals, bad = Counter(), Counter(), 0
        worst, at_63 = None, []
        for draw in range(DRAWS):
            seed = 600 + draw
            edge = capture_times(seed)[2]
            for offset in OFFSETS:
                pointer, block = release_run(logic, seed, edge + offset)
                after_edge[pointer] += 1
                finals[block.pointer] += 1
                locked = [c.count for c in block.captures[-AFTER:]]
                count = float(np.mean(locked))
                if block.pointer == 63:
                    at_63.append(count)
                if block.cal_done and not 200 <= count <= 500:
                    bad += 1
                    if worst is None or abs(count - 300) > abs(worst[1] - 300):
                        worst = (block.pointer, count, block.delta_mu())
        runs = DRAWS * len(OFFSETS)
        print(f"\n  {name}")
        other = {p: n for p, n in after_edge.items() if p not in (POINTER, POINTER + 1)}
        spread = f" ({len(other)} values from {min(other)} to {max(other)})" if other else ""
        print(f"    pointer after that edge   {POINTER}: {after_edge[POINTER]}, {POINTER + 1}: "
              f"{after_edge[POINTER + 1]}, other: {sum(other.values())}{spread}")
        print(f"    final pointer             {dict(sorted(finals.items()))}")
        if at_63:
            print(f"    final pointer 63 in {len(at_63)} runs, locked count {np.mean(at_63):.1f}, "
                  f"delta-mu {MISMATCH * 100:.2f} %")
        print(f"    cal_done with count outside 200 to 500: {bad}/{runs}")
        if worst:
            print(f"    worst: final pointer {worst[0]}, locked count {worst[1]:.1f}, "
                  f"delta-mu {worst[2] * 100:.3f} %")

    # Exposure per release
    beat = mean_count(MISMATCH + (63 - POINTER) * STEP) * 5.0
    print(f"\nA release that falls at random hits the 40 ps window with probability "
          f"{0.04 / beat:.1e} (beat period {beat:.0f} ns at pointer {POINTER})")

    # trim_in changing while trim_load is high
    print("\ntrim_in changes from 54 to 13 while a 100 ns trim_load is high, synchronised load")
    for change in (5.0, 12.0, 50.0):
        inputs = Inputs(cal_hold=Wave(1), trim_load=Wave(0, [(2000.0, 1), (2100.0, 0)]),
                        trim_in=Wave(54, [(2000.0 + change, 13)]))
        block = Block(MISMATCH, STEP, Logic(load="synchronised"), seed=700).run(4000.0, inputs)
        print(f"  change {change:4.0f} ns after trim_load rises: pointer loaded {block.pointer}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
