# ---------------------------------------------------------------------------
# test_pex.py -- frequency shift from drawn to extracted, and its script
# ---------------------------------------------------------------------------

from __future__ import annotations

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bfd.measure import MeasureError, frequency_shift_pct

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pex_shift.py"
VDD    = 1.8


def load_script():
    spec = importlib.util.spec_from_file_location("pex_shift", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pex = load_script()


# ---------------------------------------------------------------------------
# Shift
# ---------------------------------------------------------------------------

def test_shift_by_hand():
    # 200 MHz drawn, 160 MHz extracted: 20 % slower
    assert frequency_shift_pct([200.0, 200.0], [160.0, 170.0]) == pytest.approx(20.0)


@pytest.mark.parametrize("drawn, extracted, worst", [
    ([200.0, 190.0], [160.0, 171.0], 20.0),     # ring A worse
    ([190.0, 200.0], [171.0, 160.0], 20.0),     # ring B worse
    ([100.0, 100.0], [110.0, 95.0],  10.0),     # faster extracted counts too
    ([100.0, 100.0], [95.0, 110.0],  10.0),
])
def test_shift_takes_the_worst_ring(drawn, extracted, worst):
    assert frequency_shift_pct(drawn, extracted) == pytest.approx(worst)


@pytest.mark.parametrize("drawn, extracted", [
    ([200.0, 0.0], [160.0, 160.0]),             # a drawn ring stalled
    ([200.0, 200.0], [0.0, 160.0]),             # an extracted ring stalled
    ([200.0, 200.0], [160.0, -1.0]),
    ([200.0, math.nan], [160.0, 160.0]),
    ([200.0, 200.0], [160.0, math.inf]),
    ([200.0], [160.0, 160.0]),                  # rings do not pair up
    ([], []),
])
def test_shift_refuses_what_it_cannot_judge(drawn, extracted):
    with pytest.raises(MeasureError):
        frequency_shift_pct(drawn, extracted)


# ---------------------------------------------------------------------------
# Drawn copy of the schematic
# ---------------------------------------------------------------------------

SCHEMATIC = """* bfd_osc -- generated
.subckt bfd_osc enable_a vdd vss
XM1 a b c d model w=1 l=1
.ends bfd_osc
"""


def test_drawn_copy_renames_the_subcircuit():
    text = pex.drawn_copy(SCHEMATIC)
    assert ".subckt bfd_osc_drawn enable_a vdd vss" in text
    assert ".ends bfd_osc_drawn" in text
    assert "bfd_osc " not in text.replace("* bfd_osc --", "")


@pytest.mark.parametrize("text", [
    "* empty\n",
    SCHEMATIC + SCHEMATIC,
    SCHEMATIC.replace(".ends bfd_osc", ".ends"),
])
def test_drawn_copy_refuses_other_netlists(text):
    with pytest.raises(MeasureError):
        pex.drawn_copy(text)


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def square_rows(periods: list[float], stop: float = 45e-9, step: float = 0.05e-9):
    rows = []
    for index in range(round(stop / step) + 1):
        t = index * step
        rows.append((t, *(VDD if (t % p) < p / 2 else 0.0 for p in periods)))
    return rows


def write_data(folder: Path, rows) -> None:
    header = "".join(f" {name:<19}" for name in ["time"] + [f"v({r})" for r in pex.RINGS])
    lines = [header] + ["".join(f"{value: .12e} " for value in row) for row in rows]
    (folder / pex.DATA).write_text("\n".join(lines) + "\n", encoding="ascii")


def test_measure_reads_both_netlists(tmp_path):
    # extracted A and B, then drawn A and B
    write_data(tmp_path, square_rows([6.0e-9, 6.1e-9, 5.0e-9, 5.0e-9]))
    figures = dict(pex.measure(tmp_path, VDD))
    assert figures["freq_osc_a_x_mhz"] == pytest.approx(1e3 / 6.0, rel=2e-3)
    assert figures["freq_osc_a_d_mhz"] == pytest.approx(200.0, rel=2e-3)
    assert figures["shift_pct"] == pytest.approx(100 * (1 - 5.0 / 6.1), abs=0.3)


def test_measure_refuses_a_stalled_ring(tmp_path):
    rows = [(t, a, 0.0, c, d) for t, a, _, c, d in square_rows([6e-9, 6e-9, 5e-9, 5e-9])]
    write_data(tmp_path, rows)
    with pytest.raises(MeasureError, match="extracted"):
        pex.measure(tmp_path, VDD)


def test_measure_refuses_missing_and_garbled_data(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        pex.measure(tmp_path, VDD)
    write_data(tmp_path, square_rows([6e-9, 6e-9, 5e-9, 5e-9]))
    path = tmp_path / pex.DATA
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        pex.measure(tmp_path, VDD)


@pytest.mark.parametrize("drop", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                  "SIGNOFF_NETLIST"])
def test_script_needs_its_environment(tmp_path, drop):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8",
                       SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    del environment[drop]
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("pex_shift: ")
