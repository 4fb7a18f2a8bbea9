# ---------------------------------------------------------------------------
# test_reduce.py -- reduced RC netlist of an extracted cell
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from bfd.pex import reduce as reduction

CASES = Path(__file__).parent / "cases" / "reduce"


def resistors(text: str) -> list[tuple[str, str, float]]:
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("R"):
            found.append((*sorted(fields[1:3]), float(fields[3])))
    return sorted(found)


def reduce_case(name: str, **settings) -> reduction.Reduction:
    return reduction.reduce_netlist(reduction.read_netlist(CASES / name), **settings)


# ---------------------------------------------------------------------------
# Known reduced forms
# ---------------------------------------------------------------------------

def test_chain_reduces_to_one_segment():
    # 10 + 20 + (30 || 60) = 50 ohm from the port to the device
    result = reduce_case("chain.spice")
    assert resistors(result.text) == [("a", "t", pytest.approx(50.0))]
    assert result.eliminated == 2


def test_chain_in_either_order_gives_the_same_netlist():
    forward = reduce_case("chain.spice")
    reverse = reduce_case("chain_reversed.spice")
    assert resistors(forward.text) == resistors(reverse.text)


def test_devices_and_capacitors_are_kept_as_read():
    result = reduce_case("chain.spice")
    assert "X1 y a t sky130_fd_pr__nfet_01v8 w=1 l=0.15" in result.text
    assert "Cr0 t 0 1e-15" in result.text
    assert result.text.splitlines()[1] == ".subckt chain a y"


# ---------------------------------------------------------------------------
# Drop limit
# ---------------------------------------------------------------------------

def test_segment_just_below_the_limit_is_dropped():
    # leverage 100 / (100 + 9901) lies just below 1e-2
    result = reduce_case("leverage_below.spice")
    assert result.dropped == 1
    assert resistors(result.text) == [("a", "b", pytest.approx(100.0))]


def test_segment_just_above_the_limit_is_kept():
    # leverage 100 / (100 + 9899) lies just above 1e-2
    result = reduce_case("leverage_above.spice")
    assert result.dropped == 0
    assert resistors(result.text) == [("a", "b", pytest.approx(100 * 9899 / 9999))]


def test_mesh_keeps_resistances_between_kept_nodes():
    # 12 by 12 mesh of unequal segments, devices on one node in five
    generator = np.random.default_rng(7)
    lines = ["* mesh", ".subckt mesh p"]
    size = 12
    for row in range(size):
        for column in range(size):
            here = f"n{row}_{column}"
            if (row * size + column) % 5 == 0:
                lines.append(f"X{row}_{column} {here} p p p sky130_fd_pr__nfet_01v8 w=1 l=0.15")
            for other in ((row + 1, column), (row, column + 1)):
                if other[0] < size and other[1] < size:
                    value = 10 ** generator.uniform(0, 5)
                    lines.append(f"R{row}_{column}_{other[0]}_{other[1]} {here} "
                                 f"n{other[0]}_{other[1]} {value:.6g}")
    lines.append("Rtie n0_0 p 1")
    lines.append(".ends mesh")
    netlist = reduction.read_netlist_text("\n".join(lines) + "\n", "mesh")
    result = reduction.reduce_netlist(netlist)
    assert result.resistors_out < result.resistors_in
    assert result.change <= reduction.MAX_CHANGE


def test_resistance_change_is_measured_in_both_directions():
    kept = {"a", "b"}
    wide, narrow = reduction.Network(), reduction.Network()
    wide.add("a", "b", 1 / 100)
    narrow.add("a", "b", 1 / 120)
    assert reduction.resistance_change(wide, narrow, kept) == pytest.approx(0.2)
    assert reduction.resistance_change(narrow, wide, kept) == pytest.approx(20 / 120)


# ---------------------------------------------------------------------------
# Netlists that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled.spice", "no_ends.spice", "continuation.spice",
                                  "missing.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(reduction.ReduceError):
        reduction.read_netlist(CASES / name)


def test_command_line_fails_on_a_bad_netlist(tmp_path):
    target = tmp_path / "out.spice"
    assert reduction.main([str(CASES / "garbled.spice"), str(target)]) == 1
    assert not target.exists()


def test_command_line_writes_the_reduced_netlist(tmp_path):
    target = tmp_path / "out.spice"
    assert reduction.main([str(CASES / "chain.spice"), str(target)]) == 0
    assert resistors(target.read_text()) == [("a", "t", pytest.approx(50.0))]


# ---------------------------------------------------------------------------
# Own gate on the resistances between kept nodes
# ---------------------------------------------------------------------------

def pair_netlist(direct: float) -> reduction.Netlist:
    # dropping the direct segment changes the resistance by 100 / direct
    text = ("* pair\n.subckt pair a b\nX1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            f"Rdirect a b {direct}\nRpath1 a m 50\nRpath2 m b 50\n.ends pair\n")
    return reduction.read_netlist_text(text, "pair")


def test_change_just_past_the_gate_fails():
    with pytest.raises(reduction.ReduceError, match="changed by 15.10%"):
        reduction.reduce_netlist(pair_netlist(100 / 0.151), limit=0.2)


def test_change_just_inside_the_gate_passes():
    result = reduction.reduce_netlist(pair_netlist(100 / 0.149), limit=0.2)
    assert result.change == pytest.approx(0.149)
