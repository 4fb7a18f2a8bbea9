# ---------------------------------------------------------------------------
# test_startup.py -- ring settle time and the startup bench's post
# ---------------------------------------------------------------------------

from __future__ import annotations

import bisect
import subprocess
from pathlib import Path
from typing import NamedTuple

import pytest
from conftest import run_bench_script

from bfd.measure import MeasureError, settle_time, swing_edges

ROOT         = Path(__file__).resolve().parent.parent
STARTUP_GOOD = ROOT / "tests" / "cases" / "startup" / "good"
POST         = ROOT / "benches" / "startup_time.py"

VDD     = 1.8
STOP    = 120e-9
FS      = 1e-15                     # s, unit of the synthetic corner times
RAMP    = 200_000                   # fs, rise and fall of every synthetic cycle
COLUMNS = ("time", "v(osc_a)", "v(osc_b)")


class Cycle(NamedTuple):
    period: float                   # s
    top:    float = VDD             # V
    bottom: float = 0.0             # V


# ---------------------------------------------------------------------------
# Synthetic ring outputs
# ---------------------------------------------------------------------------

def cycles(period: float, count: int = 1, top: float = VDD) -> list[Cycle]:
    return [Cycle(period, top)] * count


def corners(start: float, ring: list[Cycle]) -> list[tuple[int, float]]:
    """Corner points of a ring output, in fs and V: 0 V up to start, then a
    trapezoid a cycle that rises from the bottom of the cycle before, falls at
    half the period and holds its own bottom to the next cycle."""
    points = [(0, 0.0)]
    time, base = round(start / FS), 0.0
    for period, top, bottom in ring:
        half = round(period / FS) // 2
        points += [(time, base), (time + RAMP, top),
                   (time + half, top), (time + half + RAMP, bottom)]
        time, base = time + round(period / FS), bottom
    return points


def level(points: list[tuple[int, float]], time: int) -> float:
    index = bisect.bisect_right(points, time, key=lambda point: point[0])
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def sample(*rings: list[tuple[int, float]]) -> list[tuple[float, ...]]:
    """Rows at every corner of the rings before STOP, and at STOP."""
    stop = round(STOP / FS)
    moments = sorted({time for ring in rings for time, _ in ring if time < stop} | {stop})
    return [(time * FS, *(level(ring, time) for ring in rings)) for time in moments]


def settle(start: float, ring: list[Cycle]) -> float:
    times, values = zip(*sample(corners(start, ring)))
    return settle_time(list(times), list(values), VDD)


def changed(ring: list[Cycle], index: int, **fields: float) -> list[Cycle]:
    ring = list(ring)
    ring[index] = ring[index]._replace(**fields)
    return ring


# Every full rise crosses mid-supply 0.1 ns after its cycle starts.
# Ring A: three short swings from 10 ns, cycles of 7 and 6.5 ns from 40 ns,
# then 6 ns from 53.5 ns; edges at 40.1, 47.1, 53.6, 59.6 ... 119.6 ns
START_A  = 10e-9
RING_A   = cycles(10e-9, 3, top=1.2) + cycles(7e-9) + cycles(6.5e-9) + cycles(6e-9, 12)
SETTLE_A = 53.6e-9
STEADY_A = 6e-9
MIDDLE_A = 8                        # the 6 ns cycle that rises at 71.5 ns

# Ring B: two short swings from 10 ns, a cycle of 8 ns from 34 ns, then 7 ns
# from 42 ns; edges at 34.1, 42.1, 49.1 ... 119.1 ns
START_B  = 10e-9
RING_B   = cycles(12e-9, 2, top=1.0) + cycles(8e-9) + cycles(7e-9, 12)
SETTLE_B = 42.1e-9


def wrdata(rows: list[tuple[float, ...]], names=COLUMNS) -> str:
    """Text as ngspice's wrdata writes it: a header, then one row a sample."""
    lines = ["".join(f" {name:<19}" for name in names)]
    lines += ["".join(f"{value: .12e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def startup_text(ring_a: tuple[float, list[Cycle]], ring_b: tuple[float, list[Cycle]]) -> str:
    return wrdata(sample(corners(*ring_a), corners(*ring_b)))


def good_startup() -> str:
    """The committed clean bench file, ring A settling at 53.6 ns and B at 42.1 ns."""
    return startup_text((START_A, RING_A), (START_B, RING_B))


# ---------------------------------------------------------------------------
# settle_time
# ---------------------------------------------------------------------------

def test_clean_rings():
    assert settle(START_A, RING_A) == pytest.approx(SETTLE_A, abs=1e-15)
    assert settle(START_B, RING_B) == pytest.approx(SETTLE_B, abs=1e-15)


def test_short_swings_give_no_edges():
    times, values = zip(*sample(corners(START_A, RING_A)))
    edges = swing_edges(list(times), list(values), VDD)
    assert edges[:3] == pytest.approx([40.1e-9, 47.1e-9, 53.6e-9], abs=1e-15)
    assert len(edges) == 14


def steady_shift(off: float) -> float:
    """The change of the last period that sets it off by the given fraction
    from the mean of the last four cycles, the other three being unchanged."""
    return 4 * off / (3 - off)


def test_last_period_just_inside():
    ring = changed(RING_A, -2, period=STEADY_A * (1 + steady_shift(0.0099)))
    assert settle(START_A, ring) == pytest.approx(SETTLE_A, abs=1e-15)


def test_last_period_just_outside():
    ring = changed(RING_A, -2, period=STEADY_A * (1 + steady_shift(0.0101)))
    with pytest.raises(MeasureError, match="last 4 cycles are not within 1 %"):
        settle(START_A, ring)


@pytest.mark.parametrize("off", [0.0101, -0.0101])
def test_middle_period_just_outside(off):
    # the settled run starts again at the edge after the odd cycle
    ring = changed(RING_A, MIDDLE_A, period=STEADY_A * (1 + off))
    assert settle(START_A, ring) == pytest.approx(71.6e-9 + STEADY_A * (1 + off), abs=1e-15)


@pytest.mark.parametrize("off", [0.0099, -0.0099])
def test_middle_period_just_inside(off):
    ring = changed(RING_A, MIDDLE_A, period=STEADY_A * (1 + off))
    assert settle(START_A, ring) == pytest.approx(SETTLE_A, abs=1e-15)


@pytest.mark.parametrize("top, settled", [(0.89 * VDD, 77.6e-9), (0.91 * VDD, SETTLE_A)],
                         ids=["89%", "91%"])
def test_cycle_top(top, settled):
    # a rise that stops short of 90 % is no edge, so 65.6 to 77.6 ns is one cycle
    ring = changed(RING_A, MIDDLE_A, top=top)
    assert settle(START_A, ring) == pytest.approx(settled, abs=1e-15)


@pytest.mark.parametrize("bottom, settled", [(0.11 * VDD, 83.6e-9), (0.09 * VDD, SETTLE_A)],
                         ids=["11%", "9%"])
def test_cycle_bottom(bottom, settled):
    # the rise after a fall that stays over 10 % is no edge
    ring = changed(RING_A, MIDDLE_A, bottom=bottom)
    assert settle(START_A, ring) == pytest.approx(settled, abs=1e-15)


def few_cycles(count: int) -> list[Cycle]:
    """Short swings from 11.5 ns, then count full 6 ns cycles that end with
    the rise at 119.5 ns."""
    return cycles(10e-9, 6, top=1.2) + cycles(6e-9, 8 - count, top=1.2) + cycles(6e-9, count + 1)


def test_least_cycles():
    assert settle(11.5e-9, few_cycles(8)) == pytest.approx(71.6e-9, abs=1e-15)


def test_one_cycle_fewer_than_least():
    with pytest.raises(MeasureError, match="7 full-swing cycles, fewer than 8"):
        settle(11.5e-9, few_cycles(7))


def test_ring_stops_before_the_end():
    # the last full rise starts at 107.5 ns and the ring then sits low
    with pytest.raises(MeasureError, match=r"last 12\.400 ns of the record"):
        settle(START_A, RING_A[:15])


def test_period_never_steady():
    ring = [Cycle(5e-9 * 1.02 ** k) for k in range(20)]
    with pytest.raises(MeasureError, match="not within 1 %"):
        settle(START_A, ring)


@pytest.mark.parametrize("value", [0.0, 0.5 * VDD, VDD])
def test_flat_ring(value):
    times = [k * 1e-9 for k in range(121)]
    with pytest.raises(MeasureError, match="0 full-swing cycles"):
        settle_time(times, [value] * len(times), VDD)


@pytest.mark.parametrize("supply", [0.0, -1.8, float("nan")])
def test_supply_not_usable(supply):
    times, values = zip(*sample(corners(START_A, RING_A)))
    with pytest.raises(MeasureError, match="not positive and finite"):
        settle_time(list(times), list(values), supply)


# ---------------------------------------------------------------------------
# benches/startup_time.py, run as the sign-off runs it
# ---------------------------------------------------------------------------

def run_post(folder: Path | None, vdd: str | None = "1.8") -> subprocess.CompletedProcess:
    return run_bench_script(POST, folder, vdd)


def run_text(tmp_path: Path, text: str) -> subprocess.CompletedProcess:
    (tmp_path / "startup.txt").write_text(text, encoding="ascii")
    return run_post(tmp_path)


def refused(result: subprocess.CompletedProcess, message: str) -> None:
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("startup_time: ")
    assert message in result.stderr


def test_good_sample_is_current():
    assert (STARTUP_GOOD / "startup.txt").read_text(encoding="ascii") == good_startup()


def test_post_good():
    result = run_post(STARTUP_GOOD)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["time_ns = 53.600", "time_a_ns = 53.600",
                                          "time_b_ns = 42.100"]


def test_post_later_ring_b(tmp_path):
    result = run_text(tmp_path, startup_text((START_B, RING_B), (START_A, RING_A)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["time_ns = 53.600", "time_a_ns = 42.100",
                                          "time_b_ns = 53.600"]


def test_post_ring_not_judged(tmp_path):
    result = run_text(tmp_path, startup_text((START_A, RING_A), (11.5e-9, few_cycles(7))))
    refused(result, "osc_b: 7 full-swing cycles, fewer than 8")


def test_post_missing_file(tmp_path):
    refused(run_post(tmp_path), "startup.txt: missing")


def test_post_empty_file(tmp_path):
    refused(run_text(tmp_path, ""), "startup.txt: empty")


def test_post_garbled_line(tmp_path):
    lines = good_startup().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    refused(run_text(tmp_path, "\n".join(lines) + "\n"), "startup.txt:11: not a number")


def test_post_wrong_header(tmp_path):
    text = good_startup().replace("v(osc_b)", "v(osc_c)", 1)
    refused(run_text(tmp_path, text), "header")


@pytest.mark.parametrize("folder, vdd", [(STARTUP_GOOD, None), (STARTUP_GOOD, "1.8 V"),
                                         (STARTUP_GOOD, "0"), (None, "1.8")],
                         ids=["vdd-unset", "vdd-garbled", "vdd-zero", "dir-unset"])
def test_post_bad_environment(folder, vdd):
    result = run_post(folder, vdd)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("startup_time: ")
