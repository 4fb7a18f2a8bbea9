#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup_time.py -- settle time of the bfd_osc rings after power-up
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bfd.measure import (MeasureError, bench_environment, read_wrdata,  # noqa: E402
                         report, settle_time)

FILE  = "startup.txt"
RINGS = ("osc_a", "osc_b")


def measure(folder: Path, supply: float) -> list[tuple[str, float]]:
    rows = read_wrdata(folder / FILE, ["time"] + [f"v({ring})" for ring in RINGS])
    times = [row[0] for row in rows]
    settled = []
    for column, ring in enumerate(RINGS, start=1):
        try:
            settled.append(1e9 * settle_time(times, [row[column] for row in rows], supply))
        except MeasureError as error:
            raise MeasureError(f"{ring}: {error}") from None

    # Times count from t = 0, the start of the supply ramp, so the figure
    # includes the ramp and errs on the long side.
    return [("time_ns", max(settled)), ("time_a_ns", settled[0]), ("time_b_ns", settled[1])]


def main() -> int:
    return report("startup_time", lambda: measure(*bench_environment()))


if __name__ == "__main__":
    sys.exit(main())
