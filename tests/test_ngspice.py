"""Tests of the ngspice run helper."""

import sys
import threading
import time

import pytest

from zss import ngspice

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
%s.endc
.end
"""


def test_run_reads_a_finished_deck(tmp_path):
    text = ngspice.run(DIVIDER % ngspice.CONTROL_END, "divider", tmp_path)
    assert ngspice.measures(text)["v(b)"] == pytest.approx(0.75)


def test_run_fails_without_the_end_marker(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DIVIDER % "", "divider", tmp_path)


def test_run_fails_on_an_error(tmp_path):
    deck = DIVIDER.replace("R2 b 0 3k", "R2 b 0 nomodel_x") % ngspice.CONTROL_END
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, "broken", tmp_path)


def test_read_table_rejects_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1 2\n1 2 3\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(garbled)


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner()


def test_channel_length_built_or_unset():
    assert ngspice.channel_length_mm({"SIGNOFF_CHANMM": "4"}) == 4.0
    assert ngspice.channel_length_mm({}) == 4.0


def test_channel_length_not_built_stops_with_its_length():
    with pytest.raises(ngspice.SimulationError, match="6 mm"):
        ngspice.channel_length_mm({"SIGNOFF_CHANMM": "6"})


def test_channel_length_garbled_fails():
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        ngspice.channel_length_mm({"SIGNOFF_CHANMM": "four"})


def test_channel_model_checks_the_length(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CHANMM", "6")
    with pytest.raises(ngspice.SimulationError, match="6 mm"):
        ngspice.bench_model("chan_3line")
    assert "mem_die.sp" in ngspice.bench_model("mem_die")


def test_run_timed_counts_the_child_cpu_and_stops_at_its_time_out(tmp_path):
    with open(tmp_path / "busy.log", "w") as handle:
        code, seconds = ngspice._run_timed([sys.executable, "-c", "sum(range(3 * 10**7))"], tmp_path, handle, 60)
    assert code == 0
    assert 0.1 < seconds < 30
    with open(tmp_path / "sleep.log", "w") as handle:
        code, seconds = ngspice._run_timed(["sleep", "20"], tmp_path, handle, 0.5)
    assert code is None
    assert seconds < 0.5


def test_stop_all_kills_a_running_deck_and_refuses_new_ones(tmp_path):
    results = []

    def sleeper():
        with open(tmp_path / "sleep.log", "w") as handle:
            results.append(ngspice._run_timed(["sleep", "20"], tmp_path, handle, 60))

    thread = threading.Thread(target=sleeper)
    thread.start()
    try:
        for _ in range(100):
            if ngspice._LIVE:
                break
            time.sleep(0.02)
        assert ngspice._LIVE
        ngspice.stop_all()
        thread.join(5)
        assert not thread.is_alive()
        assert results[0][0] == -9
        with open(tmp_path / "late.log", "w") as handle, pytest.raises(ngspice.SimulationError, match="stopped"):
            ngspice._run_timed(["true"], tmp_path, handle, 60)
    finally:
        ngspice._STOPPING.clear()
        thread.join(30)
