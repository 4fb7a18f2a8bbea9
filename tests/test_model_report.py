# ---------------------------------------------------------------------------
# test_model_report.py -- comparison with the reference and bfd model
# ---------------------------------------------------------------------------

from __future__ import annotations

import subprocess
import sys

import pytest

from bfd.model.counts import ModelError
from bfd.model.reference import BitRow, Comparison, compare, format_report

SMALL = ["--samples", "4000", "--circuit-samples", "2000"]


def run_bfd(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "bfd.cli", "model", *args],
                          capture_output=True, text=True, timeout=600)


# ---------------------------------------------------------------------------
# Verdicts
# ---------------------------------------------------------------------------

def test_absolute_tolerance_just_inside_and_past():
    assert Comparison("x", 10.0, 10.999, 1.0).within
    assert not Comparison("x", 10.0, 11.001, 1.0).within
    assert not Comparison("x", 10.0, 8.999, 1.0).within


def test_relative_tolerance_just_inside_and_past():
    assert Comparison("x", 34.6, 34.6 * 1.0299, 0.03, relative=True).within
    assert not Comparison("x", 34.6, 34.6 * 1.0301, 0.03, relative=True).within
    assert not Comparison("x", 34.6, 34.6 * 0.9699, 0.03, relative=True).within


def test_bit_row_fails_on_its_first_or_last_bit():
    reference = (0.5, 0.5, 0.5)
    assert BitRow("x", reference, (0.5, 0.501, 0.5), 0.002).within
    assert not BitRow("x", reference, (0.5021, 0.5, 0.5), 0.002).within
    assert not BitRow("x", reference, (0.5, 0.5, 0.4979), 0.002).within


# ---------------------------------------------------------------------------
# The report
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small_report():
    return compare(samples=4000, circuit_samples=2000, seed=1)


def test_report_holds_every_comparison(small_report):
    names = [row.quantity for row in small_report.scalars]
    for figure in ("Fig. 5", "Fig. 6", "Fig. 7", "Fig. 10"):
        assert any(figure in name and "stream" in name for name in names)
    assert any("equation 15" in name for name in names)
    assert len(small_report.table_i) == 4
    assert len(small_report.table_ii) == 15
    assert [point.label for point in small_report.circuit] == ["Fig. 5", "Fig. 10"]


def test_report_closed_forms_match_their_hand_values(small_report):
    rows = {row.quantity: row for row in small_report.scalars}
    assert rows["Optimum Δμ of equation 14 (equation 15)"].within
    assert rows["Second term of equation 7 times N"].within
    assert rows["6σ_G, Fig. 5, equation 11"].model == pytest.approx(34.362, abs=0.001)


def test_report_text(small_report):
    text = format_report(small_report)
    assert text.startswith('Comparison with "Beat Frequency Detector')
    for title in ("1 Mean, dynamic range and throughput", "2 Table I", "3 Table II",
                  "4 Circuit-definition stream"):
        assert title in text
    assert text.rstrip().endswith(f"Comparisons beyond their tolerance: {small_report.differences}")


@pytest.mark.parametrize("samples, circuit, seed", [(0, 10, 1), (10, 0, 1), (10, 10, -1)])
def test_report_refuses_bad_settings(samples, circuit, seed):
    with pytest.raises(ModelError):
        compare(samples, circuit, seed)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_the_comparison():
    result = run_bfd(*SMALL)
    assert result.returncode == 0, result.stderr
    assert "3 Table II" in result.stdout
    assert result.stderr == ""


def test_command_prints_one_point():
    result = run_bfd("--delta-mu", "0.0028", "--sigma", "0.0006", "--samples", "3000")
    assert result.returncode == 0, result.stderr
    assert "equation 2" in result.stdout and "circuit" in result.stdout
    assert "6 sigma_G = 34.362" in result.stdout


def test_command_prints_a_point_without_jitter():
    result = run_bfd("--delta-mu", "0.003", "--sigma", "0", "--samples", "50")
    assert result.returncode == 0, result.stderr
    assert "unbiased bits (equation 12) = 0" in result.stdout
    assert "334.000" in result.stdout


@pytest.mark.parametrize("args", [
    ["--samples", "0"], ["--circuit-samples", "0"], ["--seed", "-1"],
    ["--delta-mu", "0.003", "--sigma", "0.0006", "--circuit-samples", "0"],
    ["--delta-mu", "0.2", "--sigma", "0.0006"],
    ["--delta-mu", "0", "--sigma", "0.0006"], ["--delta-mu", "-0.002", "--sigma", "0.0006"],
    ["--delta-mu", "0.003", "--sigma", "-0.0006"], ["--delta-mu", "0.003", "--sigma", "nan"],
    ["--delta-mu", "0.003", "--sigma", "inf"], ["--delta-mu", "0.003"],
    ["--delta-mu", "0.003", "--sigma", "0.0006", "--samples", "0"]])
def test_command_refuses_with_no_output(args):
    result = run_bfd(*args)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("bfd: ")


def test_command_refuses_a_garbled_number():
    result = run_bfd("--samples", "many")
    assert result.returncode == 2
    assert result.stdout == ""
