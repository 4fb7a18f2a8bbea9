#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pair_cost.py -- simulation cost of the extracted ring pair
# ---------------------------------------------------------------------------

import argparse
import shutil
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from timestep import run_deck  # noqa: E402

ROOT      = Path(__file__).resolve().parents[2]
SIGNOFF   = ROOT / "build" / "signoff"
NETLIST   = ROOT / "build" / "extracted" / "bfd_osc.spice"
RUN       = SIGNOFF / "bfd_sky130" / "spec" / "pex" / "tt" / "header.spice"
SPICEINIT = SIGNOFF / "bfd_sky130" / "spice" / ".spiceinit"
WORK      = Path(tempfile.gettempdir()) / "bfd_pair_cost"

SUPPLY    = 1.8
STOP_NS   = 40
WINDOW_NS = (15, 40)
PARALLEL  = 4

# name, rings running, maximum step (ps)
SETTINGS = (
    ("pair_50",  2, 50),
    ("one_50",   1, 50),
    ("pair_20",  2, 20),
    ("one_20",   1, 20),
)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def header_lines(path: Path) -> list[str]:
    """Models, options and temperature of a sign-off run, up to .param vdd."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower().startswith(".param vdd"):
            return lines[:index + 1]
    raise RuntimeError(f"{path}: no .param vdd line")


def write_deck(folder: Path, rings: int, step_ps: int) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    enable_b = "enable" if rings == 2 else "0"
    deck = header_lines(RUN) + [
        f".include {NETLIST}",
        "Vsup   supply  0       {vdd}",
        "Rvdd   supply  vdd_in  2.5",
        "Lvdd   vdd_in  vdd     0.5n",
        "Rvss   vss     vss_in  2.5",
        "Lvss   vss_in  0       0.5n",
        "Ven    enable  0 pwl(0 0 1n 0 1.1n {vdd})",
        f"Xdut enable {enable_b} " + "0 " * 12 + "osc_a osc_b vdd vss bfd_osc",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt = 12",
        f"tran {step_ps}p {STOP_NS}n 0 {step_ps}p",
        "wrdata out.txt v(osc_a) v(osc_b)",
        ".endc",
        ".end",
        "",
    ]
    (folder / "deck.sp").write_text("\n".join(deck))


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def frequency_mhz(path: Path, column: int) -> float:
    sys.path.insert(0, str(ROOT))
    from bfd.measure import frequency_mhz as mean_frequency, read_wrdata, rising_edges
    rows = read_wrdata(path, ["time", "v(osc_a)", "v(osc_b)"])
    times = [row[0] for row in rows]
    return mean_frequency(rising_edges(times, [row[column] for row in rows], SUPPLY,
                                       WINDOW_NS[0] * 1e-9, WINDOW_NS[1] * 1e-9))


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    args = parser.parse_args()
    for needed in (NETLIST, RUN, SPICEINIT):
        if not needed.exists():
            print(f"pair_cost: {needed} is missing; run "
                  f"'make reduced' and 'signoff run signoff/bfd_sky130.toml' first",
                  file=sys.stderr)
            return 1
    if WORK.exists():
        shutil.rmtree(WORK)
    folders = []
    for name, rings, step in SETTINGS:
        write_deck(WORK / name, rings, step)
        folders.append(str(WORK / name))
    with ProcessPoolExecutor(max_workers=args.parallel) as pool:
        costs = list(pool.map(run_deck, folders))

    print(f"Extracted bfd_osc at tt, {STOP_NS} ns a run, default reltol, "
          f"{args.parallel} runs at a time")
    print(f"{'setting':<10}{'rings':>6}{'h/ps':>6}{'wall s':>9}{'core s':>9}"
          f"{'core s/ns':>11}{'f_a/MHz':>10}{'f_b/MHz':>10}")
    for (name, rings, step), folder, (wall, core) in zip(SETTINGS, folders, costs):
        out = Path(folder) / "out.txt"
        f_a, f_b = frequency_mhz(out, 1), frequency_mhz(out, 2)
        print(f"{name:<10}{rings:>6}{step:>6}{wall:>9.1f}{core:>9.1f}"
              f"{core / STOP_NS:>11.3f}{f_a:>10.3f}{f_b:>10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
