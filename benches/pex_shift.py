#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pex_shift.py -- drawn and extracted bfd_osc in one run
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bfd.measure import (MeasureError, command_environment, frequency_mhz,  # noqa: E402
                         frequency_shift_pct, read_wrdata, report, rising_edges)

SCHEMATIC = Path("build/sky130/bfd_osc.spice")
DRAWN     = "bfd_osc_drawn"
WINDOW    = (15e-9, 45e-9)
RINGS     = ("osc_a_x", "osc_b_x", "osc_a_d", "osc_b_d")
DATA      = "pex.txt"

DECK = """* pex -- drawn and extracted bfd_osc side by side, codes 0
.include {header}
.include {netlist}
.include drawn.spice

* each netlist on its own supply through the source model
{supplies}
Ven    enable  0       pwl(0 0 1n 0 1.1n {{vdd}})
Vcode  code    0       0

Xext enable enable code code code code code code code code code code code code
+ osc_a_x osc_b_x vdd_x vss_x bfd_osc
Xdrw enable enable code code code code code code code code code code code code
+ osc_a_d osc_b_d vdd_d vss_d {drawn}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
tran 50p 45n 0 50p
wrdata {data} {vectors}
.endc
.end
"""

SUPPLY = """Vsup_{n} supply_{n} 0        {{vdd}}
Rvdd_{n} supply_{n} vdd_in_{n} 2.5
Lvdd_{n} vdd_in_{n} vdd_{n}    0.5n
Rvss_{n} vss_{n}    vss_in_{n} 2.5
Lvss_{n} vss_in_{n} 0          0.5n"""


def drawn_copy(text: str) -> str:
    """The schematic with its subcircuit renamed, so both can stand in one deck."""
    renamed, count = re.subn(r"^(\.subckt|\.ends)\s+bfd_osc\b", rf"\1 {DRAWN}", text,
                             flags=re.M | re.I)
    if count != 2:
        raise MeasureError(f"{SCHEMATIC}: expected one bfd_osc subcircuit, "
                           f"found {count} of its .subckt and .ends lines")
    return renamed


def measure(folder: Path, supply: float) -> list[tuple[str, float]]:
    rows = read_wrdata(folder / DATA, ["time"] + [f"v({ring})" for ring in RINGS])
    times = [row[0] for row in rows]
    frequencies = [frequency_mhz(rising_edges(times, [row[column] for row in rows],
                                              supply, *WINDOW))
                   for column in range(1, len(RINGS) + 1)]
    extracted, drawn = frequencies[:2], frequencies[2:]
    return ([("shift_pct", frequency_shift_pct(drawn, extracted))]
            + [(f"freq_{ring}_mhz", f) for ring, f in zip(RINGS, frequencies)])


def main() -> int:
    try:
        folder, supply, header, netlist = command_environment()
    except MeasureError as error:
        print(f"pex_shift: incomplete environment ({error})", file=sys.stderr)
        return 1
    try:
        (folder / "drawn.spice").write_text(drawn_copy(SCHEMATIC.read_text()))
    except (OSError, MeasureError) as error:
        print(f"pex_shift: {error}", file=sys.stderr)
        return 1
    deck = DECK.format(header=header, netlist=netlist, drawn=DRAWN, data=DATA,
                       supplies="\n".join(SUPPLY.format(n=n) for n in ("x", "d")),
                       vectors=" ".join(f"v({ring})" for ring in RINGS))
    (folder / "pex.sp").write_text(deck)
    with open(folder / "pex.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "pex.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    if run.returncode != 0:
        print(f"pex_shift: ngspice exited with {run.returncode}, see pex.log", file=sys.stderr)
        return 1
    return report("pex_shift", lambda: measure(folder, supply))


if __name__ == "__main__":
    sys.exit(main())
