#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# poly_spacing.py -- deliberate test bug: a ring gate moved too close
# ---------------------------------------------------------------------------
# This is a deliberate test bug, planted by the sign-off faults check in a
# copy of the project. It moves the second gate of stage s8 of ring A in the
# built GDS of bfd_osc by 0.1 um towards the first, so the two gates of that
# stage stand 0.18 um apart, under the poly spacing rule of 0.21 um.

import json
import sys
from pathlib import Path

import klayout.db as db

BUILD = Path("build/sky130")
SHIFT_UM = 0.100


def main() -> int:
    placement = json.loads((BUILD / "bfd_osc.placement.json").read_text())["ring_a"]
    gate_x = placement["gate_x"]["s8"][1] / 1000
    bottom = placement["levels"]["nmos_bottom"] / 1000 - 0.3
    top = placement["levels"]["pmos_top"] / 1000 + 0.3

    layout = db.Layout()
    layout.read(str(BUILD / "bfd_osc.gds"))
    top_cell = layout.top_cell()
    poly = layout.layer(66, 20)
    moved = 0
    for shape in list(top_cell.shapes(poly).each()):
        box = shape.dbox
        if gate_x - 0.26 <= box.left and box.right <= gate_x + 0.26 \
                and box.bottom >= bottom and box.top <= top:
            shape.dbox = box.moved(-SHIFT_UM, 0)
            moved += 1
    if moved == 0:
        print("poly_spacing: no gate found to move", file=sys.stderr)
        return 1
    layout.write(str(BUILD / "bfd_osc.gds"))
    print(f"poly_spacing: moved {moved} poly shapes of stage s8 by {SHIFT_UM} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
