#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pulling_long.py -- full beat and time-step check of the pulling bench
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

# One BLAS thread, as for every other run on the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pulling  # noqa: E402
from trim_long import run_environment, scaled  # noqa: E402

from bfd.measure import MeasureError, Timer, write_text_report  # noqa: E402
from bfd.model.pulled import printed_count  # noqa: E402
from bfd.spec import load_spec  # noqa: E402
from bfd.trim import BITS, SHORT_CODES, fit_model  # noqa: E402

LEAD       = 5                  # B periods from the record's start to the first beat
SPAN       = 1.04               # predicted counts a record holds after LEAD
AGREEMENT  = 0.05               # full-beat count against the Adler count
TOLERANCE  = 0.1                # of the lock_range margin
POINTERS   = 127
TOP_CODE   = 2 ** BITS - 1


# ---------------------------------------------------------------------------
# Short forms that the sign-off ran
# ---------------------------------------------------------------------------

def pulling_short(folder: Path) -> dict:
    """Reading and run facts of a short-form run folder of the pulling bench."""
    path = folder / pulling.READINGS
    try:
        facts = json.loads(path.read_text())
        reading, step, codes = facts["reading"], facts["step"], facts["codes"]
        lock = float(reading["lock_pct"])
    except OSError:
        raise MeasureError(f"{path}: missing; run the short form first") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: not a reading of the pulling bench ({error})") from None
    if reading.get("fitted_pct") is None or not math.isfinite(lock) or lock < 0:
        raise MeasureError(f"{path}: the short form has no fitted lock range")
    return {"reading": reading, "step": step, "codes": tuple(codes), "lock": lock / 100}


def trim_models(folder: Path) -> dict:
    """Period model of every code of each ring, from a trim short form."""
    path = folder / "trim_readings.json"
    try:
        facts = json.loads(path.read_text())
        periods = {ring: {int(code): float(value) for code, value in by_code.items()}
                   for ring, by_code in facts["periods_s"].items()}
    except OSError:
        raise MeasureError(f"{path}: missing; run the trim short form first") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise MeasureError(f"{path}: not a reading of the trim bench ({error})") from None
    if sorted(periods) != ["a", "b"] or any(sorted(p) != list(SHORT_CODES)
                                          for p in periods.values()):
        raise MeasureError(f"{path}: not a complete short form of both rings")
    return {ring: fit_model(by_code) for ring, by_code in periods.items()}


def pointer_codes(pointer: int) -> tuple[int, int]:
    """Codes of ring A and ring B at a pointer of the calibration loop."""
    return min(pointer, TOP_CODE), TOP_CODE - max(pointer - TOP_CODE, 0)


def lock_pointer(models: dict, lock: float, threshold: int,
                 nearest: bool = False) -> tuple[int, float, float]:
    """First pointer whose Adler count reaches the threshold, or the pointer
    whose count lies nearest it, with its detuning and count from the trim
    model."""
    counts = []
    for pointer in range(POINTERS):
        code_a, code_b = pointer_codes(pointer)
        period_a, period_b = models["a"].period(code_a), models["b"].period(code_b)
        delta_mu = (period_b - period_a) / period_b
        count, _ = printed_count(delta_mu, lock)
        if count >= threshold:
            counts.append((pointer, delta_mu, count))
            break
        counts.append((pointer, delta_mu, count))
    if counts[-1][2] < threshold:
        raise MeasureError(f"no pointer of 0 to {POINTERS - 1} reaches a count of {threshold}")
    if nearest and len(counts) > 1 and counts[-2][2] > 0:
        return min(counts[-2:], key=lambda item: abs(item[2] - threshold))
    return counts[-1]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def phase_at_record(columns: dict, supply: float, first: float,
                    period_a: float, period_b: float) -> float:
    """Fraction of ring A's cycle at the first rising edge of B in the record."""
    edges_b = pulling.edges(columns, "v(osc_b)", supply, first, first + 1.5 * period_b)
    edges_a = pulling.edges(columns, "v(osc_a)", supply, first - 2.5 * period_a,
                            first + 1.5 * period_b)
    if not edges_b:
        raise MeasureError("no edge of ring B at the start of the reference record")
    edge_b = edges_b[0]
    before = [t for t in edges_a if t <= edge_b]
    after = [t for t in edges_a if t > edge_b]
    if not before or not after:
        raise MeasureError("ring A has no edge on both sides of ring B's first edge")
    return (edge_b - before[-1]) / (after[0] - before[-1])


def full_beat(short: dict, models: dict, environment: dict, work: Path, threshold: int,
              nearest: bool = False, again: bool = False) -> tuple[list[str], dict]:
    """One whole beat at the first pointer whose Adler count reaches the
    threshold, against the Adler count of the short form's lock range."""
    header, netlist, supply = (environment["header"], environment["netlist"],
                               environment["supply"])
    pointer, model_mu, model_count = lock_pointer(models, short["lock"], threshold, nearest)
    codes = pointer_codes(pointer)
    step = short["step"]
    periods = LEAD + math.ceil(SPAN * model_count) + pulling.EXTRA

    if again:
        try:
            earlier = json.loads((work / "facts.json").read_text())
            delay, periods = float(earlier["delay_s"]), int(earlier["periods"])
            if earlier["codes"] != list(codes):
                raise ValueError("other codes")
        except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{work / 'facts.json'}: no earlier full beat ({error})") from None
        start_a, start_b, pilot_a, pilot_b = pulling.pilot_figures(work, supply)
        schedule = pulling.plan(start_b, start_a, pilot_a, pilot_b, model_mu, delay=delay,
                                periods=periods)
        nodes = pulling.stage_nodes(netlist)
        columns = pulling.waveforms(work / "full_beat.txt",
                                    pulling.OUTPUTS + pulling.node_vectors(nodes),
                                    schedule.stop)
    else:
        # Reference run to the record's start, then ring B delayed so that
        # the first beat of the record comes LEAD periods after its start
        start_a, start_b, pilot_a, pilot_b = pulling.pilot(work, header, netlist, supply, codes)
        reference = pulling.plan(start_b, start_a, pilot_a, pilot_b, model_mu, periods=LEAD)
        columns, _ = pulling.run_pair(work, "reference", header, netlist, codes, step,
                                      reference, stop=reference.record[0] + 2 * pilot_b)
        period_a, period_b = pulling.alone_periods(columns, supply, reference)
        fraction = phase_at_record(columns, supply, reference.record[0], period_a, period_b)
        target = 1 - LEAD * model_mu
        delay = ((target - fraction) % 1.0) * period_a

        schedule = pulling.plan(start_b, start_a, pilot_a, pilot_b, model_mu, delay=delay,
                                periods=periods)
        columns, nodes = pulling.run_pair(work, "full_beat", header, netlist, codes, step,
                                          schedule)
    reading = pulling.read_pair(columns, nodes, supply, schedule)
    if not reading.counts:
        raise MeasureError(f"no whole beat in the {periods} B periods of the record")
    adler, locked = printed_count(reading.alone_pct / 100, short["lock"])
    if locked:
        raise MeasureError(f"the Adler count refuses the detuning alone: {locked}")
    count = reading.counts[0]
    difference = (count - adler) / adler
    verdict = "within" if abs(difference) <= AGREEMENT else "PAST"

    lines = [
        f"Pointer {pointer}: ring A at code {codes[0]}, ring B at code {codes[1]}, the "
        + (f"pointer whose Adler count lies nearest {threshold}" if nearest else
           f"first pointer whose Adler count reaches {threshold}"),
        f"  by the trim model of the short form (detuning {100 * model_mu:.5f} %, "
        f"count {model_count:.2f}).",
        "",
        f"{'Figure':<58}{'Value':>14}",
        f"{'Period of ring A alone (ns)':<58}{1e9 * reading.period_a_s:>14.6f}",
        f"{'Period of ring B alone (ns)':<58}{1e9 * reading.period_b_s:>14.6f}",
        f"{'Detuning alone (%)':<58}{reading.alone_pct:>14.5f}",
        f"{'Detuning fitted to the pair (%)':<58}{reading.fitted_pct or 0.0:>14.5f}",
        f"{'Lock range of the short form (%)':<58}{100 * short['lock']:>14.5f}",
        f"{'Lock range fitted to the full beat (%)':<58}{reading.lock_pct:>14.5f}",
        f"{'Adler count, detuning alone and short-form lock range':<58}{adler:>14.2f}",
        f"{'Count of the full beat (B periods between beats)':<58}{count:>14d}",
        f"{'Difference':<58}{100 * difference:>13.2f}%",
        f"{'Stand-in load current (mA)':<58}{reading.load_ma:>14.4f}",
        "",
        "Pull of the harmonics of the beat phase named by the bench and of the five "
        "strongest of each fit (%):",
        f"{'Harmonic':>10}{'Short form':>14}{'Full beat':>14}",
    ]
    shown = set(pulling.SHOWN)
    for amplitudes in (short["reading"]["amplitudes"], reading.amplitudes):
        shown |= {int(h) for h in sorted(amplitudes, key=amplitudes.get, reverse=True)[:5]}
    for harmonic in sorted(shown):
        values = [amplitudes.get(str(harmonic)) for amplitudes in
                  (short["reading"]["amplitudes"], reading.amplitudes)]
        lines.append(f"{harmonic:>10}" + "".join(f"{v:>14.5f}" if v is not None else
                                                 f"{'-':>14}" for v in values))
    ratio = 100 * short["lock"] / reading.lock_pct if reading.lock_pct > 0 else math.inf
    lines += [
        f"Residual of the fit {reading.residual_cycles:.2e} cycles rms; "
        f"{len(reading.amplitudes)} harmonics fitted; complete counts in the record "
        f"{reading.counts}.",
        "",
        f"The full-beat count lies {verdict} {100 * AGREEMENT:g} % of the Adler count. The "
        f"short form's lock range is {ratio:.2f} times the full beat's.",
    ]
    facts = {"pointer": pointer, "codes": list(codes), "count": count, "adler": adler,
             "difference": difference, "delay_s": delay, "periods": periods,
             "reading": reading.__dict__}
    return lines, facts


def timestep(short: dict, environment: dict, work: Path, limit: float,
             again: bool = False) -> tuple[list[str], dict]:
    """The short form at half its time step, against the short form."""
    fine_step = scaled(short["step"], 0.5)
    if again:
        fine = pulling_short(work)
        if fine["step"] != fine_step or fine["codes"] != short["codes"]:
            raise MeasureError(f"{work}: an earlier run at other codes or step")
        reading = pulling.reread(work, Path(environment["netlist"]))
    else:
        reading, schedule = pulling.measure(work, environment["header"], environment["netlist"],
                                            environment["supply"], short["codes"], fine_step)
        (work / pulling.READINGS).write_text(json.dumps(
            {"step": fine_step, "codes": list(short["codes"]), "schedule": schedule.__dict__,
             "reading": reading.__dict__}, indent=1, default=list) + "\n")
    coarse = short["reading"]
    margin = limit - coarse["lock_pct"]
    difference = reading.lock_pct - coarse["lock_pct"]
    verdict = "within" if abs(difference) <= TOLERANCE * margin else "PAST"
    rows = [("Lock range (%)", coarse["lock_pct"], reading.lock_pct),
            ("Detuning alone (%)", coarse["alone_pct"], reading.alone_pct),
            ("Detuning fitted to the pair (%)", coarse["fitted_pct"], reading.fitted_pct or 0.0),
            ("Residual of the fit (cycles rms)", coarse["residual_cycles"],
             reading.residual_cycles or 0.0)]
    rows += [(f"Pull of harmonic {h} (%)", coarse["amplitudes"].get(h, float("nan")), value)
             for h, value in reading.amplitudes.items()]
    lines = [f"{'Figure':<36}{short['step']:>14}{fine_step:>14}"]
    lines += [f"{name:<36}{first:>14.6f}{second:>14.6f}" for name, first, second in rows]
    lines += ["", f"The lock range moves by {difference:+.5f} % points, {verdict} a tenth of "
                  f"the row's margin at this corner ({TOLERANCE * margin:.5f} % points)."]
    return lines, {"step": fine_step, "reading": reading.__dict__}


def row_limit(limits: str) -> float:
    try:
        data = tomllib.loads(Path(limits).read_text())
        rows = [row for row in data["spec"] if row.get("name") == "lock_range"]
        return float(rows[0]["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, IndexError, TypeError,
            ValueError) as error:
        raise MeasureError(f"{limits}: no lock_range row with a max ({error})") from None


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="long forms of the pulling bench")
    parser.add_argument("kind", choices=("full-beat", "timestep"),
                        help="one whole beat at the lock threshold; the short form at half "
                             "its step")
    parser.add_argument("short", help="run folder of the pulling short form")
    parser.add_argument("work", help="empty folder for the long runs")
    parser.add_argument("report", help="report to write")
    parser.add_argument("--trim", help="run folder of the trim short form (full-beat)")
    parser.add_argument("--limits", default="signoff/bfd_sky130.limits.toml")
    parser.add_argument("--spec", default="specs/sky130.toml")
    parser.add_argument("--count", type=int,
                        help="count that the full beat's pointer first reaches (default: the "
                             "specification's lock threshold)")
    parser.add_argument("--nearest", action="store_true",
                        help="take the pointer whose count lies nearest --count")
    parser.add_argument("--again", action="store_true",
                        help="fit the waveforms that an earlier run left in work again")
    args = parser.parse_args(argv)

    short_folder, work = Path(args.short), Path(args.work)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    try:
        environment = run_environment(short_folder)
        if args.again:
            pulling.reread(short_folder, Path(environment["netlist"]))
        short = pulling_short(short_folder)
        os.environ["SPICE_USERINIT_DIR"] = environment["userinit"]
        work.mkdir(parents=True, exist_ok=True)
        with Timer() as timer:
            if args.kind == "full-beat":
                if not args.trim:
                    raise MeasureError("full-beat needs the trim short form (--trim)")
                threshold = args.count or load_spec(args.spec).count.lock_threshold
                body, facts = full_beat(short, trim_models(Path(args.trim)), environment,
                                        work, threshold, args.nearest, args.again)
                title = "one whole beat of the pair against the Adler count"
            else:
                body, facts = timestep(short, environment, work, row_limit(args.limits),
                                       args.again)
                title = "the short form at half its time step"
    except MeasureError as error:
        print(f"pulling_long: {error}", file=sys.stderr)
        return 1

    if args.again:
        try:
            facts["run"] = json.loads((work / "facts.json").read_text())["run"]
        except (OSError, json.JSONDecodeError, KeyError) as error:
            print(f"pulling_long: {work / 'facts.json'}: no earlier run ({error})",
                  file=sys.stderr)
            return 1
    else:
        facts["run"] = {"commit": commit, "date": time.strftime("%Y-%m-%d"),
                        "wall_s": timer.wall, "core_s": timer.core}
    (work / "facts.json").write_text(json.dumps(facts, indent=1, default=list) + "\n")
    run = facts["run"]
    refit = (f" Their waveforms and the short form's were fitted again on commit {commit}."
             if args.again else "")
    text = [f"Pulling bench of bfd_osc at {short_folder.name}: {title}.",
            f"Generated by python3 benches/pulling_long.py {args.kind}; the long runs were "
            f"made on commit {run['commit']} on {run['date']}, at the short form's codes "
            f"and step unless stated.{refit}",
            f"Long runs: {run['wall_s']:.0f} s of wall time and {run['core_s']:.0f} "
            f"core-seconds.",
            ""] + body
    write_text_report(args.report, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
