#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# floor.py -- lock range of two rings on separate ideal supplies
# ---------------------------------------------------------------------------

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
# One BLAS thread, as for every other run on the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pulling  # noqa: E402
from trim_long import run_environment  # noqa: E402

from bfd.decks import opening, transient  # noqa: E402
from bfd.measure import MeasureError, write_text_report  # noqa: E402
from bfd.pulling import fit_edges  # noqa: E402
from bfd.trim import BITS  # noqa: E402

START  = 30e-9                  # s, record start, well after both rings start
BEATS  = 1.3                    # of the record


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def floor_deck(header: str, netlist: str, codes: tuple[int, int], nodes: list[int],
               step: str, stop: float) -> tuple[str, list[str]]:
    """Ring A in one bfd_osc and ring B in another, each on its own ideal
    supply, so that only the simulator's shared time step couples them."""
    vectors = ["v(out_a)", "v(out_b)"]
    vectors += [f"v(xa.a_n{k})" for k in nodes] + [f"v(xb.b_n{k})" for k in nodes]
    bits = {ring: [f"code_{ring}{b}" for b in range(BITS)] for ring in "ab"}
    idle = ["0"] * BITS
    lines = [
        *opening("pulling floor -- each ring in its own bfd_osc on its own ideal supply",
                 header, netlist),
        "Vsa    vdd_a   0       {vdd}",
        "Vsb    vdd_b   0       {vdd}",
        "Ven    enable  0       pwl(0 0 1n 0 1.05n {vdd})",
        *pulling.code_sources(*codes),
        "Xa enable 0 " + " ".join(bits["a"] + idle) + " out_a idle_a vdd_a 0 bfd_osc",
        "Xb 0 enable " + " ".join(idle + bits["b"]) + " idle_b out_b vdd_b 0 bfd_osc",
        "",
        *transient(step, stop, "floor.txt", vectors, save=True),
    ]
    return "\n".join(lines), vectors


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="lock range of the simulator alone")
    parser.add_argument("short", help="run folder of the pulling short form at the corner")
    parser.add_argument("work", help="folder for the run")
    parser.add_argument("report", help="report to write")
    parser.add_argument("--again", action="store_true",
                        help="fit the waveforms that an earlier run left in work")
    args = parser.parse_args(argv)
    short_folder, work = Path(args.short), Path(args.work)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, cwd=ROOT).stdout.strip()
    try:
        short = __import__("pulling_long").pulling_short(short_folder)
        environment = run_environment(short_folder)
        supply = environment["supply"]
        reading = short["reading"]
        period_b = reading["period_b_s"]
        detuning = reading["alone_pct"] / 100
        stop = START + (BEATS / detuning + 2) * period_b
        nodes = pulling.stage_nodes(environment["netlist"])
        text, vectors = floor_deck(environment["header"], environment["netlist"],
                                   short["codes"], nodes, short["step"], stop)
        work.mkdir(parents=True, exist_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        clock = time.perf_counter()
        if not args.again:
            os.environ["SPICE_USERINIT_DIR"] = environment["userinit"]
            pulling.run(work, "floor", text)
        wall = time.perf_counter() - clock
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        core = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        columns = pulling.waveforms(work / "floor.txt", vectors, stop)
        series = {ring: {f"n{k} {kind}": pulling.edges(columns, f"v(x{ring}.{ring}_n{k})",
                                                       supply, START, stop - period_b,
                                                       falling=(kind == "fall"))
                         for k in nodes for kind in ("rise", "fall")}
                  for ring in "ab"}
        fit = fit_edges(series["a"], series["b"], cross=pulling.CROSS)
    except MeasureError as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1

    facts = work / "facts.json"
    if args.again:
        try:
            run = json.loads(facts.read_text())
        except (OSError, json.JSONDecodeError) as error:
            print(f"floor: {facts}: no earlier run ({error})", file=sys.stderr)
            return 1
    else:
        run = {"commit": commit, "date": time.strftime("%Y-%m-%d"), "wall_s": wall,
               "core_s": core}
        facts.write_text(json.dumps(run, indent=1) + "\n")
    cost = (f"the run was made on commit {run['commit']} on {run['date']} and took "
            f"{run['wall_s']:.0f} s of wall time and {run['core_s']:.0f} core-seconds")
    if args.again:
        cost += f"; its waveforms were fitted again on commit {commit}"
    lines = [
        f"Pulling floor of bfd_osc at {short_folder.name}: ring A at code {short['codes'][0]} "
        f"in one bfd_osc and ring B at code {short['codes'][1]} in another, each on its own "
        f"ideal supply, no stand-in load, {short['step']} maximum step.",
        f"Generated by python3 studies/pulling/floor.py; {cost}.",
        "",
        f"{'Figure':<40}{'Separate supplies':>18}{'Short form':>14}",
        f"{'Lock range (%)':<40}{100 * fit.lock:>18.5f}{reading['lock_pct']:>14.5f}",
        f"{'Detuning fitted (%)':<40}{100 * fit.detuning:>18.5f}"
        f"{reading['fitted_pct'] or 0.0:>14.5f}",
        f"{'Residual of the fit (cycles rms)':<40}{fit.residual:>18.2e}"
        f"{reading['residual_cycles'] or 0.0:>14.2e}",
    ]
    shown = set(pulling.SHOWN) & set(fit.amplitudes)
    for amplitudes in ({str(h): v for h, v in fit.amplitudes.items()}, reading["amplitudes"]):
        shown |= {int(h) for h in sorted(amplitudes, key=amplitudes.get, reverse=True)[:5]}
    lines += [f"{'Pull of harmonic ' + str(h) + ' (%)':<40}"
              f"{100 * fit.amplitudes.get(h, float('nan')):>18.5f}"
              f"{reading['amplitudes'].get(str(h), float('nan')):>14.5f}"
              for h in sorted(shown)]
    lines += ["", "The lock range on separate supplies is the part of the short form's "
                  "figure that the simulator's shared time step alone makes."]
    write_text_report(args.report, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
