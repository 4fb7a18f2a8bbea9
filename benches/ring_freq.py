#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ring_freq.py -- frequency of bfd_ring from the ring bench's waveforms
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bfd.measure import MeasureError, frequency_mhz, read_wrdata, rising_edges  # noqa: E402

WINDOW = (15e-9, 45e-9)
FILES  = ("ring_code0.txt", "ring_code63.txt")


def measure(folder: Path, supply: float) -> list[float]:
    figures = []
    for name in FILES:
        rows = read_wrdata(folder / name, ["time", "v(out)"])
        times = [row[0] for row in rows]
        values = [row[1] for row in rows]
        figures.append(frequency_mhz(rising_edges(times, values, supply, *WINDOW)))
    return figures


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"ring_freq: no run folder or supply in the environment ({error})", file=sys.stderr)
        return 1
    try:
        figures = measure(folder, supply)
    except MeasureError as error:
        print(f"ring_freq: {error}", file=sys.stderr)
        return 1
    for value in figures:
        print(f"freq_mhz = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
