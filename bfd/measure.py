# ---------------------------------------------------------------------------
# measure.py -- waveform readers and edge measurements for the benches
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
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


def rising_edges(times: list[float], values: list[float], supply: float,
                 start: float, stop: float) -> list[float]:
    """Mid-supply times of full-swing rising edges inside start to stop."""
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
