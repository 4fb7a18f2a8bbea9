# ---------------------------------------------------------------------------
# decks.py -- control block of the benches' ngspice decks
# ---------------------------------------------------------------------------

from __future__ import annotations

import math

# Source model of the datasheet: an ideal source behind 2.5 ohm and 0.5 nH
# in each of vdd and vss, with no capacitance outside the block
SOURCE_MODEL = [
    "Vsup   supply  0       {vdd}",
    "Rvdd   supply  vdd_in  2.5",
    "Lvdd   vdd_in  vdd     0.5n",
    "Rvss   vss     vss_in  2.5",
    "Lvss   vss_in  0       0.5n",
]


def opening(title: str, header: str, netlist: str) -> list[str]:
    """Title line, the sign-off's header and the netlist of the cells."""
    return [f"* {title}", f".include {header}", f".include {netlist}", ""]


def stop_ns(stop: float) -> str:
    """A run's stop time in ns, rounded up to a whole ps and one ps more, so
    the record always covers the schedule."""
    return f"{(math.ceil(stop * 1e12) + 1) / 1e3:.3f}n"


def transient(step: str, stop: float, data: str, vectors: list[str],
              save: bool = False) -> list[str]:
    """One thread, a transient at a fixed largest step, and its vectors
    written to a data file with their names; save keeps only those vectors."""
    names = " ".join(vectors)
    return [
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt = 12",
        *([f"save {names}"] if save else []),
        f"tran {step} {stop_ns(stop)} 0 {step}",
        f"wrdata {data} {names}",
        ".endc",
        ".end",
        "",
    ]
