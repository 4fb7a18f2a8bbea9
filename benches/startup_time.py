#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup_time.py -- settle time of the bfd_osc rings after power-up
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bfd.measure import MeasureError, read_wrdata, settle_time  # noqa: E402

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
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"startup_time: no run folder or supply in the environment ({error})",
              file=sys.stderr)
        return 1
    try:
        figures = measure(folder, supply)
    except MeasureError as error:
        print(f"startup_time: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
