#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ring_freq.py -- frequency and current of bfd_osc from its waveforms
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bfd.cellbench import stated_period_pct  # noqa: E402
from bfd.measure import (bench_environment, frequency_mhz, mean_value,  # noqa: E402
                         read_wrdata, report, rising_edges)

WINDOW  = (15e-9, 45e-9)
FILES   = ("ring_code0.txt", "ring_code63.txt")
COLUMNS = ["time", "v(osc_a)", "v(osc_b)", "i(Vsup)"]


def measure(folder: Path, supply: float) -> list[tuple[str, float]]:
    frequencies, currents = [], []
    for name in FILES:
        rows = read_wrdata(folder / name, COLUMNS)
        times = [row[0] for row in rows]
        for column in (1, 2):
            frequencies.append(frequency_mhz(rising_edges(times, [row[column] for row in rows],
                                                          supply, *WINDOW)))
        # the source current is negative while it feeds the cell
        currents.append(-1e6 * mean_value(times, [row[3] for row in rows], *WINDOW))
    return [("freq_mhz", f) for f in frequencies] + [("idd_ua", i) for i in currents]


def main() -> int:
    def figures():
        folder, supply = bench_environment()
        values = measure(folder, supply)
        frequency_b = values[1][1]
        return values + [("stated_b_pct", stated_period_pct(frequency_b,
                                                             os.environ.get("SIGNOFF_CORNER")))]
    return report("ring_freq", figures)


if __name__ == "__main__":
    sys.exit(main())
