#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_long.py -- 64-code sweep and time-step checks of the trim bench
# ---------------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim  # noqa: E402

from bfd.measure import MeasureError, Timer, header_supply, write_text_report  # noqa: E402
from bfd.trim import (ALL_CODES, SHORT_CODES, largest_difference, least_step_pct,  # noqa: E402
                      measured_steps_pct, residuals_pct, steps_pct)

TOLERANCE = 0.1               # of the least step


# ---------------------------------------------------------------------------
# Readings of the short form that the sign-off ran
# ---------------------------------------------------------------------------

def short_form(folder: Path) -> tuple[dict, dict]:
    """Periods of each ring and the run facts of a short-form run folder."""
    try:
        facts = json.loads((folder / trim.READINGS).read_text())
    except OSError:
        raise MeasureError(f"{folder / trim.READINGS}: missing; run the short form "
                           f"first") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{folder / trim.READINGS}: not JSON ({error})") from None
    if facts.get("codes") != "short" or facts.get("stalled"):
        raise MeasureError(f"{folder}: not a complete short-form run")
    periods = {ring: {int(code): value for code, value in by_code.items()}
               for ring, by_code in facts["periods_s"].items()}
    if sorted(periods) != list(trim.RINGS) \
            or any(sorted(by_code) != list(SHORT_CODES) for by_code in periods.values()):
        raise MeasureError(f"{folder}: the short form did not read every code of both rings")
    return periods, facts


def run_environment(folder: Path) -> dict:
    """Header, netlist and supply of a short-form run, for a run beside it."""
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    userinit = folder.parents[2] / "spice"
    for needed in (header, netlist, userinit / ".spiceinit"):
        if not needed.exists():
            raise MeasureError(f"{needed}: missing; run the short form first")
    return {"header": str(header.resolve()), "netlist": str(netlist.resolve()),
            "supply": header_supply(header), "userinit": str(userinit.resolve())}


# ---------------------------------------------------------------------------
# Long runs
# ---------------------------------------------------------------------------

def timed_read(work: Path, environment: dict, codes, step: str) -> tuple[dict, dict, float, float]:
    """Readings of both rings, with the wall and core seconds they took."""
    os.environ["SPICE_USERINIT_DIR"] = environment["userinit"]
    with Timer() as timer:
        readings, facts = trim.read_rings(work, environment["header"], environment["netlist"],
                                          environment["supply"], codes, step)
    if facts["stalled"]:
        raise MeasureError(f"stalled rings in the long run: {facts['stalled']}")
    return readings, facts, timer.wall, timer.core


def sweep_lines(short: dict, long: dict, least: float) -> list[str]:
    lines = [f"{'Ring':<6}{'Model':<22}{'Largest difference (% points)':>31}"
             f"{'At step from code':>19}",
             ]
    worst_model = 0.0
    for ring in trim.RINGS:
        measured = measured_steps_pct(long[ring])
        for name, compressed in (("with compression", True), ("plain sum of weights", False)):
            code, difference = largest_difference(steps_pct(short[ring], compressed), measured)
            if compressed:
                worst_model = max(worst_model, abs(difference))
            lines.append(f"{ring.upper():<6}{name:<22}{difference:>+31.5f}{code:>19d}")
    lines.append("")
    lines.append(f"{'Ring':<6}{'Least measured step (%)':>25}{'At code':>9}"
                 f"{'Greatest measured step (%)':>28}{'At code':>9}")
    for ring in trim.RINGS:
        measured = measured_steps_pct(long[ring])
        least_code = min(measured, key=measured.get)
        most_code = max(measured, key=measured.get)
        lines.append(f"{ring.upper():<6}{measured[least_code]:>25.5f}{least_code:>9d}"
                     f"{measured[most_code]:>28.5f}{most_code:>9d}")
    verdict = "within" if worst_model <= TOLERANCE * least else "PAST"
    lines += ["", f"Largest difference of the short form as the bench computes it "
                  f"(with compression) {worst_model:.5f} % points, {verdict} a tenth of the "
                  f"least step of the specification ({TOLERANCE * least:.5f} % points)."]
    return lines


def timestep_lines(short: dict, fine: dict, least: float) -> list[str]:
    lines = [f"{'Ring':<6}{'Largest step difference':>25}{'At step from code':>20}"
             f"{'Largest residual difference':>30}"]
    worst_all = 0.0
    for ring in trim.RINGS:
        code, difference = largest_difference(steps_pct(short[ring]),
                                              dict(enumerate(steps_pct(fine[ring]))))
        worst_all = max(worst_all, abs(difference))
        coarse_res, fine_res = residuals_pct(short[ring]), residuals_pct(fine[ring])
        residual = max(abs(coarse_res[c] - fine_res[c]) for c in coarse_res)
        lines.append(f"{ring.upper():<6}{difference:>+25.5f}{code:>20d}{residual:>30.5f}")
    verdict = "within" if worst_all <= TOLERANCE * least else "PAST"
    lines += ["", f"Largest step difference {worst_all:.5f} % points, {verdict} a tenth of "
                  f"the least step of the specification ({TOLERANCE * least:.5f} % points)."]
    return lines


def scaled(step: str, factor: float) -> str:
    """A time step in ps times factor."""
    if not step.endswith("p"):
        raise MeasureError(f"time step {step!r} is not in ps")
    try:
        picoseconds = float(step[:-1])
    except ValueError:
        raise MeasureError(f"time step {step!r} is not a number of ps") from None
    return f"{picoseconds * factor:g}p"


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="long forms of the trim bench at one corner")
    parser.add_argument("kind", choices=("sweep", "timestep", "coarse"),
                        help="all 64 codes; the short form at half its step; the short "
                             "form at twice its step")
    parser.add_argument("short", help="run folder of the short form")
    parser.add_argument("work", help="empty folder for the long runs")
    parser.add_argument("report", help="report to write")
    parser.add_argument("--limits", default="signoff/bfd_sky130.limits.toml")
    parser.add_argument("--commit", default="", help="commit that the runs measured")
    parser.add_argument("--again", action="store_true",
                        help="write the report again from the readings of an earlier run")
    args = parser.parse_args(argv)

    short_folder, work = Path(args.short), Path(args.work)
    try:
        least = least_step_pct(args.limits)
        short, facts = short_form(short_folder)
        environment = run_environment(short_folder)
        work.mkdir(parents=True, exist_ok=True)
        codes = ALL_CODES if args.kind == "sweep" else SHORT_CODES
        step = {"sweep": facts["step"], "timestep": scaled(facts["step"], 0.5),
                "coarse": scaled(facts["step"], 2.0)}[args.kind]
        if args.again:
            readings, run = earlier_run(work, codes, step)
        else:
            commit = args.commit or subprocess.run(
                ["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                text=True).stdout.strip()
            readings, _, wall, core = timed_read(work, environment, codes, step)
            run = {"commit": commit, "date": time.strftime("%Y-%m-%d"), "step": step,
                   "wall_s": wall, "core_s": core}
            (work / "readings.json").write_text(json.dumps(
                {"run": run, "periods_s": {ring: {str(code): value
                                                  for code, value in by_code.items()}
                                           for ring, by_code in readings.items()}},
                indent=1) + "\n")
        if args.kind == "sweep":
            body = sweep_lines(short, readings, least)
            title = f"all 64 codes of each ring alone at {step}, against the short form"
        elif args.kind == "timestep":
            body = timestep_lines(short, readings, least)
            title = f"the short form at {step}, against the short form at {facts['step']}"
        else:
            body = timestep_lines(readings, short, least)
            title = f"the short form at {step}, against the short form at {facts['step']}"
    except MeasureError as error:
        print(f"trim_long: {error}", file=sys.stderr)
        return 1

    text = [f"Trim bench of bfd_osc at {short_folder.name}: {title}.",
            f"Generated by python3 benches/trim_long.py {args.kind}; the long runs were made "
            f"on commit {run['commit']} on {run['date']}.",
            f"Long runs: {run['wall_s']:.0f} s of wall time and {run['core_s']:.0f} "
            f"core-seconds.",
            ""] + body
    write_text_report(args.report, text)
    return 0


def earlier_run(work: Path, codes, step: str) -> tuple[dict, dict]:
    """Readings and run facts that an earlier long run saved."""
    try:
        saved = json.loads((work / "readings.json").read_text())
        run = saved["run"]
        readings = {ring: {int(code): value for code, value in by_code.items()}
                    for ring, by_code in saved["periods_s"].items()}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{work / 'readings.json'}: no earlier run ({error})") from None
    if run.get("step") != step or any(sorted(by_code) != list(codes)
                                      for by_code in readings.values()):
        raise MeasureError(f"{work / 'readings.json'}: an earlier run of other codes or step")
    return readings, run


if __name__ == "__main__":
    sys.exit(main())
