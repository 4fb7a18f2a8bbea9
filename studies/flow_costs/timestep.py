#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# timestep.py -- extracted ring period against transient time step
# ---------------------------------------------------------------------------

import argparse
import json
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[2]
SIGNOFF    = ROOT / "build" / "signoff"
NETLIST    = SIGNOFF / "bfd_sky130" / "netlists" / "bfd_ring.spice"
HEADER     = SIGNOFF / "bfd_sky130.sim.ring" / "spec" / "ring" / "tt" / "run.sp"
SPICEINIT  = SIGNOFF / "bfd_sky130.sim.ring" / "spice" / ".spiceinit"
WORK       = Path(tempfile.gettempdir()) / "bfd_timestep"

SUPPLY     = 1.8
STARTUP    = 20e-9
PERIODS    = 15
STOP       = 125e-9
TOLERANCE  = 0.002
PARALLEL   = 2

# name, maximum step (ps), reltol (None keeps the ngspice default)
SETTINGS   = (
    ("h50",    50.0,  None),
    ("h25",    25.0,  None),
    ("h12.5",  12.5,  None),
    ("h6.25",  6.25,  None),
    ("r50",    50.0,  1e-4),
    ("r25",    25.0,  1e-4),
)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def header_lines(path: Path) -> list[str]:
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower().startswith(".temp"):
            return lines[:index + 1]
    raise RuntimeError(f"{path}: no .temp line")


def write_deck(folder: Path, header: list[str], netlist: Path, spiceinit: Path,
               step_ps: float, reltol: float | None, code: int, stop: float) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")

    options = [".options rshunt=1e12"]
    if reltol is not None:
        options.append(f".options reltol={reltol:g}")

    codes = [f"Vc{bit}    code[{bit}] 0 {'{vdd}' if (code >> bit) & 1 else '0'}"
             for bit in range(6)]

    deck = header + [
        ".param vdd=1.8",
        *options,
        f".include {netlist}",
        "",
        "* supplies and stimulus",
        "Vdd    vdd     0 {vdd}",
        "Vss    vss     0 0",
        "Ven    enable  0 pwl(0 0 1n 0 1.1n {vdd})",
        *codes,
        "",
        "Xdut enable code[0] code[1] code[2] code[3] code[4] code[5] out vdd vss bfd_ring",
        "Cout out 0 10f",
        "",
        "* transient",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step_ps:g}p {stop * 1e9:g}n 0 {step_ps:g}p",
        "wrdata out.txt v(out)",
        ".endc",
        ".end",
        "",
    ]
    (folder / "deck.sp").write_text("\n".join(deck))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_deck(folder: str) -> tuple[float, float]:
    """Run one deck and return its wall and CPU seconds."""
    # Each pool worker runs one ngspice at a time, so the children usage of
    # the worker belongs to this run alone.
    before_usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    before_clock = time.perf_counter()
    with open(Path(folder) / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    wall = time.perf_counter() - before_clock
    after_usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    if result.returncode != 0 or not (Path(folder) / "out.txt").exists():
        raise RuntimeError(f"ngspice failed in {folder}")
    cpu = (after_usage.ru_utime - before_usage.ru_utime
           + after_usage.ru_stime - before_usage.ru_stime)
    return wall, cpu


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def rising_edges(path: Path, start: float, count: int) -> list[float]:
    """Mid-supply rising crossings after start, linearly interpolated."""
    low, middle = 0.2 * SUPPLY, 0.5 * SUPPLY
    edges = []
    armed = False
    previous = None
    with open(path) as table:
        next(table)
        for line in table:
            fields = line.split()
            if len(fields) < 2:
                continue
            now, value = float(fields[0]), float(fields[1])
            if now >= start and value <= low:
                armed = True
            if armed and previous is not None and previous[1] < middle <= value:
                fraction = (middle - previous[1]) / (value - previous[1])
                edges.append(previous[0] + fraction * (now - previous[0]))
                armed = False
                if len(edges) == count:
                    return edges
            previous = (now, value)
    raise RuntimeError(f"{path}: {len(edges)} rising edges after "
                       f"{start * 1e9:g} ns, {count} needed")


def mean_period(path: Path, periods: int) -> float:
    edges = rising_edges(path, STARTUP, periods + 1)
    return (edges[-1] - edges[0]) / periods


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def reltol_label(reltol: float | None) -> str:
    return "default" if reltol is None else f"{reltol:g}"


def print_table(results: list[dict], reference: dict) -> None:
    columns = ("setting", "h/ps", "reltol", "T0/ns", "T1/ns", "step/%",
               "dT0/%", "dstep/%T", "wall s/ns", "CPU s/ns")
    widths  = (8, 6, 8, 12, 12, 9, 9, 9, 10, 9)
    print("  ".join(f"{name:>{width}}" for name, width in zip(columns, widths)))
    print("  ".join("-" * width for width in widths))
    for entry in results:
        shift_period = (entry["t0"] / reference["t0"] - 1) * 100
        shift_step   = entry["step"] - reference["step"]
        cells = (entry["name"], f"{entry['h']:g}", reltol_label(entry["reltol"]),
                 f"{entry['t0'] * 1e9:.6f}", f"{entry['t1'] * 1e9:.6f}",
                 f"{entry['step']:.5f}", f"{shift_period:+.5f}", f"{shift_step:+.5f}",
                 f"{entry['wall']:.2f}", f"{entry['cpu']:.2f}")
        print("  ".join(f"{cell:>{width}}" for cell, width in zip(cells, widths)))


def print_answers(results: list[dict]) -> None:
    families = sorted({entry["reltol"] is not None for entry in results})
    for exact in families:
        family = {entry["h"]: entry for entry in results
                  if (entry["reltol"] is not None) == exact}
        label = reltol_label(next(iter(family.values()))["reltol"])
        pairs = [(step, step / 2) for step in sorted(family, reverse=True)
                 if step / 2 in family]
        if not pairs:
            continue

        print(f"\nreltol {label}, each h against h/2 (tolerance {TOLERANCE:g} % of period)")
        for quantity, title in (("step", "code step"), ("t0", "T0")):
            passing = []
            for coarse, fine in pairs:
                if quantity == "step":
                    difference = family[coarse]["step"] - family[fine]["step"]
                else:
                    difference = (family[coarse]["t0"] / family[fine]["t0"] - 1) * 100
                print(f"  {title:<9}  h {coarse:>5g} ps vs {fine:>5g} ps  "
                      f"difference {difference:+.5f} %")
                if abs(difference) < TOLERANCE:
                    passing.append(coarse)
            if passing:
                chosen = family[max(passing)]
                print(f"  {title} resolved up to h = {chosen['h']:g} ps, "
                      f"{chosen['wall']:.2f} s wall and {chosen['cpu']:.2f} s CPU "
                      f"per simulated ns")
            else:
                print(f"  {title} not resolved at any tested h")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main() -> int:
    parser = argparse.ArgumentParser(description="Time-step study of the extracted bfd_ring")
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST,
                        help="extracted bfd_ring netlist")
    parser.add_argument("header", nargs="?", type=Path, default=HEADER,
                        help="sign-off deck whose lines up to .temp form the header")
    parser.add_argument("--spiceinit", type=Path, default=SPICEINIT)
    parser.add_argument("--work", type=Path, default=WORK, help="run folders")
    parser.add_argument("--stop", type=float, default=STOP * 1e9, help="transient length (ns)")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--settings", nargs="+", default=[name for name, _, _ in SETTINGS],
                        choices=[name for name, _, _ in SETTINGS])
    args = parser.parse_args()

    # frozen inputs
    args.work.mkdir(parents=True, exist_ok=True)
    netlist = args.work / "bfd_ring.spice"
    shutil.copy(args.netlist, netlist)
    header = header_lines(args.header)
    stop = args.stop * 1e-9

    results = []
    begin = time.perf_counter()
    with ProcessPoolExecutor(max_workers=PARALLEL) as pool:
        for name, step_ps, reltol in SETTINGS:
            if name not in args.settings:
                continue

            folders = []
            for code in (0, 1):
                folder = args.work / name / f"code{code}"
                write_deck(folder, header, netlist, args.spiceinit, step_ps, reltol, code, stop)
                folders.append(folder)

            start = time.perf_counter()
            costs = list(pool.map(run_deck, [str(folder) for folder in folders]))
            pair_wall = time.perf_counter() - start

            periods = [mean_period(folder / "out.txt", args.periods) for folder in folders]
            entry = {
                "name":   name,
                "h":      step_ps,
                "reltol": reltol,
                "t0":     periods[0],
                "t1":     periods[1],
                "step":   (periods[1] / periods[0] - 1) * 100,
                "wall":   sum(wall for wall, _ in costs) / len(costs) / args.stop,
                "cpu":    sum(cpu for _, cpu in costs) / len(costs) / args.stop,
                "runs":   [{"wall": wall, "cpu": cpu} for wall, cpu in costs],
            }
            results.append(entry)
            print(f"{name}: T0 {periods[0] * 1e9:.6f} ns  T1 {periods[1] * 1e9:.6f} ns  "
                  f"step {entry['step']:.5f} %  pair {pair_wall / 60:.1f} min", flush=True)

    if not results:
        return 1

    # finest default-reltol run is the reference
    defaults = [entry for entry in results if entry["reltol"] is None] or results
    reference = min(defaults, key=lambda entry: entry["h"])

    print(f"\n{args.periods} periods after {STARTUP * 1e9:g} ns, "
          f"{args.stop:g} ns per run, shifts against {reference['name']}\n")
    print_table(results, reference)
    print_answers(results)
    print(f"\ntotal wall time {(time.perf_counter() - begin) / 60:.1f} min")

    (args.work / "results.json").write_text(json.dumps(results, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
