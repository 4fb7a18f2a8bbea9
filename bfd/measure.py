# ---------------------------------------------------------------------------
# measure.py -- waveform readers and edge measurements for the benches
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import resource
import time
from pathlib import Path

# Hysteresis of an edge, as fractions of the supply
LOW_FRACTION  = 0.2
HIGH_FRACTION = 0.8


class MeasureError(ValueError):
    """A waveform or figure that cannot be measured."""


# ---------------------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------------------

def read_wrdata(path: str | Path, columns: list[str]) -> list[tuple[float, ...]]:
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError:
        raise MeasureError(f"{path.name}: missing") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name}: not text") from None
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{path.name}: empty")
    header = lines[0].split()
    if header != columns:
        raise MeasureError(f"{path.name}: header {' '.join(header)!r}, "
                           f"expected {' '.join(columns)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path.name}:{number}: {len(fields)} fields, "
                               f"expected {len(columns)}")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path.name}:{number}: not finite: {line.strip()!r}")
        if rows and row[0] <= rows[-1][0]:
            raise MeasureError(f"{path.name}:{number}: time does not increase")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two samples")
    return rows


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def covers(times: list[float], start: float, stop: float) -> None:
    """Refuse a waveform that does not span the whole window."""
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"waveform covers {times[0]:.4g} to {times[-1]:.4g} s, "
                           f"not the window {start:.4g} to {stop:.4g} s")


def cubic_crossing(times: list[float], values: list[float], k: int, level: float) -> float:
    """Time at which the cubic through the four samples around k - 1 and k
    crosses level, found between samples k - 1 and k."""
    # The samples k - 1 and k bracket the level, and the cubic passes through
    # both, so bisection on the bracket always converges
    if len(times) < 4:
        raise MeasureError(f"{len(times)} samples, fewer than the four of a cubic crossing")
    first = min(max(k - 2, 0), len(times) - 4)
    points = list(zip(times[first:first + 4], values[first:first + 4]))

    def cubic(t: float) -> float:
        total = 0.0
        for i, (ti, vi) in enumerate(points):
            weight = vi
            for j, (tj, _) in enumerate(points):
                if j != i:
                    weight *= (t - tj) / (ti - tj)
            total += weight
        return total - level

    low, high = times[k - 1], times[k]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if cubic(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def rising_edges(times: list[float], values: list[float], supply: float,
                 start: float, stop: float, cubic: bool = False) -> list[float]:
    """Mid-supply times of full-swing rising edges inside start to stop.

    Crossings are interpolated linearly between samples, or on the cubic
    through four samples where cubic is set."""
    if not math.isfinite(supply) or supply <= 0:
        raise MeasureError(f"supply {supply} V is not positive and finite")
    covers(times, start, stop)
    low, middle, high = LOW_FRACTION * supply, 0.5 * supply, HIGH_FRACTION * supply
    edges = []
    armed = values[0] <= low
    crossing = None
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if v1 <= low:
            armed, crossing = True, None
        if armed and v0 < middle <= v1:
            if cubic:
                crossing = cubic_crossing(times, values, k, middle)
            else:
                crossing = times[k - 1] + (middle - v0) * (times[k] - times[k - 1]) / (v1 - v0)
        if armed and crossing is not None and v1 >= high:
            if start <= crossing <= stop:
                edges.append(crossing)
            armed, crossing = False, None
    return edges


def frequency_mhz(edges: list[float]) -> float:
    """Mean frequency over the edges; 0 where fewer than three were seen."""
    if len(edges) < 3:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6


def mean_value(times: list[float], values: list[float], start: float, stop: float) -> float:
    """Time average of a sampled signal over start to stop, by trapezoids."""
    if not start < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    covers(times, start, stop)
    total = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 <= t0:
            continue
        span = times[k] - times[k - 1]
        v0 = values[k - 1] + (values[k] - values[k - 1]) * (t0 - times[k - 1]) / span
        v1 = values[k - 1] + (values[k] - values[k - 1]) * (t1 - times[k - 1]) / span
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total / (stop - start)


# ---------------------------------------------------------------------------
# Settling after the supply ramp
# ---------------------------------------------------------------------------

# Swing of a full-swing edge, as fractions of the supply
SWING_LOW  = 0.1
SWING_HIGH = 0.9


def swing_edges(times: list[float], values: list[float], supply: float) -> list[float]:
    """Mid-supply times of the rises from under 10 % to over 90 % of the supply."""
    if not math.isfinite(supply) or supply <= 0:
        raise MeasureError(f"supply {supply} V is not positive and finite")
    low, middle, high = SWING_LOW * supply, 0.5 * supply, SWING_HIGH * supply
    edges = []
    armed = values[0] < low
    crossing = None
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if v1 < low:
            armed, crossing = True, None
        if armed and v0 < middle <= v1:
            crossing = times[k - 1] + (middle - v0) * (times[k] - times[k - 1]) / (v1 - v0)
        if armed and crossing is not None and v1 > high:
            edges.append(crossing)
            armed, crossing = False, None
    return edges


def settle_time(times: list[float], values: list[float], supply: float,
                tolerance: float = 0.01, steady_cycles: int = 4,
                least_cycles: int = 8) -> float:
    """Earliest full-swing rising edge from which every cycle to the end of
    the record stays within tolerance of the steady period, in seconds."""
    # Two edges always enclose a full swing, since each must fall under 10 %
    # after the last one rose over 90 %. A cycle that falls short therefore
    # shows up as one cycle of two periods, and the period rule rejects it.
    edges = swing_edges(times, values, supply)
    periods = [b - a for a, b in zip(edges, edges[1:])]
    if len(periods) < least_cycles:
        raise MeasureError(f"{len(periods)} full-swing cycles, fewer than {least_cycles}")
    steady = sum(periods[-steady_cycles:]) / steady_cycles

    # Ring stopped before the end
    # The record may end partway up a rise that has not reached 90 % yet, so
    # the tail is allowed half a period more than one cycle.
    tail = times[-1] - edges[-1]
    if tail > 1.5 * steady:
        raise MeasureError(f"no full-swing rising edge in the last {1e9 * tail:.3f} ns "
                           f"of the record, {tail / steady:.1f} steady periods")

    # Earliest edge of the settled run
    first = len(periods)
    while first > 0 and abs(periods[first - 1] - steady) <= tolerance * steady:
        first -= 1
    if first > len(periods) - steady_cycles:
        raise MeasureError(f"the last {steady_cycles} cycles are not within "
                           f"{100 * tolerance:g} % of their mean period of "
                           f"{1e9 * steady:.3f} ns")
    return edges[first]


# ---------------------------------------------------------------------------
# Drawn against extracted
# ---------------------------------------------------------------------------

def frequency_shift_pct(drawn_mhz: list[float], extracted_mhz: list[float]) -> float:
    """Largest shift of a ring's frequency from drawn to extracted, in percent."""
    if not drawn_mhz or len(drawn_mhz) != len(extracted_mhz):
        raise MeasureError(f"{len(drawn_mhz)} drawn and {len(extracted_mhz)} extracted "
                           f"frequencies do not pair up")
    for kind, values in (("drawn", drawn_mhz), ("extracted", extracted_mhz)):
        for index, value in enumerate(values):
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"ring {index} of the {kind} netlist has no frequency "
                                   f"({value})")
    return max(100 * abs(d - e) / d for d, e in zip(drawn_mhz, extracted_mhz))


# ---------------------------------------------------------------------------
# Bench scripts
# ---------------------------------------------------------------------------

class Timer:
    """Wall and core seconds of the child processes started inside it."""

    def __enter__(self) -> "Timer":
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.clock = time.perf_counter()
        return self

    def __exit__(self, *_) -> None:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.wall = time.perf_counter() - self.clock
        self.core = (after.ru_utime - self.before.ru_utime
                     + after.ru_stime - self.before.ru_stime)


def bench_environment() -> tuple[Path, float]:
    """Run folder and supply that the sign-off gives a bench script."""
    import os
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"no run folder or supply in the environment ({error})") from None
    return folder, supply


def command_environment() -> tuple[Path, float, str, str]:
    """Run folder, supply, header and netlist that the sign-off gives a
    bench command that writes its own decks."""
    import os
    folder, supply = bench_environment()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"no header or netlist in the environment ({error})") from None
    return folder, supply, header, netlist


def header_supply(header: str | Path) -> float:
    """Supply of a run from the .param vdd line of the sign-off's header."""
    header = Path(header)
    try:
        text = header.read_text()
    except OSError:
        raise MeasureError(f"{header}: missing") from None
    for line in text.splitlines():
        if line.lower().startswith(".param vdd="):
            try:
                supply = float(line.split("=", 1)[1])
            except ValueError:
                raise MeasureError(f"{header}: not a number: {line.strip()!r}") from None
            if not math.isfinite(supply) or supply <= 0:
                raise MeasureError(f"{header}: supply {supply} V is not positive")
            return supply
    raise MeasureError(f"{header}: no .param vdd line")


def report(script: str, figures) -> int:
    """Print the figures that a callable gives, or its error; the exit code."""
    import sys
    try:
        values = figures()
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.3f}")
    return 0


def write_text_report(path: str | Path, lines: list[str]) -> None:
    """Write a long form's report and print it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
