#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stage_short.py -- deliberate test bug: one stage strapped across
# ---------------------------------------------------------------------------
# This is a deliberate test bug, planted by the sign-off faults check in a
# copy of the project. It adds a met2 strap in the built GDS of bfd_osc
# between the drain spines of stages s8 and s9 of ring A, which are neighbours
# in the folded row, so the input of stage s9 is shorted to its output and
# ring A latches. The benches simulate the reduced netlist, and signoff
# simulates a project's netlist only while it matches the schematic, so the
# strap is planted in all three views: the GDS, the reduced netlist (a 1 ohm
# segment between n8 and n9 of ring A) and the schematic (n9 renamed n8).

import json
import sys
from pathlib import Path

import klayout.db as db

BUILD   = Path("build/sky130")
REDUCED = BUILD / "bfd_osc.reduced.spice"
DRAWN   = BUILD / "bfd_osc.spice"
STRAP   = 1.0


def strap_netlist() -> None:
    lines = REDUCED.read_text().splitlines()
    nodes = {net: sorted({token for line in lines if line[:1] in "RX"
                          for token in line.split()[1:] if token.split("__")[0] == net})
             for net in ("a_n8", "a_n9")}
    if not all(nodes.values()):
        raise SystemExit("stage_short: n8 or n9 of ring A is not in the reduced netlist")
    strap = f"Rstage_short {nodes['a_n8'][0]} {nodes['a_n9'][0]} {STRAP}"
    ends = max(index for index, line in enumerate(lines) if line.startswith(".ends"))
    REDUCED.write_text("\n".join(lines[:ends] + [strap] + lines[ends:]) + "\n")


def strap_schematic() -> None:
    lines = DRAWN.read_text().splitlines()
    strapped = [" ".join("a_n8" if token == "a_n9" else token for token in line.split())
                if line.startswith("X") else line for line in lines]
    if strapped == lines:
        raise SystemExit("stage_short: n9 of ring A is not in the schematic")
    DRAWN.write_text("\n".join(strapped) + "\n")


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
    strap_netlist()
    strap_schematic()
    print(f"stage_short: strapped n8 to n9 of ring A at y = {y:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
