# ---------------------------------------------------------------------------
# test_decks.py -- control block of the benches' decks
# ---------------------------------------------------------------------------

from bfd.decks import stop_ns, transient


def test_stop_time_is_rounded_up_past_the_schedule():
    assert stop_ns(100e-9) == "100.001n"
    assert stop_ns(100.0004e-9) == "100.002n"


def test_control_block_runs_one_thread_and_writes_named_vectors():
    lines = transient("20p", 1e-7, "run.txt", ["v(a)", "v(b)"])
    assert lines[:2] == [".control", "set num_threads = 1"]
    assert "tran 20p 100.001n 0 20p" in lines
    assert "wrdata run.txt v(a) v(b)" in lines
    assert not any(line.startswith("save") for line in lines)
    assert lines[-3:] == [".endc", ".end", ""]


def test_saving_only_the_written_vectors():
    lines = transient("10p", 1e-8, "run.txt", ["v(a)"], save=True)
    assert lines.index("save v(a)") < lines.index("tran 10p 10.001n 0 10p")
