# ---------------------------------------------------------------------------
# test_measure.py -- wrdata reader, edge measurement and the ring bench's post
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import run_bench_script

from bfd.cellbench import RING_B_PERIOD_NS
from bfd.measure import (MeasureError, Timer, frequency_mhz, mean_value, read_wrdata,
                          rising_edges)

ROOT      = Path(__file__).resolve().parent.parent
RING_GOOD = ROOT / "tests" / "cases" / "ring" / "good"
POST      = ROOT / "benches" / "ring_freq.py"

VDD     = 1.8
WINDOW  = (15e-9, 45e-9)
COLUMNS = ["time", "v(out)"]
BENCH_COLUMNS = ["time", "v(osc_a)", "v(osc_b)", "i(Vsup)"]

# The good bench files hold trapezoid waves of rings A and B, 0 to 1.8 V with
# 0.1 ns ramps, whose mid-supply crossings fall at k * period + 0.55 ns, and a
# constant supply current, sampled at every corner of either wave in the
# layout ngspice uses with wr_singlescale and wr_vecnames. ring_case() below
# writes them, and a test holds the committed files equal to what it writes.
GOOD = {"ring_code0.txt": (3.2e-9, 3.3e-9, -2.0e-4),                   # periods, current
        "ring_code63.txt": (4.1e-9, 4.0e-9, -1.5e-4)}


def wrdata(rows: list[tuple[float, ...]], names=("time", "v(out)")) -> str:
    """Text as ngspice's wrdata writes it: a header, then one row a sample."""
    lines = ["".join(f" {name:<19}" for name in names)]
    lines += ["".join(f"{value: .12e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def trapezoid(period: float, low: float = 0.0, high: float = VDD, delay: float = 0.5e-9,
              ramp: float = 0.1e-9, stop: float = 45e-9, step: float = 0.05e-9
              ) -> tuple[list[float], list[float]]:
    """A trapezoid wave sampled every step from 0 to stop, ramps of the given
    time; it rises at k * period + delay."""
    times, values = [], []
    count = round(stop / step)
    for index in range(count + 1):
        t = index * step
        phase = (t - delay) % period if t >= delay else -1.0
        if phase < 0:
            v = low
        elif phase < ramp:
            v = low + (high - low) * phase / ramp
        elif phase < period / 2:
            v = high
        elif phase < period / 2 + ramp:
            v = high - (high - low) * (phase - period / 2) / ramp
        else:
            v = low
        times.append(t)
        values.append(v)
    return times, values


def corners(period: float, delay: float = 0.5e-9, ramp: float = 0.1e-9,
            stop: float = 45e-9) -> list[float]:
    """Times at which a trapezoid wave changes slope."""
    times, k = [], 0
    while k * period + delay <= stop:
        start = k * period + delay
        times += [start, start + ramp, start + period / 2, start + period / 2 + ramp]
        k += 1
    return [t for t in times if t <= stop]


def level(t: float, period: float, delay: float = 0.5e-9, ramp: float = 0.1e-9) -> float:
    """Value of the trapezoid wave at time t."""
    if t < delay:
        return 0.0
    phase = (t - delay) % period
    if phase < ramp:
        return VDD * phase / ramp
    if phase < period / 2:
        return VDD
    if phase < period / 2 + ramp:
        return VDD * (1 - (phase - period / 2) / ramp)
    return 0.0


def ring_case(period_a: float, period_b: float, current: float, stop: float = 45e-9) -> str:
    """Text of one good ring bench file."""
    times = sorted({round(t, 15) for t in [0.0, stop] + corners(period_a) + corners(period_b)})
    return wrdata([(t, level(t, period_a), level(t, period_b), current) for t in times],
                  BENCH_COLUMNS)


def square(period: float, stop: float = 45e-9, step: float = 0.01e-9):
    """A square wave: the first sample of each half period jumps straight across."""
    return trapezoid(period, ramp=step, stop=stop, step=step)


# ---------------------------------------------------------------------------
# read_wrdata
# ---------------------------------------------------------------------------

def write(tmp_path: Path, text: str, name: str = "wave.txt") -> Path:
    path = tmp_path / name
    path.write_text(text, encoding="ascii")
    return path


@pytest.mark.parametrize("name", sorted(GOOD))
def test_good_files_are_what_ring_case_writes(name):
    assert (RING_GOOD / name).read_text(encoding="ascii") == ring_case(*GOOD[name])


def test_read_good_file():
    rows = read_wrdata(RING_GOOD / "ring_code0.txt", BENCH_COLUMNS)
    assert rows[0] == (0.0, 0.0, 0.0, -2.0e-4)
    assert rows[-1][0] == pytest.approx(45e-9)
    assert all(len(row) == 4 for row in rows)
    assert all(a[0] < b[0] for a, b in zip(rows, rows[1:]))


def test_read_round_trip(tmp_path):
    rows = [(0.0, 0.0), (1e-10, 0.9), (2e-10, -7.543672657712e-05), (3e-10, 1.8)]
    assert read_wrdata(write(tmp_path, wrdata(rows)), COLUMNS) == rows


def test_read_several_columns(tmp_path):
    rows = [(0.0, 1.0, 2.0), (1e-9, 1.5, 2.5)]
    path = write(tmp_path, wrdata(rows, ("time", "v(a)", "v(b)")))
    assert read_wrdata(path, ["time", "v(a)", "v(b)"]) == rows


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: missing"):
        read_wrdata(tmp_path / "absent.txt", COLUMNS)


def test_read_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="wave.txt: empty"):
        read_wrdata(write(tmp_path, ""), COLUMNS)


def test_read_not_text(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_bytes(b" time v(out)\n 0.0 \xb51.8\n")
    with pytest.raises(MeasureError, match="not text"):
        read_wrdata(path, COLUMNS)


@pytest.mark.parametrize("header", [
    " time                v(in)              ",      # another vector
    " v(out)              time               ",      # columns swapped
    " time                                   ",      # the vector left out
    " 0.000000000000e+00  0.000000000000e+00 ",      # no header at all
], ids=["other-vector", "swapped", "short", "none"])
def test_read_wrong_header(tmp_path, header):
    text = header + "\n" + wrdata([(0.0, 0.0), (1e-9, 1.8)]).split("\n", 1)[1]
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(write(tmp_path, text), COLUMNS)


@pytest.mark.parametrize("line, message", [
    (" 2.000000000000e-09  1.8OO000000000e+00 ", "not a number"),
    (" 2.000000000000e-09  v(out) ",              "not a number"),
    (" 2.000000000000e-09 ",                      "1 fields, expected 2"),
    (" 2.000000000000e-09  1.8  0.0 ",            "3 fields, expected 2"),
    ("",                                          "0 fields, expected 2"),
    (" 2.000000000000e-09  nan ",                 "not finite"),
    (" 2.000000000000e-09  -inf ",                "not finite"),
    (" nan  1.8 ",                                "not finite"),
    (" 1.000000000000e-09  1.8 ",                 "time does not increase"),
    (" 5.000000000000e-10  1.8 ",                 "time does not increase"),
], ids=["garbled-digit", "word", "one-field", "three-fields", "blank", "nan", "minus-inf",
        "nan-time", "same-time", "earlier-time"])
def test_read_bad_line(tmp_path, line, message):
    good = wrdata([(0.0, 0.0), (1e-9, 0.9)]).splitlines()
    text = "\n".join(good + [line, " 3.000000000000e-09  1.800000000000e+00 "]) + "\n"
    with pytest.raises(MeasureError, match=f"wave.txt:4: {message}"):
        read_wrdata(write(tmp_path, text), COLUMNS)


@pytest.mark.parametrize("rows", [[], [(0.0, 0.0)]], ids=["header-only", "one-sample"])
def test_read_too_few_samples(tmp_path, rows):
    with pytest.raises(MeasureError, match="fewer than two samples"):
        read_wrdata(write(tmp_path, wrdata(rows)), COLUMNS)


# ---------------------------------------------------------------------------
# rising_edges and frequency_mhz
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("mhz", [100.0, 200.0, 333.3, 500.0, 1000.0])
def test_trapezoid_frequency(mhz):
    times, values = trapezoid(1e-6 / mhz)
    edges = rising_edges(times, values, VDD, *WINDOW)
    assert frequency_mhz(edges) == pytest.approx(mhz, abs=0.1)


def test_square_200_mhz():
    times, values = square(5e-9)
    edges = rising_edges(times, values, VDD, *WINDOW)
    assert len(edges) == 6                       # 15.5, 20.5, ... 40.5 ns
    assert frequency_mhz(edges) == pytest.approx(200.0, abs=0.1)


def test_edges_are_mid_supply_crossings():
    times, values = trapezoid(5e-9)
    edges = rising_edges(times, values, VDD, *WINDOW)
    expected = [k * 5e-9 + 0.55e-9 for k in range(3, 9)]
    assert edges == pytest.approx(expected, abs=1e-15)


def test_edges_with_supply_offset():
    # a wave that swings 0.2 to 1.7 V still passes 20 % and 80 % of 1.8 V
    times, values = trapezoid(4e-9, low=0.2, high=1.7)
    assert frequency_mhz(rising_edges(times, values, VDD, *WINDOW)) == \
        pytest.approx(250.0, abs=0.1)


def test_flat_waveform():
    times = [k * 1e-10 for k in range(451)]
    for level in (0.0, VDD / 2, VDD):
        edges = rising_edges(times, [level] * len(times), VDD, *WINDOW)
        assert edges == []
        assert frequency_mhz(edges) == 0.0


def test_stalls_after_start():
    # the ring runs to 10 ns and then sits high: no edge in the window
    times, values = trapezoid(2e-9)
    values = [v if t < 10e-9 else VDD for t, v in zip(times, values)]
    assert frequency_mhz(rising_edges(times, values, VDD, *WINDOW)) == 0.0


def edges_in_window(count: int) -> tuple[list[float], list[float]]:
    """A 10 ns trapezoid that stops toggling after count rises in the window."""
    times, values = trapezoid(10e-9, delay=15.5e-9)      # rises at 15.55, 25.55, 35.55 ns
    last = 15.5e-9 + count * 10e-9                        # the first rise not wanted
    return times, [v if t < last else 0.0 for t, v in zip(times, values)]


def test_two_edges_give_zero():
    times, values = edges_in_window(2)
    edges = rising_edges(times, values, VDD, *WINDOW)
    assert len(edges) == 2
    assert frequency_mhz(edges) == 0.0


def test_three_edges_give_a_number():
    times, values = edges_in_window(3)
    edges = rising_edges(times, values, VDD, *WINDOW)
    assert len(edges) == 3
    assert frequency_mhz(edges) == pytest.approx(100.0, abs=0.1)


def test_frequency_of_edges():
    assert frequency_mhz([]) == 0.0
    assert frequency_mhz([1e-9]) == 0.0
    assert frequency_mhz([1e-9, 6e-9]) == 0.0
    assert frequency_mhz([1e-9, 6e-9, 11e-9]) == pytest.approx(200.0)


@pytest.mark.parametrize("low, high", [(0.0, 1.2), (0.5, 1.3), (0.4, VDD), (0.0, 1.43)],
                         ids=["to-67%", "mid-swing", "from-22%", "just-under-80%"])
def test_small_swing_gives_zero(low, high):
    times, values = trapezoid(5e-9, low=low, high=high)
    edges = rising_edges(times, values, VDD, *WINDOW)
    assert edges == []
    assert frequency_mhz(edges) == 0.0


def test_falling_edges_are_not_counted():
    times, values = trapezoid(5e-9)
    inverted = [VDD - v for v in values]
    normal = rising_edges(times, values, VDD, *WINDOW)
    shifted = rising_edges(times, inverted, VDD, *WINDOW)
    # the inverted wave rises where the normal one falls, half a period later
    assert len(normal) == len(shifted) == 6
    assert [b - a for a, b in zip(normal, shifted)] == pytest.approx([2.5e-9] * 6, abs=1e-15)


def test_glitch_between_thresholds_is_one_edge():
    # a rise that dips back under mid-supply, but not to 20 %, before reaching
    # 80 % counts once, at its last mid-supply crossing
    times = [k * 1e-9 for k in range(50)]
    period = [0.0, 0.0, 1.0, 0.8, 1.7, 1.8, 1.8, 0.0, 0.0, 0.0]
    values = period * 5
    edges = rising_edges(times, values, VDD, 0.0, 49e-9)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(3e-9 + 0.1e-9 / 0.9)
    assert frequency_mhz(edges) == pytest.approx(100.0)


@pytest.mark.parametrize("start, stop", [(15e-9, 50e-9), (-1e-9, 45e-9), (0, 100e-9)],
                         ids=["ends-early", "starts-late", "both"])
def test_window_not_covered(start, stop):
    times, values = trapezoid(5e-9)
    with pytest.raises(MeasureError, match="not the window"):
        rising_edges(times, values, VDD, start, stop)


@pytest.mark.parametrize("supply", [0.0, -1.8])
def test_supply_not_positive(supply):
    times, values = trapezoid(5e-9)
    with pytest.raises(MeasureError, match="not positive"):
        rising_edges(times, values, supply, *WINDOW)


@pytest.mark.parametrize("supply", [math.nan, math.inf])
def test_supply_not_finite(supply):
    times, values = trapezoid(5e-9)
    with pytest.raises(MeasureError):
        rising_edges(times, values, supply, *WINDOW)


def test_edge_after_first_sample():
    times = [float(k) for k in range(7)]
    values = [0.0, VDD, 0.0, VDD, 0.0, VDD, 0.0]
    assert rising_edges(times, values, VDD, 0.0, 6.0) == [0.5, 2.5, 4.5]


# ---------------------------------------------------------------------------
# benches/ring_freq.py, run as the sign-off runs it
# ---------------------------------------------------------------------------

def run_post(folder: Path | None, vdd: str | None,
             corner: str | None = "tt") -> subprocess.CompletedProcess:
    return run_bench_script(POST, folder, vdd, corner)


def figures(stdout: str) -> list[str]:
    return [line for line in stdout.splitlines() if line.startswith("freq_mhz")]


@pytest.fixture
def bench(tmp_path):
    """A run folder holding copies of the good bench files."""
    folder = tmp_path / "run"
    shutil.copytree(RING_GOOD, folder)
    return folder


def test_post_good():
    result = run_post(RING_GOOD, "1.8")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    stated = 100 * (1e9 * GOOD["ring_code0.txt"][1] / RING_B_PERIOD_NS["tt"] - 1)
    assert lines == [f"freq_mhz = {1e-6 / period:.3f}"
                     for name in ("ring_code0.txt", "ring_code63.txt")
                     for period in GOOD[name][:2]] + ["idd_ua = 200.000", "idd_ua = 150.000",
                                                      f"stated_b_pct = {stated:.3f}"]
    assert lines[:4] == ["freq_mhz = 312.500", "freq_mhz = 303.030",
                         "freq_mhz = 243.902", "freq_mhz = 250.000"]


@pytest.mark.parametrize("corner", [None, "nocorner"], ids=["no-corner", "unknown-corner"])
def test_post_without_a_known_corner_fails(corner):
    result = run_post(RING_GOOD, "1.8", corner)
    assert result.returncode != 0
    assert "no ring B period" in result.stderr


def test_post_good_files_read_alike():
    for name, (period_a, period_b, _) in GOOD.items():
        rows = read_wrdata(RING_GOOD / name, BENCH_COLUMNS)
        for column, period in ((1, period_a), (2, period_b)):
            edges = rising_edges([r[0] for r in rows], [r[column] for r in rows], VDD, *WINDOW)
            assert frequency_mhz(edges) == pytest.approx(1e-6 / period, abs=1e-6)


@pytest.mark.parametrize("name", sorted(GOOD))
def test_post_missing_file(bench, name):
    (bench / name).unlink()
    result = run_post(bench, "1.8")
    assert result.returncode != 0
    assert figures(result.stdout) == []
    assert f"{name}: missing" in result.stderr


@pytest.mark.parametrize("name", sorted(GOOD))
def test_post_garbled_line(bench, name):
    path = bench / name
    lines = path.read_text(encoding="ascii").splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    result = run_post(bench, "1.8")
    assert result.returncode != 0
    assert figures(result.stdout) == []
    assert f"{name}:11: not a number" in result.stderr


@pytest.mark.parametrize("folder, vdd", [
    ("good", None),                  # SIGNOFF_VDD unset
    ("good", "one point eight"),     # SIGNOFF_VDD not a number
    ("good", "0"),                   # no supply
    ("good", "-1.8"),
    (None, "1.8"),                   # SIGNOFF_DIR unset
], ids=["vdd-unset", "vdd-garbled", "vdd-zero", "vdd-negative", "dir-unset"])
def test_post_bad_environment(folder, vdd):
    result = run_post(RING_GOOD if folder else None, vdd)
    assert result.returncode != 0
    assert figures(result.stdout) == []
    assert result.stderr.startswith("ring_freq: ")


def test_post_empty_folder(tmp_path):
    result = run_post(tmp_path, "1.8")
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_post_vdd_not_finite():
    result = run_post(RING_GOOD, "nan")
    assert result.returncode != 0
    assert figures(result.stdout) == []


# ---------------------------------------------------------------------------
# Mean over a window
# ---------------------------------------------------------------------------

def test_mean_of_a_ramp_is_its_midpoint():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert mean_value(times, values, 1.0, 3.0) == pytest.approx(2.0)
    assert mean_value(times, values, 0.5, 1.5) == pytest.approx(1.0)


def test_mean_picks_up_a_step_inside_the_window():
    times = [0.0, 1.0, 1.000001, 4.0]
    values = [0.0, 0.0, 3.0, 3.0]
    assert mean_value(times, values, 0.0, 4.0) == pytest.approx(2.25, rel=1e-5)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 5.0), (2.0, 2.0), (3.0, 1.0)])
def test_mean_refuses_a_bad_window(start, stop):
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    with pytest.raises(MeasureError):
        mean_value(times, [1.0] * 5, start, stop)


# ---------------------------------------------------------------------------
# Supply of a run's header
# ---------------------------------------------------------------------------

def test_header_supply_is_read_from_the_param_line(tmp_path):
    from bfd.measure import header_supply
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.62\n.temp -40\n")
    assert header_supply(header) == pytest.approx(1.62)


@pytest.mark.parametrize("text, reason", [
    ("* header\n.temp 27\n", "no .param vdd"),
    (".param vdd=1.8v\n", "not a number"),
    (".param vdd=0\n", "not positive"),
    (".param vdd=nan\n", "not positive"),
])
def test_header_supply_refuses_a_garbled_header(tmp_path, text, reason):
    from bfd.measure import header_supply
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        header_supply(header)


def test_header_supply_refuses_a_missing_header(tmp_path):
    from bfd.measure import header_supply
    with pytest.raises(MeasureError, match="missing"):
        header_supply(tmp_path / "header.spice")


# ---------------------------------------------------------------------------
# Timer of child processes
# ---------------------------------------------------------------------------

def test_timer_counts_a_child_process():
    import sys
    with Timer() as timer:
        subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert timer.core > 0
    assert timer.wall >= 0.5 * timer.core


def test_timer_counts_no_work_outside_it():
    import sys
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    with Timer() as timer:
        pass
    assert timer.core == 0
