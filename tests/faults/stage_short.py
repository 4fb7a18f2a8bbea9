#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stage_short.py -- deliberate test bug: one stage strapped across
# ---------------------------------------------------------------------------
# This is a deliberate test bug, planted by the sign-off faults check in a
# copy of the project. It adds a met2 strap in the built GDS of bfd_osc
# between the drain spines of stages s8 and s9 of ring A, which are neighbours
# in the folded row, so the input of stage s9 is shorted to its output and
# ring A latches.

import json
import sys
from pathlib import Path

import klayout.db as db

BUILD = Path("build/sky130")


def main() -> int:
    placement = json.loads((BUILD / "bfd_osc.placement.json").read_text())["ring_a"]
    x_input = placement["drain_x"]["s8"] / 1000
    x_output = placement["drain_x"]["s9"] / 1000
    y = (placement["levels"]["nmos_bottom"] + placement["levels"]["nmos_top"]) / 2000

    layout = db.Layout()
    layout.read(str(BUILD / "bfd_osc.gds"))
    top_cell = layout.top_cell()
    met2 = layout.layer(69, 20)
    left, right = sorted((x_input, x_output))
    top_cell.shapes(met2).insert(db.DBox(left - 0.13, y - 0.2, right + 0.13, y + 0.2))
    layout.write(str(BUILD / "bfd_osc.gds"))
    print(f"stage_short: strapped n8 to n9 of ring A at y = {y:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
