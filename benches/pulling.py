#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pulling.py -- lock range of the ring pair from its beat phase
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

# One BLAS thread, as for every other run on the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bfd.decks import SOURCE_MODEL, opening, transient  # noqa: E402
from bfd.measure import (MeasureError, command_environment, header_supply,  # noqa: E402
                         mean_value, read_wrdata, rising_edges)
from bfd.model.pulled import printed_count  # noqa: E402
from bfd.pulling import ShortRecord, fit_edges, sampled_counts  # noqa: E402
from bfd.trim import BITS, check_code  # noqa: E402

CODE_A        = 0
CODE_B        = 48              # a count near 50 at every corner
STEP          = "20p"
PILOT_STEP    = "50p"
PILOT_STOP    = 40e-9           # s
ENABLE_AT     = 1e-9            # s, first enable
RISE          = 50e-12          # s, enable edges
SETTLE        = 3               # periods from a ring's first edge to its reading
ALONE         = 4               # periods read of each ring alone
MARGIN        = 1.15            # beats of record a predicted beat
EXTRA         = 4               # B periods more
CROSS         = tuple(range(1, 13))   # of the other ring's phase, below the 15th
SHOWN         = (1, 2, 15, 30, 45)    # beat harmonics printed by name
LOAD_CAP      = "1.1p"          # stand-in for the logic's charge on ring B's edges
READINGS      = "pulling_readings.json"
OUTPUTS       = ["v(osc_a)", "v(osc_b)", "i(vload)"]

# NAND of osc_b and the load's enable, then two inverters into the
# capacitor. The load is off while a ring is read alone, so that both rings
# are read on the same static supply drop.
STAND_IN = f"""Vload  vdd     load_vdd 0
Xs1    s1      osc_b   s1_mid  vss     sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xs2    s1_mid  load_en vss     vss     sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xs3    s1      osc_b   load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xs4    s1      load_en load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xs5    s2      s1      vss     vss     sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xs6    s2      s1      load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
Xs7    s3      s2      vss     vss     sky130_fd_pr__nfet_01v8 w=20 l=0.15
Xs8    s3      s2      load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15
Cload  s3      vss     {LOAD_CAP}"""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def level(value: bool) -> str:
    return "{vdd}" if value else "0"


def pwl(points: list[tuple[float, bool]]) -> str:
    """A source that starts low and steps to each level at each time."""
    corners = ["0 0"]
    state = False
    for time, target in points:
        if target != state:
            corners += [f"{time * 1e9:.4f}n {level(state)}", f"{(time + RISE) * 1e9:.4f}n "
                        f"{level(target)}"]
            state = target
    return "pwl(" + " ".join(corners) + ")"


def code_sources(code_a: int, code_b: int) -> list[str]:
    check_code(code_a)
    check_code(code_b)
    lines = []
    for ring, code in (("a", code_a), ("b", code_b)):
        for bit in range(BITS):
            lines.append(f"Vc{ring}{bit}   code_{ring}{bit}  0       "
                         f"{level(bool((code >> bit) & 1))}")
    return lines


def dut() -> str:
    codes = [f"code_{ring}{bit}" for ring in "ab" for bit in range(BITS)]
    return "Xdut enable_a enable_b " + " ".join(codes) + " osc_a osc_b vdd vss bfd_osc"


def stage_nodes(netlist: str) -> list[int]:
    """Numbers of the stage nodes (a_n1, b_n1, ...) that both rings of the
    netlist name."""
    try:
        text = Path(netlist).read_text()
    except OSError:
        raise MeasureError(f"{netlist}: missing") from None
    found = {ring: {int(k) for k in re.findall(rf"(?<![\w.]){ring}_n(\d+)(?![\w])", text)}
             for ring in "ab"}
    if found["a"] != found["b"] or len(found["a"]) < 3:
        raise MeasureError(f"{netlist}: stage nodes {sorted(found['a'])} of ring A and "
                           f"{sorted(found['b'])} of ring B")
    return sorted(found["a"])


def node_vectors(nodes: list[int]) -> list[str]:
    return [f"v(xdut.{ring}_n{k})" for ring in "ab" for k in nodes]


def deck(title: str, header: str, netlist: str, enables: dict[str, str], codes: tuple[int, int],
         step: str, stop: float, data: str, vectors: list[str]) -> str:
    return "\n".join([
        *opening(title, header, netlist),
        *SOURCE_MODEL,
        *(f"Ven{name}  {name}  0       {source}" for name, source in enables.items()),
        *code_sources(*codes),
        "",
        dut(),
        "",
        STAND_IN,
        "",
        *transient(step, stop, data, vectors, save=True),
    ])


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    b_alone:  tuple[float, float]   # s, window read of ring B alone
    a_alone:  tuple[float, float]   # s, window read of ring A alone
    b_off:    float                 # s, ring B stops and ring A starts
    pair_on:  float                 # s, ring B starts again beside A, load on
    record:   tuple[float, float]   # s, window of the pair's beat phase
    stop:     float                 # s

    def enables(self) -> dict[str, str]:
        return {
            "enable_b": pwl([(ENABLE_AT, True), (self.b_off, False), (self.pair_on, True)]),
            "enable_a": pwl([(self.b_off, True)]),
            "load_en":  pwl([(self.pair_on, True)]),
        }


def plan(start_b: float, start_a: float, period_a: float, period_b: float, detuning: float,
         delay: float = 0.0, periods: int | None = None) -> Schedule:
    """Ring B alone, ring A alone, then ring B started again beside A after
    a further delay, with a record of the beat phase that holds MARGIN
    predicted beats, or the given number of B periods."""
    if not (0 < detuning < 0.5):
        raise MeasureError(f"the pilot's detuning {100 * detuning:.4f} % does not make ring A "
                           f"the faster ring")
    b_read = ENABLE_AT + start_b + SETTLE * period_b
    b_off = b_read + (ALONE + 0.5) * period_b
    a_read = b_off + start_a + SETTLE * period_a
    pair_on = a_read + (ALONE + 0.5) * period_a + delay
    first = pair_on + start_b + SETTLE * period_b
    if periods is None:
        periods = math.ceil(MARGIN * (1 / detuning - 1)) + EXTRA
    last = first + (periods + 0.5) * period_b
    return Schedule((b_read, b_off), (a_read, pair_on - delay), b_off, pair_on, (first, last),
                    last + 0.5 * period_b)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(folder: Path, name: str, text: str) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {folder / name}.log")


def waveforms(path: Path, vectors: list[str], until: float) -> dict[str, list[float]]:
    names = ["time"] + vectors
    rows = read_wrdata(path, names)
    columns = {name: [row[k] for row in rows] for k, name in enumerate(names)}
    if columns["time"][-1] < until:
        raise MeasureError(f"{path.name}: record ends at {1e9 * columns['time'][-1]:.3f} ns, "
                           f"before {1e9 * until:.3f} ns")
    return columns


def edges(columns: dict, vector: str, supply: float, start: float, stop: float,
          falling: bool = False) -> list[float]:
    values = columns[vector]
    if falling:
        values = [supply - value for value in values]
    return rising_edges(columns["time"], values, supply, start, stop, cubic=True)


def pilot(folder: Path, header: str, netlist: str, supply: float,
          codes: tuple[int, int]) -> tuple[float, float, float, float]:
    """Start-up delay and period of each ring, both enabled at once."""
    enables = {"enable_a": pwl([(ENABLE_AT, True)]), "enable_b": pwl([(ENABLE_AT, True)]),
               "load_en": "0"}
    run(folder, "pilot", deck("pulling pilot -- both rings from one enable", header, netlist,
                              enables, codes, PILOT_STEP, PILOT_STOP, "pilot.txt", OUTPUTS))
    return pilot_figures(folder, supply)


def pilot_figures(folder: Path, supply: float) -> tuple[float, float, float, float]:
    """Start-up delay and last period of each ring in a pilot run."""
    columns = waveforms(folder / "pilot.txt", OUTPUTS, PILOT_STOP)
    starts, periods = [], []
    for ring in "ab":
        found = edges(columns, f"v(osc_{ring})", supply, 0.0, PILOT_STOP)
        if len(found) < 3:
            raise MeasureError(f"ring {ring.upper()}: {len(found)} rising edges in the "
                               f"{1e9 * PILOT_STOP:g} ns pilot run; the ring did not start")
        starts.append(found[0] - ENABLE_AT)
        periods.append(found[-1] - found[-2])
    return starts[0], starts[1], periods[0], periods[1]


def mean_period(found: list[float], ring: str, window: tuple[float, float]) -> float:
    if len(found) < ALONE:
        raise MeasureError(f"ring {ring.upper()} alone: {len(found)} rising edges from "
                           f"{1e9 * window[0]:.3f} to {1e9 * window[1]:.3f} ns, fewer than "
                           f"{ALONE}")
    return (found[-1] - found[0]) / (len(found) - 1)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@dataclass
class Reading:
    period_a_s:    float
    period_b_s:    float
    alone_pct:     float
    fitted_pct:    float | None
    lock_pct:      float
    amplitudes:    dict
    unresolved:    tuple
    residual_cycles: float | None
    beats:         float
    counts:        list
    adler_count:   float
    load_ma:       float
    note:          str | None


def run_pair(folder: Path, name: str, header: str, netlist: str, codes: tuple[int, int],
             step: str, schedule: Schedule, stop: float | None = None) -> tuple[dict, list[int]]:
    """Waveforms of the rings alone and of the pair, to the schedule's stop
    or an earlier one, and the stage nodes that they hold."""
    nodes = stage_nodes(netlist)
    vectors = OUTPUTS + node_vectors(nodes)
    stop = schedule.stop if stop is None else stop
    run(folder, name, deck("pulling -- each ring alone, then the pair with the stand-in load",
                           header, netlist, schedule.enables(), codes, step, stop,
                           f"{name}.txt", vectors))
    return waveforms(folder / f"{name}.txt", vectors, stop), nodes


def alone_periods(columns: dict, supply: float, schedule: Schedule) -> tuple[float, float]:
    period_a = mean_period(edges(columns, "v(osc_a)", supply, *schedule.a_alone), "a",
                           schedule.a_alone)
    period_b = mean_period(edges(columns, "v(osc_b)", supply, *schedule.b_alone), "b",
                           schedule.b_alone)
    return period_a, period_b


def read_pair(columns: dict, nodes: list[int], supply: float, schedule: Schedule) -> Reading:
    """Detuning of the rings alone, the lock range fitted to the pair's
    phase at every stage node's rise and fall, and the complete counts."""
    period_a, period_b = alone_periods(columns, supply, schedule)
    alone = (period_b - period_a) / period_b

    first, last = schedule.record
    rises_a = edges(columns, "v(osc_a)", supply, first, last)
    falls_a = edges(columns, "v(osc_a)", supply, first, last, falling=True)
    rises_b = edges(columns, "v(osc_b)", supply, first, last)
    counts = sampled_counts(rises_a, falls_a, rises_b)
    load = mean_value(columns["time"], columns["i(vload)"], first, last)
    series = {ring: {f"n{k} {kind}": edges(columns, f"v(xdut.{ring}_n{k})", supply, first,
                                           last, falling=(kind == "fall"))
                     for k in nodes for kind in ("rise", "fall")}
              for ring in "ab"}
    for ring, kinds in series.items():
        period = period_a if ring == "a" else period_b
        for kind, found in kinds.items():
            if not found or found[0] > first + 1.5 * period or found[-1] < last - 1.5 * period:
                raise MeasureError(f"ring {ring.upper()} node {kind}: edges from "
                                   f"{1e9 * found[0] if found else 0:.3f} to "
                                   f"{1e9 * found[-1] if found else 0:.3f} ns, not over the "
                                   f"record from {1e9 * first:.3f} to {1e9 * last:.3f} ns")
    try:
        fit = fit_edges(series["a"], series["b"], cross=CROSS)
    except ShortRecord as error:
        # A pair that beats much slower than alone is pulled nearly to its
        # detuning, so the lock range prints as the detuning itself
        note = (f"{error}; the rings beat much slower than alone or lock, so the lock range "
                f"is taken as the detuning alone")
        return Reading(period_a, period_b, 100 * alone, None, 100 * abs(alone), {}, (), None,
                       0.0, counts, 0.0, 1e3 * load, note)
    count, locked = printed_count(alone, fit.lock)
    notes = [locked] if locked else []
    if fit.unresolved:
        notes.append(f"harmonics {', '.join(map(str, fit.unresolved))} turn too fast at this "
                     f"detuning and are not fitted")
    return Reading(period_a, period_b, 100 * alone, 100 * fit.detuning, 100 * fit.lock,
                   {str(h): 100 * value for h, value in fit.amplitudes.items()},
                   fit.unresolved, fit.residual, fit.beats, counts, count, 1e3 * load,
                   "; ".join(notes) or None)


def measure(folder: Path, header: str, netlist: str, supply: float, codes: tuple[int, int],
            step: str) -> tuple[Reading, Schedule]:
    start_a, start_b, pilot_a, pilot_b = pilot(folder, header, netlist, supply, codes)
    schedule = plan(start_b, start_a, pilot_a, pilot_b, (pilot_b - pilot_a) / pilot_b)
    columns, nodes = run_pair(folder, "pulling", header, netlist, codes, step, schedule)
    return read_pair(columns, nodes, supply, schedule), schedule


def figures(reading: Reading) -> list[tuple[str, float]]:
    values = [("lock_pct", reading.lock_pct),
              ("detuning_alone_pct", reading.alone_pct)]
    if reading.fitted_pct is not None:
        values.append(("detuning_fit_pct", reading.fitted_pct))
    if reading.amplitudes:
        strongest = max(reading.amplitudes, key=reading.amplitudes.get)
        values += [("harmonics", float(len(reading.amplitudes))),
                   ("strongest_h", float(strongest)),
                   ("strongest_pct", reading.amplitudes[strongest])]
    values += [(f"pull_h{harmonic}_pct", reading.amplitudes[str(harmonic)])
               for harmonic in SHOWN if str(harmonic) in reading.amplitudes]
    if reading.residual_cycles is not None:
        values.append(("residual_cycles", reading.residual_cycles))
    values += [("beats", reading.beats),
               ("adler_count", reading.adler_count),
               ("period_a_ns", 1e9 * reading.period_a_s),
               ("period_b_ns", 1e9 * reading.period_b_s),
               ("standin_ma", reading.load_ma)]
    values += [("count", float(count)) for count in reading.counts]
    return values


def print_reading(reading: Reading) -> None:
    if reading.note:
        print(f"pulling: {reading.note}", file=sys.stderr)
    for name, value in figures(reading):
        print(f"{name} = {value:.6f}")


def reread(folder: Path, netlist: Path) -> Reading:
    """Reading of an earlier run folder, fitted again from its waveforms and
    schedule, and written back into its readings."""
    try:
        facts = json.loads((folder / READINGS).read_text())
        schedule = Schedule(**{key: tuple(value) if isinstance(value, list) else value
                               for key, value in facts["schedule"].items()})
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{folder}: no earlier run ({error})") from None
    nodes = stage_nodes(str(netlist))
    supply = header_supply(netlist.parent / "header.spice")
    columns = waveforms(folder / "pulling.txt", OUTPUTS + node_vectors(nodes), schedule.stop)
    reading = read_pair(columns, nodes, supply, schedule)
    facts["reading"] = asdict(reading)
    (folder / READINGS).write_text(json.dumps(facts, indent=1) + "\n")
    return reading


def again(folder: Path) -> int:
    try:
        reading = reread(folder, folder / "cells.spice")
    except (OSError, MeasureError) as error:
        print(f"pulling: {error}", file=sys.stderr)
        return 1
    print_reading(reading)
    return 0


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="lock range of bfd_osc")
    parser.add_argument("--step", default=STEP)
    parser.add_argument("--codes", type=int, nargs=2, default=(CODE_A, CODE_B),
                        metavar=("A", "B"))
    parser.add_argument("--again", metavar="FOLDER",
                        help="fit the waveforms of an earlier sign-off run folder again, "
                             "print the figures and write them into its readings")
    args = parser.parse_args(argv)
    if args.again:
        return again(Path(args.again))

    try:
        folder, supply, header, netlist = command_environment()
    except MeasureError as error:
        print(f"pulling: incomplete environment ({error})", file=sys.stderr)
        return 1
    try:
        reading, schedule = measure(folder, header, netlist, supply, tuple(args.codes),
                                    args.step)
    except MeasureError as error:
        print(f"pulling: {error}", file=sys.stderr)
        return 1
    (folder / READINGS).write_text(json.dumps(
        {"step": args.step, "codes": list(args.codes), "supply": supply,
         "schedule": asdict(schedule), "reading": asdict(reading)}, indent=1) + "\n")
    print_reading(reading)
    return 0


if __name__ == "__main__":
    sys.exit(main())
