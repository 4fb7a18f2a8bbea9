#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# readings.py -- one-ring periods and cost of bfd_osc netlists
# ---------------------------------------------------------------------------

import argparse
import json
import shutil
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies" / "flow_costs"))
from pair_cost import header_lines  # noqa: E402
from timestep import run_deck  # noqa: E402

from bfd.measure import read_wrdata, rising_edges  # noqa: E402

SIGNOFF   = ROOT / "build" / "signoff" / "bfd_sky130"
SPICEINIT = SIGNOFF / "spice" / ".spiceinit"
WORK      = Path(tempfile.gettempdir()) / "bfd_readings"

CORNERS   = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
STEP_PS   = 20
STOP_NS   = 50
END_NS    = 49.5
SETTLE_NS = 20
CODE_A    = 0
CODE_B    = 17
PARALLEL  = 6


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def write_deck(folder: Path, corner: str, netlist: Path, ring: str) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    code = CODE_A if ring == "a" else CODE_B
    bits = ["high" if (code >> bit) & 1 else "0" for bit in range(6)]
    code_a = bits if ring == "a" else ["0"] * 6
    code_b = bits if ring == "b" else ["0"] * 6
    enable_a, enable_b = ("enable", "0") if ring == "a" else ("0", "enable")
    deck = header_lines(SIGNOFF / "spec" / "pex" / corner / "header.spice") + [
        f".include {netlist}",
        "Vsup   supply  0       {vdd}",
        "Vhigh  high    0       {vdd}",
        "Rvdd   supply  vdd_in  2.5",
        "Lvdd   vdd_in  vdd     0.5n",
        "Rvss   vss     vss_in  2.5",
        "Lvss   vss_in  0       0.5n",
        "Ven    enable  0 pwl(0 0 1n 0 1.1n {vdd})",
        f"Xdut {enable_a} {enable_b} {' '.join(code_a)} {' '.join(code_b)} "
        "osc_a osc_b vdd vss bfd_osc",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt = 12",
        f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
        f"wrdata out.txt v(osc_{ring})",
        ".endc",
        ".end",
        "",
    ]
    (folder / "deck.sp").write_text("\n".join(deck))


def period_ns(folder: Path, ring: str, supply: float) -> float:
    rows = read_wrdata(folder / "out.txt", ["time", f"v(osc_{ring})"])
    edges = rising_edges([row[0] for row in rows], [row[1] for row in rows], supply,
                         SETTLE_NS * 1e-9, END_NS * 1e-9)
    if len(edges) < 3:
        raise RuntimeError(f"{folder}: {len(edges)} rising edges after {SETTLE_NS} ns")
    return (edges[-1] - edges[0]) / (len(edges) - 1) * 1e9


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main() -> int:
    parser = argparse.ArgumentParser(description="One-ring readings of bfd_osc netlists")
    parser.add_argument("netlists", nargs="+", help="NAME=PATH of an extracted bfd_osc")
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    args = parser.parse_args()

    netlists = dict(item.split("=", 1) for item in args.netlists)
    for path in [SPICEINIT, *map(Path, netlists.values())]:
        if not Path(path).exists():
            print(f"readings: {path} is missing", file=sys.stderr)
            return 1
    if WORK.exists():
        shutil.rmtree(WORK)

    runs = []
    for name, path in netlists.items():
        for corner in CORNERS:
            for ring in "ab":
                folder = WORK / name / corner / ring
                write_deck(folder, corner, Path(path).resolve(), ring)
                runs.append((name, corner, ring, folder))
    with ProcessPoolExecutor(max_workers=args.parallel) as pool:
        costs = list(pool.map(run_deck, [str(run[3]) for run in runs]))
    (WORK / "costs.json").write_text(json.dumps(
        [[name, corner, ring, cost] for (name, corner, ring, _), cost in zip(runs, costs)]))

    print(f"One ring running, {STEP_PS} ps maximum step, {STOP_NS} ns a run, "
          f"periods from {SETTLE_NS} ns; ring A at code {CODE_A}, ring B at code {CODE_B}")
    print(f"{'netlist':<16}{'corner':<9}{'T_a/ns':>10}{'T_b/ns':>10}{'f_a/MHz':>10}"
          f"{'dmu/%':>9}{'core s/ns':>11}")
    periods = {}
    for (name, corner, ring, folder), (_, core) in zip(runs, costs):
        periods[name, corner, ring] = (period_ns(folder, ring, CORNERS[corner]), core / STOP_NS)
    for name in netlists:
        for corner in CORNERS:
            (period_a, cost_a), (period_b, cost_b) = (periods[name, corner, ring] for ring in "ab")
            print(f"{name:<16}{corner:<9}{period_a:>10.5f}{period_b:>10.5f}"
                  f"{1e3 / period_a:>10.3f}{(period_b / period_a - 1) * 100:>9.4f}"
                  f"{(cost_a + cost_b) / 2:>11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
