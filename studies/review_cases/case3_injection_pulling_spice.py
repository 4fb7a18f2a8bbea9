#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# case3_injection_pulling_spice.py -- two rings on one supply, ngspice
# ---------------------------------------------------------------------------

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE       = Path(__file__).resolve().parent
NETLIST    = Path(os.environ.get("BFD_RING_NETLIST",
                                 HERE.parent.parent / "build" / "sky130" / "bfd_ring.spice"))
RUN_DIR    = Path(os.environ.get("RUN_DIR", "/tmp/review_case3"))
SUPPLY     = 1.8
SETTLE     = 20e-9
ALONE_STOP = 200e-9
CODES      = (0, 7, 8, 9, 10, 11)
TARGET     = 0.0035
BEATS      = 2.6
STAGES     = 15
PARALLEL   = 2


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def write_deck(template: str, folder: Path, params: dict[str, float], stop: float) -> Path:
    text = (HERE / template).read_text()
    for name, value in params.items():
        text, hits = re.subn(rf"^\.param {name}( +)= \S+$", rf".param {name}\g<1>= {value:g}",
                             text, flags=re.M)
        if hits != 1:
            raise RuntimeError(f"{template}: no .param {name}")
    text, hits = re.subn(r"^tran 25p \S+ 0 25p$", f"tran 25p {stop * 1e9:.1f}n 0 25p", text, flags=re.M)
    if hits != 1:
        raise RuntimeError(f"{template}: no tran line")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(RUN_DIR / "bfd_ring.spice", folder / "bfd_ring.spice")
    deck = folder / "deck.sp"
    deck.write_text(text)
    return deck


def run(deck: Path) -> float:
    start = time.monotonic()
    with open(deck.parent / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {deck.parent}")
    return time.monotonic() - start


def read_columns(path: Path) -> np.ndarray:
    return np.loadtxt(path, skiprows=1)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def rising_edges(times: np.ndarray, values: np.ndarray, start: float) -> np.ndarray:
    """Mid-supply crossings of edges that swing from below 20% of VDD."""
    low, middle = 0.2 * SUPPLY, 0.5 * SUPPLY
    edges = []
    armed = False
    for k in range(1, len(times)):
        if values[k] <= low:
            armed = True
        if armed and values[k - 1] < middle <= values[k]:
            fraction = (middle - values[k - 1]) / (values[k] - values[k - 1])
            edge = times[k - 1] + fraction * (times[k] - times[k - 1])
            if edge >= start:
                edges.append(edge)
            armed = False
    return np.array(edges)


def mean_period(edges: np.ndarray) -> float:
    if len(edges) < 3:
        return 0.0
    return float(np.polyfit(np.arange(len(edges)), edges, 1)[0])


def quarter_periods(edges: np.ndarray) -> list[float]:
    return [mean_period(part) for part in np.array_split(edges, 4)]


def phase_slip(edges_a: np.ndarray, edges_b: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Cycles gained by ring A over ring B, at each B edge inside A's span."""
    inside = (edges_b > edges_a[0]) & (edges_b < edges_a[-1])
    times = edges_b[inside]
    cycles_a = np.interp(times, edges_a, np.arange(len(edges_a)))
    cycles_b = np.arange(len(edges_b))[inside]
    return times, cycles_a - cycles_b


def pulling_fit(phase: np.ndarray, harmonic: int) -> tuple[float, float]:
    """Detuning and pulling amplitude per B period, Adler's law on one harmonic."""
    step = np.diff(phase)
    angle = 2 * np.pi * harmonic * phase[:-1]
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, step, rcond=None)
    return float(coefficients[0]), float(np.hypot(coefficients[1], coefficients[2]))


def sampled_counts(times: np.ndarray, out_a: np.ndarray, edges_b: np.ndarray) -> list[int]:
    """B periods between rising edges of A sampled on B's rising edges."""
    bits = np.interp(edges_b, times, out_a) > 0.5 * SUPPLY
    rises = np.flatnonzero(bits[1:] & ~bits[:-1]) + 1
    return [int(n) for n in np.diff(rises)]


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def ring_alone(code: int, template: str = "case3_ring_alone.sp", tag: str = "alone",
               **params: float) -> tuple[int, float, float, float]:
    folder = RUN_DIR / f"{tag}_{code}"
    deck = write_deck(template, folder, {"code": code, **params}, ALONE_STOP)
    seconds = run(deck)
    data = read_columns(folder / "ring_alone.txt")
    settled = data[:, 0] >= SETTLE
    supply = float(np.mean(data[settled, 2])) if data.shape[1] > 2 else params.get("supply", SUPPLY)
    return code, mean_period(rising_edges(data[:, 0], data[:, 1], SETTLE)), seconds, supply


def ring_pair(template: str, code_a: int, code_b: int, stop: float, **params: float) -> dict:
    tag = "".join(f"_{name}{value:g}" for name, value in params.items())
    folder = RUN_DIR / (template.removesuffix(".sp") + tag)
    deck = write_deck(template, folder, {"codea": code_a, "codeb": code_b, **params}, stop)
    seconds = run(deck)
    data = read_columns(folder / "pair.txt")
    times, out_a, out_b, supply = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    edges_a = rising_edges(times, out_a, SETTLE)
    edges_b = rising_edges(times, out_b, SETTLE)
    period_a, period_b = mean_period(edges_a), mean_period(edges_b)
    slip_times, phase = phase_slip(edges_a, edges_b)
    detuning, pulling = pulling_fit(phase, 1)
    _, stage_pulling = pulling_fit(phase, STAGES)
    strongest = max(range(1, 2 * STAGES + 1), key=lambda n: pulling_fit(phase, n)[1])
    beat_hz = float(np.polyfit(slip_times, phase, 1)[0])
    settled = times >= SETTLE
    return {
        "seconds":   seconds,
        "period_a":  period_a,
        "period_b":  period_b,
        "quarter_a": quarter_periods(edges_a),
        "quarter_b": quarter_periods(edges_b),
        "delta_mu":  (period_b - period_a) / period_b,
        "beats":     float(phase[-1] - phase[0]),
        "beat_hz":   beat_hz,
        "detuning":  detuning,
        "pulling":   pulling,
        "stage":     stage_pulling,
        "strongest": strongest,
        "slip_std":  float(np.std(np.diff(phase))),
        "counts":    sampled_counts(times, out_a, edges_b),
        "ripple":    float(np.ptp(supply[settled])),
        "supply":    float(np.trapezoid(supply[settled], times[settled])
                           / (times[settled][-1] - times[settled][0])),
        "span":      float(slip_times[-1] - slip_times[0]),
    }


def report(name: str, figures: dict, expected_hz: float | None) -> None:
    print(f"\n{name} ({figures['seconds']:.0f} s of ngspice)")
    print(f"  period A, B            {figures['period_a'] * 1e12:10.3f} {figures['period_b'] * 1e12:10.3f} ps")
    print("  period A by quarter    " + " ".join(f"{p * 1e12:9.3f}" for p in figures["quarter_a"]) + " ps")
    print("  period B by quarter    " + " ".join(f"{p * 1e12:9.3f}" for p in figures["quarter_b"]) + " ps")
    print(f"  delta-mu from periods  {figures['delta_mu'] * 100:10.4f} %")
    print(f"  phase slip over run    {figures['beats']:10.3f} beats in {figures['span'] * 1e9:.1f} ns")
    against = f" ({figures['beat_hz'] / expected_hz:.4f} of the rings alone)" if expected_hz else ""
    print(f"  beat frequency         {figures['beat_hz'] / 1e6:10.4f} MHz{against}")
    print(f"  Adler fit, detuning    {figures['detuning'] * 100:10.4f} % per B period, "
          f"spread of the slip {figures['slip_std'] * 100:.4f} %")
    print(f"  pulling, 1st harmonic  {figures['pulling'] * 100:10.4f} % per B period "
          f"({figures['pulling'] / figures['detuning']:.3f} of detuning)")
    print(f"  pulling, harmonic {STAGES}   {figures['stage'] * 100:10.4f} % per B period "
          f"({figures['stage'] / figures['detuning']:.3f} of detuning), "
          f"strongest harmonic {figures['strongest']}")
    print(f"  sampled counts         {figures['counts']}")
    print(f"  supply ripple          {figures['ripple'] * 1e3:10.2f} mV peak to peak")
    print(f"  mean block supply      {figures['supply']:10.5f} V")


def static_checks(code_b: int, supply: float) -> None:
    """Each ring alone at the shared run's mean supply, ideal and through its own network."""
    source = SUPPLY - (SUPPLY - supply) / 2
    jobs = [(code, "case3_ring_alone.sp", "dc", {"supply": round(supply, 6)})
            for code in (CODES[0], code_b)]
    jobs += [(code, "case3_ring_network.sp", "network", {"source": round(source, 6)})
             for code in (CODES[0], code_b)]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda job: ring_alone(job[0], job[1], job[2], **job[3]), jobs))
    print(f"\nrings alone, codes {CODES[0]} and {code_b}")
    for label, pair in (("ideal supply at the shared run's mean", results[:2]),
                        ("own 5 ohm, 1 nH, 5 pF network", results[2:])):
        (_, fast, t_fast, v_fast), (_, slow, t_slow, v_slow) = pair
        print(f"  {label:38s} periods {fast * 1e12:9.3f} {slow * 1e12:9.3f} ps  "
              f"mean supply {v_fast:.5f} {v_slow:.5f} V  delta-mu {(slow - fast) / slow * 100:.4f} %  "
              f"({t_fast:.0f} s, {t_slow:.0f} s)")


def decap_sweep(decaps: list[float], code_b: int, stop: float) -> None:
    """The shared-supply pair again with other decoupling capacitors."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = [(decap, pool.submit(ring_pair, "case3_pair_shared.sp", CODES[0], code_b, stop,
                                    cdec=decap * 1e-12)) for decap in decaps]
        for decap, job in runs:
            report(f"one supply, 5 ohm and 1 nH, {decap:g} pF on the block", job.result(), None)


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--decaps", type=float, nargs="+", metavar="PF",
                        help="only rerun the shared pair with these decoupling capacitors")
    parser.add_argument("--code-b", type=int, default=9)
    parser.add_argument("--stop-ns", type=float, default=3475.0)
    args = parser.parse_args()
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    shutil.copy(NETLIST, RUN_DIR / "bfd_ring.spice")
    digest = hashlib.sha256((RUN_DIR / "bfd_ring.spice").read_bytes()).hexdigest()[:16]
    print(f"netlist copied to {RUN_DIR}, sha256 {digest}")
    wall = time.monotonic()

    if args.decaps:
        decap_sweep(args.decaps, args.code_b, args.stop_ns * 1e-9)
        print(f"\nwall time {time.monotonic() - wall:.0f} s")
        return 0

    # Rings alone
    with ThreadPoolExecutor(PARALLEL) as pool:
        alone = list(pool.map(ring_alone, CODES))
    print("\nring alone, ideal supply, tt, 27 C")
    periods = {}
    for code, period, seconds, _ in alone:
        periods[code] = period
        print(f"  code {code:2d}  period {period * 1e12:10.3f} ps  "
              f"{1e-6 / period:8.3f} MHz  ({seconds:.0f} s)")
    base = periods[CODES[0]]
    for code in CODES[1:]:
        print(f"  code {code:2d} against {CODES[0]}: delta-mu {(periods[code] - base) / periods[code] * 100:.4f} %, "
              f"{(periods[code] / base - 1) / code * 100:.4f} % a step")

    # Code of ring B nearest the target
    code_b = min(CODES[1:], key=lambda code: abs((periods[code] - base) / periods[code] - TARGET))
    delta_mu = (periods[code_b] - base) / periods[code_b]
    expected_hz = 1 / base - 1 / periods[code_b]
    stop = SETTLE + BEATS * periods[code_b] / delta_mu
    print(f"\nring A code {CODES[0]}, ring B code {code_b}: delta-mu {delta_mu * 100:.4f} %, "
          f"beat {expected_hz / 1e6:.4f} MHz, count 1/delta-mu - 1 = {1 / delta_mu - 1:.1f}, "
          f"run to {stop * 1e9:.0f} ns")

    # Pair on one supply and on separate supplies
    with ThreadPoolExecutor(PARALLEL) as pool:
        shared = pool.submit(ring_pair, "case3_pair_shared.sp", CODES[0], code_b, stop)
        separate = pool.submit(ring_pair, "case3_pair_separate.sp", CODES[0], code_b, stop)
        report("separate ideal supplies", separate.result(), expected_hz)
        report("one supply, 5 ohm and 1 nH, 5 pF on the block", shared.result(), expected_hz)
    static_checks(code_b, shared.result()["supply"])

    print(f"\nwall time {time.monotonic() - wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
