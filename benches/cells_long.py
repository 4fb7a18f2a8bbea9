#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cells_long.py -- time-step check of the logic cells bench
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bfd.cellbench import DATA, STEP, cell_figures  # noqa: E402
from bfd.measure import MeasureError, Timer, header_supply, write_text_report  # noqa: E402

FINE      = "10p"
TOLERANCE = 0.1           # of the row's margin
TIMEOUT   = 3600          # s, one run


def fine_deck(text: str) -> str:
    """The short form's run deck at half its largest step."""
    pattern = re.compile(rf"^tran {STEP} (\S+) 0 {STEP}$", re.M)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"the run deck has no single 'tran {STEP} ... 0 {STEP}' line")
    return pattern.sub(rf"tran {FINE} \1 0 {FINE}", text)


def run_fine(short: Path, work: Path) -> tuple[float, float]:
    """Run the fine deck beside the short form; wall and core seconds."""
    deck = short / "run.sp"
    if not deck.exists() or not (short / "cells.spice").exists():
        raise MeasureError(f"{short}: no run deck or cells; run the short form first")
    userinit = short.parents[2] / "spice"
    if not (userinit / ".spiceinit").exists():
        raise MeasureError(f"{userinit / '.spiceinit'}: missing; run the short form first")
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(short / "cells.spice", work / "cells.spice")
    (work / "run.sp").write_text(fine_deck(deck.read_text()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(userinit.resolve()))
    with Timer() as timer, open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT)
    if result.returncode:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {work / 'run.log'}")
    return timer.wall, timer.core


def comparison_lines(corner: str, short: dict, fine: dict, wall: float, core: float
                     ) -> list[str]:
    lines = [f"Cells bench at {corner}: largest step {STEP} (short form) against {FINE}",
             f"fine run: {wall:.0f} s wall, {core:.0f} core-seconds", "",
             f"{'Figure':<16}{STEP:>12}{FINE:>12}{'Difference':>13}"]
    for name in short:
        lines.append(f"{name:<16}{short[name]:>12.4f}{fine[name]:>12.4f}"
                     f"{short[name] - fine[name]:>+13.4f}")
    margin = 1.0 - fine["path_ratio"]
    difference = abs(short["path_ratio"] - fine["path_ratio"])
    verdict = "within" if difference <= TOLERANCE * margin and short["errors"] == fine["errors"] \
        else "PAST"
    lines += ["", f"path_ratio moves by {difference:.4f}, {verdict} a tenth of the counter_path "
                  f"row's margin ({TOLERANCE * margin:.4f}); errors {short['errors']:.0f} and "
                  f"{fine['errors']:.0f}."]
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description="time-step check of the cells bench")
    parser.add_argument("short", type=Path, help="run folder of the short form at one corner")
    parser.add_argument("work", type=Path)
    parser.add_argument("report", type=Path)
    args = parser.parse_args()
    corner = args.short.name
    try:
        supply = header_supply(args.short / "run.sp")
        short = dict(cell_figures(args.short / DATA, supply, corner))
        wall, core = run_fine(args.short, args.work)
        fine = dict(cell_figures(args.work / DATA, supply, corner))
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cells_long: {error}", file=sys.stderr)
        return 1
    lines = comparison_lines(corner, short, fine, wall, core)
    write_text_report(args.report, lines)
    return 0 if "within" in lines[-1] else 1


if __name__ == "__main__":
    sys.exit(main())
