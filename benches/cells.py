#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cells.py -- figures of the logic cells bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bfd.cellbench import DATA, cell_figures  # noqa: E402
from bfd.measure import MeasureError, bench_environment, report  # noqa: E402


def measure() -> list[tuple[str, float]]:
    folder, supply = bench_environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("no corner in the environment")
    return cell_figures(folder / DATA, supply, corner)


def main() -> int:
    return report("cells", measure)


if __name__ == "__main__":
    sys.exit(main())
