# ---------------------------------------------------------------------------
# test_logic_cells.py -- row cells of the logic and their views
# ---------------------------------------------------------------------------

from __future__ import annotations

from collections import Counter

import pytest

from bfd.cells import logic
from bfd.cells.logic import (BEHAVIOUR, CELLS, PLANS, ChannelPin, LogicBuilder, LogicDesign,
                             assign_tracks, channel_pins, net_of)
from bfd.layout.cell import LayoutError
from bfd.views.spice import spice_text
from bfd.views.verilog import verilog_text

DEVICES = {"bfd_inv": 2, "bfd_nand2": 4, "bfd_nor2": 4, "bfd_xor2": 12, "bfd_dff": 30,
           "bfd_clkgate": 18}


@pytest.fixture(scope="module")
def built(kit):
    builders = {name: LogicBuilder(kit, name) for name in CELLS}
    return {name: (builder, builder.build()) for name, builder in builders.items()}


# ---------------------------------------------------------------------------
# Channel routing
# ---------------------------------------------------------------------------

def test_left_edge_packs_disjoint_spans_on_one_track():
    tracks = assign_tracks({"a": (0, 100), "b": (300, 400)}, set(), 140, "test")
    assert tracks == {"a": 0, "b": 0}


def test_spans_closer_than_the_spacing_take_two_tracks():
    tracks = assign_tracks({"a": (0, 100), "b": (239, 400)}, set(), 140, "test")
    assert sorted(tracks.values()) == [0, 1]
    tracks = assign_tracks({"a": (0, 100), "b": (240, 400)}, set(), 140, "test")
    assert tracks == {"a": 0, "b": 0}


@pytest.mark.parametrize("lower, upper", [("a", "b"), ("b", "a")])
def test_vertical_constraint_puts_the_lower_net_below(lower, upper):
    spans = {"a": (0, 100), "b": (0, 100)}
    tracks = assign_tracks(spans, {(lower, upper)}, 140, "test")
    assert tracks[lower] < tracks[upper]


def test_constraint_cycle_is_refused():
    with pytest.raises(LayoutError, match="cycle"):
        assign_tracks({"a": (0, 100), "b": (500, 600)}, {("a", "b"), ("b", "a")}, 140, "test")


def test_raised_net_keeps_off_the_bottom_track():
    tracks = assign_tracks({"a": (0, 100)}, set(), 140, "test", raised={"a"})
    assert tracks["a"] == 1


def test_copies_share_the_pins_across_the_channel():
    plan = [("ckb", "ckb"), ("ckb@lo", "x"), ("y", "y"), ("x", "ckb@hi"), ("z", "z")]
    pins = channel_pins(plan)
    assert ChannelPin(0, "b", False) in pins["ckb@lo"]
    assert ChannelPin(0, "b", False) in pins["ckb@hi"]
    assert ChannelPin(1, "n", True) in pins["ckb@lo"]
    assert net_of("ckb@hi") == "ckb"


# ---------------------------------------------------------------------------
# Plans refused
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("plan, message", [
    ([("vss", "vdd"), ("a", "a")], "starts and ends with a region"),
    ([("vss", "vdd"), ("a", "a"), (None, "y")], "lacks diffusion"),
    ([("vss", "vdd"), ("", "a"), ("y", "y")], "has no net"),
    ([("", "vdd"), ("a", "a"), ("y", "y")], "ends a strip"),
    ([("vss", "vdd"), ("a", "a"), ("y", "y"), (None, None), ("q", "q")], "has no gate"),
], ids=["even", "gate-without-diffusion", "gate-without-net", "open-series-region",
        "lone-region"])
def test_garbled_plans_are_refused(kit, monkeypatch, plan, message):
    monkeypatch.setitem(PLANS, "bfd_inv", (["a", "y", "vdd", "vss"], plan))
    with pytest.raises(LayoutError, match=message):
        LogicBuilder(kit, "bfd_inv").build()


def test_unknown_cell_is_refused(kit):
    with pytest.raises(LayoutError, match="unknown logic cell nocell"):
        LogicBuilder(kit, "nocell")


def test_a_row_with_too_few_tracks_is_refused(kit):
    with pytest.raises(LayoutError, match="channel tracks"):
        LogicBuilder(kit, "bfd_dff", LogicDesign(tracks=4)).build()


def test_adjacent_contacts_of_one_net_are_refused(kit, monkeypatch):
    # a gate on its own output region would put two mcons 340 nm apart
    plan = [("vss", "vdd"), ("y", "y"), ("y", "y")]
    monkeypatch.setitem(PLANS, "bfd_inv", (["a", "y", "vdd", "vss"], plan))
    with pytest.raises(LayoutError, match="adjacent slots"):
        LogicBuilder(kit, "bfd_inv").build()


# ---------------------------------------------------------------------------
# Built cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_device_count(built, name):
    assert len(built[name][1].devices) == DEVICES[name]


def test_one_row_height_and_the_slot_grid(built):
    design = LogicDesign()
    heights = {builder.size[1] for builder, _ in built.values()}
    assert len(heights) == 1
    for builder, cell in built.values():
        width, height = builder.size
        assert width % design.slot == 0
        assert cell.bbox() == (0, 0, width, height)


@pytest.mark.parametrize("name", CELLS)
def test_rails_span_the_cell_and_every_port_has_a_met1_pin(built, name):
    builder, cell = built[name]
    width, height = builder.size
    pins = {pin.name: pin for pin in cell.pins}
    assert set(pins) == set(cell.ports)
    assert all(pin.layer == "met1" for pin in pins.values())
    assert (pins["vss"].rect.x0, pins["vss"].rect.y0, pins["vss"].rect.x1) == (0, 0, width)
    assert (pins["vdd"].rect.x0, pins["vdd"].rect.y1, pins["vdd"].rect.x1) == (0, height, width)


@pytest.mark.parametrize("name", CELLS)
def test_bodies_sit_on_their_rails(built, name):
    for device in built[name][1].devices:
        assert device.body == ("vss" if device.kind == "nmos" else "vdd")


def test_inverter_topology(built):
    devices = built["bfd_inv"][1].devices
    assert {(d.kind, d.gate, frozenset((d.drain, d.source))) for d in devices} == {
        ("nmos", "a", frozenset(("vss", "y"))), ("pmos", "a", frozenset(("vdd", "y")))}


def test_nand2_has_a_series_pull_down_and_a_parallel_pull_up(built):
    devices = built["bfd_nand2"][1].devices
    nmos = [d for d in devices if d.kind == "nmos"]
    pmos = [d for d in devices if d.kind == "pmos"]
    inner = {d.drain for d in nmos} & {d.source for d in nmos} - {"y", "vss"}
    assert len(inner) == 1
    assert all({d.drain, d.source} == {"vdd", "y"} for d in pmos)


def test_flop_clock_pins_see_both_phases(built):
    gates = Counter(d.gate for d in built["bfd_dff"][1].devices)
    # four transmission gates take each phase twice, and the ckd inverter's
    # two devices take ckb
    assert gates["ckb"] == 6 and gates["ckd"] == 4
    assert gates["clk"] == 4


def test_widths_and_length(built):
    design = LogicDesign()
    for _, cell in built.values():
        for device in cell.devices:
            assert device.l_nm == design.length
            assert device.w_nm == (design.nmos_w if device.kind == "nmos" else design.pmos_w)


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_spice_view_has_no_multiplier(built, name):
    text = spice_text(built[name][1], "test")
    assert text.startswith(f"* {name}")
    assert " m=" not in text


@pytest.mark.parametrize("name", CELLS)
def test_verilog_view(built, name):
    cell = built[name][1]
    text = verilog_text(cell, BEHAVIOUR[name], "test")
    signals = [port for port in cell.ports if port not in ("vdd", "vss")]
    assert f"module {name} ({', '.join(signals)});" in text
    assert text.rstrip().endswith("endmodule")
    for pin in cell.pins:
        if pin.name in signals:
            sense = "output" if pin.direction == "OUTPUT" else "input"
            assert f"  {sense} {pin.name};" in text


def test_verilog_without_behaviour_is_refused(built):
    with pytest.raises(LayoutError, match="no behaviour"):
        verilog_text(built["bfd_inv"][1], [], "test")


@pytest.mark.parametrize("name, outputs", [("bfd_inv", {"y"}), ("bfd_dff", {"q"}),
                                           ("bfd_clkgate", {"gclk"})])
def test_output_pins(built, name, outputs):
    pins = built[name][1].pins
    assert {pin.name for pin in pins if pin.direction == "OUTPUT"} == outputs


def test_every_cell_has_a_behaviour():
    assert set(BEHAVIOUR) == set(CELLS) == set(logic.PLANS)
