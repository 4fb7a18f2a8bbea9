# ---------------------------------------------------------------------------
# test_cycle.py -- cycle model of the BFD logic
# ---------------------------------------------------------------------------

from __future__ import annotations

import numpy as np
import pytest

from bfd.model import counts as model_counts
from bfd.model.counts import ModelError, circuit_counts
from bfd.model.cycle import (ARM, CAPTURE, GUARDED, LOAD, LOCK_COUNT, TRACK_HIGH, TRACK_LOW,
                             Controls, LogicState, RingPair, Wave, above_track, below_track,
                             codes, reaches_lock, run)

PERIOD    = 5.0             # ns, ring B near 200 MHz
SLOW      = 9.0             # ns, slowest ring B of the load case
FAST      = 5.46            # ns, fastest ring B of the load case
JITTER    = 1.5e-4          # the block's period jitter σ/T
STEP      = 0.0004          # trim step of 0.04 %
LEAD      = 10              # low samples before the first rise of a stream


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def edge_times(count: int, period: float = PERIOD) -> list[float]:
    return [period * (k + 1) for k in range(count)]


def beat_samples(intervals, lead: int = LEAD) -> list[int]:
    """Samples whose rises come the given numbers of edges apart, each beat
    high for its first half; the first rise arms and each later one ends an
    interval."""
    samples = [0] * lead
    for length in intervals:
        samples += [1] * (length // 2) + [0] * (length - length // 2)
    return samples + [1] * 4


def run_samples(samples, controls: Controls | None = None,
                logic: LogicState | None = None):
    return run(edge_times(len(samples)), samples, controls, logic)


def actions(result) -> list[tuple[int, str]]:
    return [(record.index, record.action) for record in result.records if record.action]


def feed(logic: LogicState, samples, **levels) -> list[str | None]:
    return [logic.edge(sample, **levels) for sample in samples]


def armed(**preset) -> LogicState:
    """Just after an arming beat: counter restarted, fresh high samples."""
    return LogicState(**{"sampler": (1, 1, 1), "waiting": 0, "age": 3, "counter": 1, **preset})


# ---------------------------------------------------------------------------
# Sampler and resolving flops
# ---------------------------------------------------------------------------

def test_resolved_signal_is_the_sample_two_edges_late():
    samples = [0, 1, 1, 0, 1, 0, 0, 1]
    result = run_samples(samples)
    assert [record.resolved for record in result.records] == [0, 0] + samples[:-2]


def test_data_a_as_a_wave_gives_the_samples_at_the_edges():
    samples = beat_samples([40, 50, 60])
    times = edge_times(len(samples))
    changes = [(time - 0.5, level) for time, level, before in
               zip(times[1:], samples[1:], samples) if level != before]
    from_wave = run(times, Wave(samples[0], changes))
    assert [record.sample for record in from_wave.records] == samples
    assert from_wave.counts == run(times, samples).counts == [40, 50, 60]


def test_a_beat_acts_three_edges_after_its_high_sample():
    samples = [0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 1, 1]
    result = run_samples(samples)
    assert actions(result) == [(3 + 3, ARM)]
    assert result.records[6].counter == 1 and result.records[5].counter == 6


# ---------------------------------------------------------------------------
# Three-low rule
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lows, beat", [(1, False), (2, False), (3, True), (7, True)])
def test_a_rise_is_a_beat_only_after_three_lows(lows, beat):
    logic = armed(counter=40)
    done = feed(logic, [1] * 10 + [0] * lows + [1] * 5)
    assert (CAPTURE in done) == beat


def test_case6_bubble_at_the_falling_edge_is_no_beat():
    # Beats 150 edges apart; the falling edge of one beat reads 1, 1, 0, 1, 0, 0
    samples = beat_samples([150, 150, 150])
    fall = LEAD + 150 + 75
    samples[fall - 2:fall + 4] = [1, 1, 0, 1, 0, 0]
    result = run_samples(samples)
    assert result.counts == [150, 150, 150]


def test_case6_bubble_at_the_rising_edge_gives_one_beat():
    # The second beat's rise reads 0, 1, 0, 1, 1: only its first 1 is a beat
    samples = beat_samples([150, 150, 150])
    rise = LEAD + 150
    samples[rise - 1:rise + 4] = [0, 1, 0, 1, 1]
    result = run_samples(samples)
    assert result.counts == [150, 150, 150]
    assert sum(action == CAPTURE for _, action in actions(result)) == 3


# ---------------------------------------------------------------------------
# Guard and counter
# ---------------------------------------------------------------------------

def test_guard_ignores_beats_seven_apart_and_takes_eight():
    seven = run_samples(beat_samples([7] * 6))
    assert seven.counts == [14, 14, 14]
    assert sum(action == GUARDED for _, action in actions(seven)) == 3
    assert run_samples(beat_samples([8] * 5)).counts == [8] * 5


def test_guarded_beat_does_not_restart_the_counter():
    assert run_samples(beat_samples([7, 8, 7, 9])).counts == [15, 16]


def test_capture_counts_the_periods_between_beats():
    result = run_samples(beat_samples([100, 101, 50, 273]))
    assert result.counts == [100, 101, 50, 273]
    assert [capture.count_toggle for capture in result.captures] == [1, 0, 1, 0]
    assert all(result.records[capture.index].counter == 1 for capture in result.captures)


@pytest.mark.parametrize("interval, count", [(1022, 1022), (1023, 1023), (1024, 1023),
                                             (1500, 1023)])
def test_counter_saturates_at_1023(interval, count):
    assert run_samples(beat_samples([interval])).counts == [count]


# ---------------------------------------------------------------------------
# Arming
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("event", ["reset", "enable"])
def test_arming_needs_three_lows_sampled_after_the_event(event):
    logic = armed(counter=100, pointer=40)
    feed(logic, [1] * 20 + [0, 0, 0])
    if event == "reset":
        logic.reset()
    else:
        logic.set_enable(0)
        logic.set_enable(1)

    # Two fresh lows after three stale ones: that rise does not arm
    done = feed(logic, [0, 0] + [1] * 30)
    assert ARM not in done and CAPTURE not in done
    done = feed(logic, [0, 0, 0] + [1] * 10)
    assert done.count(ARM) == 1 and CAPTURE not in done
    assert done.index(ARM) == 3 + 3


def test_arming_after_a_load_counts_samples_after_the_load_edge():
    logic = armed(counter=100, pointer=40)
    feed(logic, [1] * 20)

    # Lows on the load edge and the two edges after it: the first is stale
    feed(logic, [1, 1], trim_load=1, trim_in=70)
    assert logic.edge(0, trim_load=1, trim_in=70) == LOAD
    done = feed(logic, [0, 0] + [1] * 30, trim_load=1, trim_in=70)
    assert ARM not in done and CAPTURE not in done
    done = feed(logic, [0, 0, 0] + [1] * 10)
    assert done.index(ARM) == 6 and logic.pointer == 70


def test_the_arming_beat_restarts_without_capture_toggle_or_decision():
    logic = LogicState(counter=500, count=123, count_toggle=1, pointer=12)
    done = feed(logic, [0] * 6 + [1] * 4)
    assert done.count(ARM) == 1
    assert (logic.counter, logic.count, logic.count_toggle, logic.pointer) == (1, 123, 1, 12)


def test_arming_after_enable_falls_and_rises_in_a_run():
    # Ring B stops from 500 to 1500 ns with a stale 0 in the resolving flops,
    # and restarts in the high half of a beat: the fresh 1 behind the stale 0
    # is no beat, and the next rise only arms
    samples = beat_samples([150] * 4)
    times = edge_times(99) + [1500.0 + PERIOD * k for k in range(1, len(samples) - 159)]
    controls = Controls(enable=Wave(1, [(500.0, 0), (1500.0, 1)]))
    result = run(times, samples[:99] + samples[160:], controls)
    assert result.records[98].resolved == 0 and samples[160] == 1
    late = [(index - 99, action) for index, action in actions(result) if index >= 99]
    assert late[0] == (150 + 3, ARM)
    assert [action for _, action in late[1:]] == [CAPTURE, CAPTURE]
    assert [c.count for c in result.captures if c.index >= 99] == [150, 150]


# ---------------------------------------------------------------------------
# Comparators and loop
# ---------------------------------------------------------------------------

def test_lock_comparator_for_every_count():
    assert [reaches_lock(count) for count in range(1024)] == \
        [int(count >= LOCK_COUNT) for count in range(1024)]


def test_track_comparators_for_every_count():
    assert [below_track(count) for count in range(1024)] == \
        [int(count < TRACK_LOW) for count in range(1024)]
    assert [above_track(count) for count in range(1024)] == \
        [int(count > TRACK_HIGH) for count in range(1024)]


def test_case1_the_loop_judges_the_count_captured_on_the_same_edge():
    # 269 at pointer 60 steps to 61, and 369 locks at 61 on its own edge
    result = run_samples(beat_samples([269, 369, 500]), logic=LogicState(pointer=60))
    first, second, third = result.captures
    assert (first.count, first.pointer_before, first.pointer_after, first.cal_done) == \
        (269, 60, 61, 0)
    assert (second.count, second.pointer_before, second.pointer_after, second.cal_done) == \
        (369, 61, 61, 1)
    assert third.pointer_after == 61 and result.logic.trim_out == 61


def _locked_for(result, captures: int) -> bool:
    """True once the given number of captures followed the lock."""
    return len(result.captures) > captures and bool(result.captures[-1 - captures].cal_done)


def test_case1_closed_loop_locks_at_the_first_pointer_that_reaches_272():
    # m = 0.07 %, s = 0.1 %: pointers 60, 61 and 62 give Δμ of 0.37, 0.27 and 0.17 %
    pair = RingPair(PERIOD, 0.0007, 0.001, jitter=JITTER, skew=0.05, seed=11)
    first = next(p for p in range(127) if pair.mean_count(p) >= 272)
    assert first == 61
    result = pair.run(1e6, until=lambda run: _locked_for(run, 30))
    assert result.logic.cal_done and not result.logic.cal_fail
    assert result.logic.pointer == 61
    locked = [c.count for c in result.captures if c.pointer_before == 61][1:]
    assert abs(np.mean(locked) - pair.mean_count(61)) < 0.5


@pytest.mark.parametrize("count, pointer, done", [(271, 41, 0), (272, 40, 1)])
def test_search_steps_below_272_and_locks_at_272(count, pointer, done):
    result = run_samples(beat_samples([count]), logic=LogicState(pointer=40))
    assert (result.logic.pointer, result.logic.cal_done) == (pointer, done)


def test_after_reset_the_pointer_is_zero_and_the_search_starts_there():
    result = run_samples(beat_samples([20, 30, 300]))
    assert [capture.pointer_before for capture in result.captures] == [0, 1, 2]
    assert result.logic.cal_done and result.logic.pointer == 2


def test_locked_loop_without_track_stays():
    result = run_samples(beat_samples([100] * 5 + [600] * 5),
                         logic=LogicState(pointer=60, cal_done=1))
    assert {capture.pointer_after for capture in result.captures} == {60}


@pytest.mark.parametrize("count, done, fail", [(271, 0, 1), (272, 1, 0)])
def test_pointer_126_gets_its_own_capture(count, done, fail):
    result = run_samples(beat_samples([100, count, 100]), logic=LogicState(pointer=125))
    first, second, third = result.captures
    assert (first.pointer_after, second.pointer_before) == (126, 126)
    assert (second.cal_done, second.cal_fail, second.pointer_after) == (done, fail, 126)
    assert (third.pointer_after, third.cal_done, third.cal_fail) == (126, done, fail)


def test_fail_at_pointer_126_with_a_mismatch_outside_the_range():
    # m = 3 %, s = 0.04 %: even pointer 126 leaves Δμ at 0.48 %, a count near 207
    pair = RingPair(PERIOD, 0.03, STEP, jitter=JITTER, skew=0.05, seed=3)
    result = pair.run(1e6, until=lambda run: run.logic.cal_fail or run.logic.cal_done)
    assert result.logic.cal_fail and not result.logic.cal_done
    last = result.captures[-1]
    assert (last.pointer_before, last.pointer_after, last.cal_fail) == (126, 126, 1)
    assert abs(last.count - pair.mean_count(126)) < 5
    assert [c.pointer_before for c in result.captures] == list(range(127))


# ---------------------------------------------------------------------------
# Synchronisers of cal_hold and track
# ---------------------------------------------------------------------------

def test_case4_release_of_cal_hold_near_a_capture_edge_gives_31_or_32():
    # m = -0.1 %, s = 0.04 %, pointer 31: a count near 84
    pair = RingPair(PERIOD, -0.001, STEP, jitter=JITTER, skew=0.05, seed=5)
    held = pair.run(2500.0, Controls(cal_hold=1), LogicState(pointer=31, hold_sync=(1, 1)))
    edge = held.captures[2].index
    times = [record.time for record in held.records]
    window = list(np.linspace(times[edge - 4], times[edge + 1], 101))
    window += [times[i] + offset for i in (edge - 2, edge)
               for offset in np.linspace(-0.03, 0.03, 13)]

    for release in window:
        logic = LogicState(pointer=31, hold_sync=(1, 1))
        result = pair.run(2500.0, Controls(cal_hold=Wave(1, [(release, 0)])), logic,
                          until=lambda run: len(run.records) > edge)
        assert result.records[edge].action == CAPTURE
        assert result.records[edge].time == times[edge]
        # A release sampled two edges before the capture edge takes effect on it
        assert result.logic.pointer == (32 if release <= times[edge - 2] else 31)


def test_track_takes_effect_two_edges_after_it_is_sampled():
    samples = beat_samples([200])
    rise = LEAD + 200 + 3                # edge of the capture
    times = edge_times(len(samples))
    for sampled, pointer in ((rise - 2, 61), (rise - 1, 60)):
        controls = Controls(track=Wave(0, [(times[sampled], 1)]))
        logic = LogicState(pointer=60, cal_done=1, below=3)
        result = run(times, samples, controls, logic)
        assert result.captures[-1].index == rise
        assert result.logic.pointer == pointer


# ---------------------------------------------------------------------------
# Load
# ---------------------------------------------------------------------------

def test_load_acts_two_edges_after_trim_load_is_first_sampled():
    times = edge_times(40)
    controls = Controls(trim_load=Wave(0, [(times[9] - 1.0, 1), (times[9] + 29.0, 0)]),
                        trim_in=Wave(0, [(times[9] - 1.0, 54), (times[9] + 29.0, 0)]))
    result = run(times, [0] * 40, controls)
    assert actions(result) == [(11, LOAD)]
    assert result.records[10].trim_out == 0 and result.records[11].trim_out == 54


def test_a_long_trim_load_loads_once():
    samples = beat_samples([20] * 6)
    controls = Controls(trim_load=Wave(0, [(2.0, 1)]), trim_in=40)
    result = run_samples(samples, controls)
    assert sum(action == LOAD for _, action in actions(result)) == 1
    assert [capture.pointer_after for capture in result.captures] == [41, 42, 43, 44, 45, 46]


def test_a_beat_on_the_load_edge_is_not_captured():
    logic = armed(counter=100, count=77, pointer=5)
    feed(logic, [1] * 10 + [0] * 10)
    control = armed(counter=100, count=77, pointer=5)
    feed(control, [1] * 10 + [0] * 10)
    assert feed(control, [1] * 4) == [None, None, None, CAPTURE]

    # The same beat with trim_load first sampled on its second edge
    done = feed(logic, [1]) + feed(logic, [1, 1], trim_load=1, trim_in=20)
    done.append(logic.edge(1, trim_load=1, trim_in=20))
    assert done == [None, None, None, LOAD]
    assert (logic.count, logic.count_toggle, logic.pointer) == (77, 0, 20)
    done = feed(logic, [1] * 10 + [0] * 5 + [1] * 10 + [0] * 30 + [1] * 5)
    assert [action for action in done if action] == [ARM, CAPTURE]


def test_load_keeps_cal_done_and_clears_the_track_runs():
    samples = beat_samples([200])
    controls = Controls(track=1, trim_load=Wave(0, [(2.0, 1)]), trim_in=70)
    loaded = run_samples(samples, controls, LogicState(pointer=60, cal_done=1, below=3,
                                                       track_sync=(1, 1)))
    assert (loaded.logic.pointer, loaded.logic.cal_done, loaded.logic.below) == (70, 1, 1)
    plain = run_samples(samples, Controls(track=1),
                        LogicState(pointer=60, cal_done=1, below=3, track_sync=(1, 1)))
    assert (plain.logic.pointer, plain.logic.below) == (61, 0)


def test_load_keeps_cal_fail_and_the_failed_loop_stays():
    controls = Controls(trim_load=Wave(0, [(2.0, 1)]), trim_in=50)
    result = run_samples(beat_samples([100, 100]), controls,
                         LogicState(pointer=126, cal_fail=1))
    assert (result.logic.pointer, result.logic.cal_fail, result.logic.cal_done) == (50, 1, 0)
    assert {capture.pointer_after for capture in result.captures} == {50}


def test_load_during_search_goes_on_from_the_loaded_pointer():
    controls = Controls(trim_load=Wave(0, [(2.0, 1), (40.0, 0)]), trim_in=90)
    result = run_samples(beat_samples([100, 100, 300]), controls)
    assert [capture.pointer_after for capture in result.captures] == [91, 92, 92]
    assert result.logic.cal_done


def test_trim_in_127_loads_the_last_pointer():
    controls = Controls(trim_load=Wave(0, [(2.0, 1)]), trim_in=127)
    result = run_samples([0] * 10, controls)
    assert (result.logic.trim_out, result.logic.code_a, result.logic.code_b) == (126, 63, 0)


@pytest.mark.parametrize("levels", [{"enable": 0}, {"reset_n": 0}])
def test_no_load_while_enable_or_reset_n_is_low(levels):
    logic = LogicState(pointer=3)
    feed(logic, [0] * 3, trim_load=1, trim_in=33, **levels)
    feed(logic, [0] * 5, trim_load=1, trim_in=33)
    assert logic.pointer == (3 if "enable" in levels else 0)


def test_load_while_ring_b_stops_and_after_it_restarts():
    # Ring B stops from 100 to 1100 ns; a pulse inside that gap is lost, and
    # trim_load held across the restart is taken once ring B runs again
    times = edge_times(19) + [1100.0 + PERIOD * k for k in range(1, 21)]
    enable = Wave(1, [(101.0, 0), (1100.0, 1)])
    lost = Controls(enable=enable, trim_load=Wave(0, [(300.0, 1), (400.0, 0)]), trim_in=17)
    assert run(times, [0] * len(times), lost).logic.pointer == 0
    taken = Controls(enable=enable, trim_load=Wave(0, [(300.0, 1), (1150.0, 0)]), trim_in=17)
    result = run(times, [0] * len(times), taken)
    assert result.logic.pointer == 17
    assert [record.time for record in result.records if record.action == LOAD][0] > 1100.0


@pytest.mark.parametrize("period", [SLOW, FAST])
def test_case2_a_30_ns_trim_load_is_taken_at_every_phase(period):
    # m = 0, s = 0.04 %: pointer 0 counts about 39, pointer 54 about 277
    pair = RingPair(period, 0.0, STEP, jitter=JITTER, skew=0.05, seed=21)
    whole = pair.mean_count(54)
    for start in 600.0 + np.linspace(0.0, period, 40, endpoint=False):
        controls = Controls(cal_hold=1,
                            trim_load=Wave(0, [(start, 1), (start + 30.0, 0)]),
                            trim_in=Wave(0, [(start, 54), (start + 30.0, 0)]))
        result = pair.run(start + 3 * whole * period, controls,
                          until=lambda run: run.captures and run.captures[-1].time > start)
        loads = [record for record in result.records if record.action == LOAD]
        assert len(loads) == 1 and start < loads[0].time <= start + 30.0
        after = [record.action for record in result.records
                 if record.time > loads[0].time and record.action]
        assert after[:2] == [ARM, CAPTURE]
        assert result.logic.trim_out == 54
        assert abs(result.captures[-1].count - whole) <= 4


# ---------------------------------------------------------------------------
# Track
# ---------------------------------------------------------------------------

def tracking(pointer: int, **preset) -> LogicState:
    return LogicState(pointer=pointer, cal_done=1, track_sync=(1, 1), **preset)


@pytest.mark.parametrize("intervals, pointer", [
    ([200] * 4, 61), ([200] * 3, 60), ([200] * 8, 62), ([200] * 7, 61),
    ([200] * 3 + [300] + [200] * 3, 60), ([223] * 4, 61), ([224] * 4, 60),
    ([500] * 4, 59), ([500] * 3, 60), ([500] * 8, 58), ([449] * 4, 59), ([448] * 4, 60),
    ([500] * 3 + [300] + [500] * 3, 60), ([200] * 3 + [500] * 4, 59),
])
def test_track_steps_after_four_captures_in_a_row(intervals, pointer):
    result = run_samples(beat_samples(intervals), Controls(track=1), tracking(60))
    assert result.logic.pointer == pointer and result.logic.cal_done


@pytest.mark.parametrize("start, intervals, pointer", [(126, [200] * 8, 126), (0, [500] * 8, 0),
                                                      (125, [200] * 8, 126), (1, [500] * 8, 0)])
def test_track_holds_the_pointer_inside_0_to_126(start, intervals, pointer):
    result = run_samples(beat_samples(intervals), Controls(track=1), tracking(start))
    assert result.logic.pointer == pointer


def test_track_restarts_its_run_at_the_end_of_the_range():
    # At 126 a fourth low capture takes no step but still ends the run
    result = run_samples(beat_samples([200] * 4 + [500] * 4), Controls(track=1), tracking(126))
    assert result.logic.pointer == 125


def test_track_low_or_before_lock_takes_no_track_step():
    held = run_samples(beat_samples([200] * 8), Controls(track=0), tracking(60))
    assert held.logic.pointer == 60
    searching = run_samples(beat_samples([500] * 4), Controls(track=1),
                            LogicState(pointer=60, track_sync=(1, 1)))
    assert searching.logic.pointer == 60 and searching.logic.cal_done


def test_cal_hold_freezes_the_track_run():
    logic = tracking(60, below=3, hold_sync=(1, 1))
    result = run_samples(beat_samples([200] * 3), Controls(track=1, cal_hold=1), logic)
    assert (result.logic.pointer, result.logic.below) == (60, 3)


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pointer, code_a, code_b", [(0, 0, 63), (62, 62, 63), (63, 63, 63),
                                                     (64, 63, 62), (126, 63, 0)])
def test_codes_of_both_rings(pointer, code_a, code_b):
    assert codes(pointer) == (code_a, code_b)
    logic = LogicState(pointer=pointer)
    assert (logic.trim_out, logic.code_a, logic.code_b) == (pointer, code_a, code_b)


def test_codes_give_the_pointer_map_of_the_trim():
    # Δμ(p) = m + (code_b - code_a)·s must be m + (63 - p)·s at every pointer
    assert all(codes(p)[1] - codes(p)[0] == 63 - p for p in range(127))


def test_capture_record_carries_every_output():
    result = run_samples(beat_samples([100, 300]), logic=LogicState(pointer=63))
    first, second = result.captures
    assert first == (first.index, first.time, 100, 63, 64, 1, 0, 0, 63, 62, 64)
    assert (second.count, second.pointer_after, second.cal_done, second.count_toggle) == \
        (300, 64, 1, 0)
    record = result.records[second.index]
    assert (record.count, record.trim_out, record.code_a, record.code_b, record.cal_done) == \
        (300, 64, 63, 62, 1)


# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

def test_reset_clears_counter_capture_toggle_pointer_and_loop():
    logic = LogicState(counter=500, count=300, count_toggle=1, pointer=80, cal_done=1,
                       below=2, above=1, waiting=0, age=3, lows=3)
    logic.reset()
    assert (logic.counter, logic.count, logic.count_toggle, logic.pointer, logic.cal_done,
            logic.cal_fail, logic.below, logic.above, logic.waiting, logic.age, logic.lows) == \
        (0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0)


def test_reset_pulse_between_edges_and_reset_held_low():
    # A 1 ns pulse between two edges clears, and the logic stays clear while
    # reset_n is low at the edges
    samples = beat_samples([100, 100, 100])
    times = edge_times(len(samples))
    pulse = Controls(reset_n=Wave(1, [(times[150] + 1.0, 0), (times[150] + 2.0, 1)]))
    result = run(times, samples, pulse, LogicState(pointer=9))
    assert result.records[150].counter == 150 - (LEAD + 100 + 3) + 1
    assert result.records[151].counter == 1 and result.records[151].trim_out == 0
    assert result.counts == [100, 100]
    assert [c.pointer_before for c in result.captures] == [9, 0]
    assert result.captures[1].index == LEAD + 300 + 3

    held = Controls(reset_n=Wave(1, [(times[150], 0), (times[260], 1)]))
    result = run(times, samples, held, LogicState(pointer=9))
    assert all(record.counter == 0 and record.trim_out == 0 for record in result.records[150:260])
    assert result.counts == [100]


# ---------------------------------------------------------------------------
# Ring pair
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delta_mu", [0.005, -0.005, 0.02, -0.02, 0.0037, -0.0037])
def test_pair_beats_at_both_signs_of_the_detuning(delta_mu):
    # Ring A slower: it completes fewer cycles than ring B between beats, so
    # the count is 1/|Δμ| + 1 where a faster ring A gives 1/|Δμ| - 1
    pair = RingPair(PERIOD, delta_mu, 0.0, skew=0.3)
    counts = pair.run(12 * PERIOD / abs(delta_mu), Controls(cal_hold=1)).counts
    assert len(counts) >= 8
    assert np.mean(counts) == pytest.approx(1 / abs(delta_mu) - np.sign(delta_mu), abs=0.5)


def test_counts_follow_the_detuning_on_both_sides_of_the_pole():
    # s = 1 %, m = -0.5 %: pointers 61 to 64 give Δμ of 1.5, 0.5, -0.5 and -1.5 %
    pair = RingPair(PERIOD, -0.005, 0.01, skew=0.3)
    for pointer, count in ((61, 1 / 0.015 - 1), (62, 199), (63, 201), (64, 1 / 0.015 + 1)):
        logic = LogicState(pointer=pointer, hold_sync=(1, 1))
        counts = pair.run(6 * count * PERIOD, Controls(cal_hold=1), logic).counts
        assert np.mean(counts) == pytest.approx(count, abs=0.5)


def test_search_across_the_pole_does_not_lock():
    # The search passes from Δμ = 0.5 % at pointer 62 to -0.5 % at 63 with
    # every count below 272. Each count is the first after a step, so it
    # keeps a few periods at the old rate, and the one at 63 is half a beat,
    # because the beat phase turns back from the rising edge
    pair = RingPair(PERIOD, -0.005, 0.01, skew=0.3)
    controls = Controls(trim_load=Wave(0, [(20.0, 1), (60.0, 0)]), trim_in=56)
    result = pair.run(1e6, controls, until=lambda run: run.logic.pointer == 75)
    assert not result.logic.cal_done and not result.logic.cal_fail
    assert [c.pointer_before for c in result.captures] == list(range(56, 75))
    for capture in result.captures:
        whole = pair.mean_count(capture.pointer_before)
        if capture.pointer_before == 63:
            assert 0.4 * whole < capture.count < 0.6 * whole
        else:
            assert capture.count == pytest.approx(whole, rel=0.1)
        assert capture.count < 272


def test_search_locks_before_the_pole():
    # s = 0.1 %, m = -0.2 %: pointer 58 gives Δμ = 0.3 %, a count of 332,
    # and the pole lies at pointer 61
    pair = RingPair(PERIOD, -0.002, 0.001, jitter=JITTER, skew=0.05, seed=4)
    result = pair.run(1e6, until=lambda run: run.logic.cal_done or run.logic.cal_fail)
    assert result.logic.cal_done and result.logic.pointer == 58
    assert pair.delta_mu(58) > 0 and pair.delta_mu(61) == pytest.approx(0.0)


@pytest.mark.parametrize("phase", [0.0, 0.3, 0.9])
def test_case5_first_count_after_a_restart_is_a_whole_beat(phase):
    # Count 300, skew 1.25 ns, loop held, no jitter; enable off for 1000 ns
    # at 12 phases of a beat. The rings restart together, so the first rise
    # comes about 225 edges after the restart and only arms
    step = STEP
    pair = RingPair(PERIOD, 1 / 301 - 3 * step, step, skew=1.25, phase=phase)
    beat = 300 * PERIOD
    stale = 0
    for fall in 3000.0 + np.linspace(0.0, beat, 12, endpoint=False):
        rise = fall + 1000.0
        controls = Controls(enable=Wave(1, [(fall, 0), (rise, 1)]), cal_hold=1)
        logic = LogicState(pointer=60, hold_sync=(1, 1))
        result = pair.run(rise + 3 * beat, controls, logic)
        steady = [c.count for c in result.captures if c.time < fall]
        first = next(c for c in result.captures if c.time > rise)
        assert min(steady) - 1 <= first.count <= max(steady) + 1

        restart = next(r.index for r in result.records if r.time > rise)
        stale += result.records[restart - 1].resolved == 0
        armed_at = next(r.index for r in result.records if r.time > rise and r.action)
        assert result.records[armed_at].action == ARM
        assert 200 < armed_at - restart < 250
    assert stale >= 4


# ---------------------------------------------------------------------------
# Circuit-definition stream
# ---------------------------------------------------------------------------

def _stream_waveform(delta_mu: float, sigma: float, seed: int, skew: float):
    """The ring B edges and ring A samples of the stream's first chunk, drawn
    as circuit_counts draws them."""
    rng_b, rng_a, rng_flip = (np.random.default_rng(stream)
                              for stream in np.random.SeedSequence(seed).spawn(3))
    period_a = 1.0 - delta_mu
    ring_a = model_counts._RingEdges(rng_a, period_a, sigma, -rng_flip.uniform(0.0, period_a))
    edges_b = np.cumsum(rng_b.normal(1.0, sigma, model_counts.EDGE_CHUNK))
    instants = edges_b + skew
    ring_a.cover(instants[-1])
    before = np.searchsorted(ring_a.times, instants, side="right") - 1
    level = (ring_a.first_index + before) % 2 == 0
    return edges_b.tolist(), level.astype(int).tolist()


@pytest.mark.parametrize("delta_mu, sigma, skew", [(0.01, 0.003, 0.0), (0.0037, 0.0006, 0.2)])
def test_same_counts_as_the_circuit_stream(delta_mu, sigma, skew):
    times, samples = _stream_waveform(delta_mu, sigma, 13, skew)
    counts = run(times[:20_000], samples[:20_000]).counts
    assert len(counts) > 60
    stream = circuit_counts(delta_mu, sigma, len(counts), seed=13, skew=skew)
    assert counts == stream.tolist()


def test_pair_mean_against_the_circuit_stream():
    delta_mu = 0.01
    counts = RingPair(1.0, delta_mu, 0.0, jitter=JITTER, skew=0.05, seed=6) \
        .run(400 / delta_mu, Controls(cal_hold=1)).counts
    stream = circuit_counts(delta_mu, JITTER, 400, seed=6)
    assert abs(np.mean(counts) - np.mean(stream)) < 0.2


# ---------------------------------------------------------------------------
# Garbled inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: RingPair(-5.0, 0.0, STEP),
    lambda: RingPair(0.0, 0.0, STEP),
    lambda: RingPair(float("nan"), 0.0, STEP),
    lambda: RingPair(PERIOD, 0.0, STEP, jitter=-1e-4),
    lambda: RingPair(PERIOD, 0.0, STEP, skew=2.5),
    lambda: RingPair(PERIOD, 0.0, STEP, phase=1.0),
    lambda: RingPair(PERIOD, 0.95, 0.001),
    lambda: RingPair(PERIOD, 0.0, STEP, seed=-1),
    lambda: run([], []),
    lambda: run([5.0, 5.0], [0, 0]),
    lambda: run([5.0, 4.0], [0, 0]),
    lambda: run([5.0, float("inf")], [0, 0]),
    lambda: run([5.0, 10.0], [0]),
    lambda: run([5.0, 10.0], [0, 2]),
    lambda: run([5.0, 10.0], [0, 0.5]),
    lambda: run([5.0, 10.0], [0, "1"]),
    lambda: run([5.0, 10.0], Wave(0, [(6.0, 3)])),
    lambda: run([5.0, 10.0], None),
    lambda: Controls(trim_in=128),
    lambda: Controls(trim_in=-1),
    lambda: Controls(trim_in=Wave(0, [(5.0, 12.5)])),
    lambda: Controls(cal_hold=2),
    lambda: Controls(enable=Wave(1, [(10.0, 0), (5.0, 1)])),
    lambda: Controls(reset_n=Wave(1, [(5.0, 0), (5.0, 1)])),
    lambda: Wave(0, [(5.0,)]),
    lambda: Wave(0, [("5 ns", 1)]),
    lambda: Wave(0, [(float("nan"), 1)]),
    lambda: Wave(0, 7),
    lambda: LogicState().edge(2),
    lambda: LogicState().edge(0, trim_in=200),
    lambda: LogicState().edge(0, cal_hold=-1),
    lambda: LogicState(pointer=127),
    lambda: LogicState(counter=1024),
    lambda: LogicState(sampler=(0, 0)),
    lambda: LogicState(cal_done=1, cal_fail=1),
])
def test_garbled_inputs_are_refused(call):
    with pytest.raises(ModelError):
        call()
