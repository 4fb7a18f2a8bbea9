#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py -- trim steps of bfd_osc, each ring alone
# ---------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bfd.decks import SOURCE_MODEL, opening, transient  # noqa: E402
from bfd.measure import (MeasureError, command_environment, read_wrdata,  # noqa: E402
                         rising_edges)
from bfd.trim import (ALL_CODES, BITS, SHORT_CODES, RingStalled, bit_points,  # noqa: E402
                      check_superposition, fit_model, least_step_pct, monotonic,
                      residuals_pct, schedule, steps_pct, window_periods)

RINGS        = ("a", "b")
STEP         = "10p"          # maximum time step of the readings
PILOT_STEP   = "50p"
PILOT_STOP   = 40e-9          # s
RISE         = 50e-12         # s, code bit edges
SETTLE       = 0.75           # periods from a code change to the first edge read
SETTLE_LEAST = 4.3e-9         # s, the same at the least
STEP_BOUND   = 0.002          # largest step a code that the dwell allows for
SPARE        = 0.05           # periods after the last edge of a window
SPARE_LEAST  = 0.1e-9         # s, the same at the least
RESIDUAL     = 0.25           # of the least step
READINGS     = "trim_readings.json"

ENABLE = "Ven    enable  0       pwl(0 0 1n 0 1.1n {vdd})"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def instance(ring: str, codes: list[str]) -> str:
    """bfd_osc with one ring enabled and fed the given code nets."""
    idle = ["0"] * BITS
    enables = ["enable", "0"] if ring == "a" else ["0", "enable"]
    code_a, code_b = (codes, idle) if ring == "a" else (idle, codes)
    return "Xdut " + " ".join(enables + code_a + code_b) + " osc_a osc_b vdd vss bfd_osc"


def deck(title: str, header: str, netlist: str, sources: list[str], dut: str, step: str,
         stop: float, data: str, vectors: str) -> str:
    return "\n".join([
        *opening(title, header, netlist),
        *SOURCE_MODEL,
        ENABLE,
        *sources,
        "",
        dut,
        "",
        *transient(step, stop, data, vectors.split()),
    ])


def pilot_deck(header: str, netlist: str) -> str:
    dut = ("Xdut enable enable " + " ".join(["0"] * 2 * BITS)
           + " osc_a osc_b vdd vss bfd_osc")
    return deck("trim pilot -- both rings at code 0", header, netlist, [], dut, PILOT_STEP,
                PILOT_STOP, "pilot.txt", "v(osc_a) v(osc_b)")


def ring_deck(ring: str, header: str, netlist: str, windows, step: str, stop: float) -> str:
    sources = []
    for bit in range(BITS):
        points = bit_points(windows, bit, 1.0, RISE)
        pwl = " ".join(f"{t * 1e9:.4f}n {'{vdd}' if level else '0'}" for t, level in points)
        sources.append(f"Vc{bit}    code{bit}   0       pwl({pwl})")
    dut = instance(ring, [f"code{bit}" for bit in range(BITS)])
    return deck(f"trim -- ring {ring.upper()} of bfd_osc alone, code stepped", header, netlist,
                sources, dut, step, stop, f"trim_{ring}.txt", f"v(osc_{ring})")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def start(folder: Path, name: str, text: str) -> subprocess.Popen:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def finish(process: subprocess.Popen, folder: Path, name: str) -> None:
    if process.wait() != 0:
        raise MeasureError(f"ngspice exited with {process.returncode}, see {folder / name}.log")


def edges_of(path: Path, vectors: list[str], vector: str, supply: float,
             until: float | None = None) -> list[float]:
    rows = read_wrdata(path, ["time"] + vectors)
    times = [row[0] for row in rows]
    if until is not None and times[-1] < until:
        raise MeasureError(f"{path.name}: record ends at {1e9 * times[-1]:.3f} ns, before the "
                           f"end of the code schedule at {1e9 * until:.3f} ns")
    column = 1 + vectors.index(vector)
    return rising_edges(times, [row[column] for row in rows], supply, 0.0, times[-1],
                        cubic=True)


def pilot(folder: Path, header: str, netlist: str,
          supply: float) -> tuple[float, float, dict]:
    """First rising edge and longest period of the two rings at code 0, and
    the rings that did not start."""
    finish(start(folder, "pilot", pilot_deck(header, netlist)), folder, "pilot")
    firsts, periods, stalled = [], [], {}
    for ring in RINGS:
        edges = edges_of(folder / "pilot.txt", ["v(osc_a)", "v(osc_b)"], f"v(osc_{ring})",
                         supply, PILOT_STOP)
        if not edges:
            stalled[ring] = "no rising edge in the pilot run, the ring did not start"
            continue
        if len(edges) < 3:
            raise MeasureError(f"ring {ring.upper()}: {len(edges)} rising edges in the "
                               f"{1e9 * PILOT_STOP:g} ns pilot run, too few for its period")
        # The last period is the one least disturbed by the start-up droop
        firsts.append(edges[0])
        periods.append(edges[-1] - edges[-2])
    if stalled:
        return 0.0, 0.0, stalled
    return max(firsts), max(periods), stalled


def read_waveforms(folder: Path, rings, windows, settle: float,
                   supply: float) -> tuple[dict, dict]:
    """Periods of each ring that ran, and the reason of each that stalled."""
    readings, stalled = {}, {}
    for ring in rings:
        vector = f"v(osc_{ring})"
        edges = edges_of(folder / ring / f"trim_{ring}.txt", [vector], vector, supply,
                         windows[-1].stop)
        try:
            readings[ring] = window_periods(edges, windows, settle)
        except RingStalled as error:
            stalled[ring] = str(error)
    return readings, stalled


def settle_time(period: float) -> float:
    """Wait from a code change to the first edge read.

    The code lines draw their charge from the ring's filtered supply, which
    recovers in about 4 ns whatever the period, hence the floor."""
    return max(SETTLE * period, SETTLE_LEAST)


def plan(codes, first_edge: float, period: float):
    """Windows from one period after the rings start, each long enough for
    the settling time and two periods at the largest step allowed for."""
    spare = max(SPARE * period, SPARE_LEAST)
    dwells = [settle_time(period) + 2 * period * (1 + code * STEP_BOUND) + spare
              for code in codes]
    return schedule(list(codes), first_edge + period, dwells)


def read_rings(folder: Path, header: str, netlist: str, supply: float, codes, step: str,
               rings=RINGS) -> tuple[dict, dict]:
    """Periods of every code of each ring, and the schedule that was run."""
    first_edge, period, stalled = pilot(folder, header, netlist, supply)
    if stalled:
        return {}, {"first_edge_s": None, "pilot_period_s": None, "step": step,
                    "windows": [], "stalled": stalled}
    windows = plan(codes, first_edge, period)
    stop = windows[-1].stop
    running = {ring: start(folder / ring, "trim", ring_deck(ring, header, netlist, windows,
                                                            step, stop))
               for ring in rings}
    for ring, process in running.items():
        finish(process, folder / ring, "trim")
    readings, stalled = read_waveforms(folder, rings, windows, settle_time(period),
                                       supply)
    plan_facts = {"first_edge_s": first_edge, "pilot_period_s": period, "step": step,
                  "windows": [[w.code, w.start, w.stop] for w in windows], "stalled": stalled}
    return readings, plan_facts


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(readings: dict, stalled: dict, least_pct: float) -> list[tuple[str, float]]:
    """Steps of both rings, their monotonic flag and the period at code 0."""
    # A stalled ring has no steps: it prints a zero step, which fails the row
    if stalled:
        values = [("step_pct", 0.0) for _ in stalled]
        return values + [("monotonic", 0.0)]
    residuals = {ring.upper(): residuals_pct(periods) for ring, periods in readings.items()}
    check_superposition(residuals, RESIDUAL * least_pct)
    steps = {ring: steps_pct(periods) for ring, periods in readings.items()}
    values = [("step_pct", step) for ring in readings for step in steps[ring]]
    values.append(("monotonic", float(monotonic(steps))))
    for ring, periods in readings.items():
        values.append((f"period_{ring}_ns", 1e9 * periods[0]))
        values.append((f"compression_{ring}", fit_model(periods).compression))
    for ring, by_code in residuals.items():
        values += [(f"residual_{ring.lower()}_pct", value) for value in by_code.values()]
    return values


def print_figures(values: list[tuple[str, float]]) -> None:
    for name, value in values:
        print(f"{name} = {value:.6f}")


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="trim steps of bfd_osc")
    parser.add_argument("limits", help="the specification's limits file")
    parser.add_argument("--codes", choices=("short", "all"), default="short")
    parser.add_argument("--step", default=STEP)
    args = parser.parse_args(argv)

    try:
        folder, supply, header, netlist = command_environment()
    except MeasureError as error:
        print(f"trim: incomplete environment ({error})", file=sys.stderr)
        return 1
    codes = SHORT_CODES if args.codes == "short" else ALL_CODES
    try:
        least = least_step_pct(args.limits)
        readings, facts = read_rings(folder, header, netlist, supply, codes, args.step)
        (folder / READINGS).write_text(json.dumps(
            {"codes": args.codes, **facts,
             "periods_s": {ring: {str(code): period for code, period in periods.items()}
                           for ring, periods in readings.items()}}, indent=1) + "\n")
        for ring, reason in facts["stalled"].items():
            print(f"trim: ring {ring.upper()}: {reason}", file=sys.stderr)
        values = figures(readings, facts["stalled"], least)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
