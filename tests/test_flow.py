# Flow report readers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import flow  # noqa: E402

REPORT = """\
zss_time_unit 1e-12
zss_slack slow setup 12.5
zss_slack slow hold 3.25
zss_slack fast setup 480
zss_slack fast hold -1.5
zss_cells 41000
zss_die_um 120.000 110.000
zss_cap_unit 1e-15
zss_rclk_load 0 9.5
zss_rclk_load 1 11.25
zss_rclk_load 2 8
zss_rclk_load 3 10
zss_rclk_load 4 9
zss_rclk_load 5 10.5
zss_rclk_load 6 9.75
zss_rclk_load 7 8.5
zss_rclk_load 8 10.25
Design area 6000 um^2 48% utilization.
"""


def test_report_slacks_in_ns():
    slacks, cells, die, rclk_load = flow.parse_report(REPORT)
    assert slacks[("slow", "setup")] == pytest.approx(0.0125)
    assert slacks[("slow", "hold")] == pytest.approx(0.00325)
    assert slacks[("fast", "setup")] == pytest.approx(0.48)
    assert slacks[("fast", "hold")] == pytest.approx(-0.0015)
    assert cells == 41000
    assert die == (120.0, 110.0)
    assert rclk_load == pytest.approx(11.25)


def test_report_unit_scales():
    slacks, _, _, _ = flow.parse_report(REPORT.replace("1e-12", "1e-09"))
    assert slacks[("fast", "setup")] == pytest.approx(480.0)


@pytest.mark.parametrize("line", ["zss_time_unit 1e-12\n", "zss_slack fast hold -1.5\n", "zss_cells 41000\n",
                                  "zss_cap_unit 1e-15\n", "zss_rclk_load 8 10.25\n"])
def test_report_missing_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.parse_report(REPORT.replace(line, ""))


def test_report_garbled_or_repeated_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_report(REPORT.replace("slow setup 12.5", "slow setup twelve"))
    with pytest.raises(flow.FlowError):
        flow.parse_report(REPORT + "zss_slack slow setup 11\n")
    with pytest.raises(flow.FlowError):
        flow.parse_report(REPORT + "zss_extra 1\n")
    with pytest.raises(flow.FlowError):
        flow.parse_report("")


def test_rclk_load_is_the_largest_lane_in_fF():
    print("lane 1 holds the largest load, 11.25 fF; moved to lane 8 it is still the one; a unit of 1e-12 makes it 1000 times")
    moved = REPORT.replace("zss_rclk_load 1 11.25", "zss_rclk_load 1 10.25").replace("zss_rclk_load 8 10.25",
                                                                                      "zss_rclk_load 8 11.25")
    assert flow.parse_report(moved)[3] == pytest.approx(11.25)
    assert flow.parse_report(REPORT.replace("zss_cap_unit 1e-15", "zss_cap_unit 1e-12"))[3] == pytest.approx(11250)


def test_rclk_load_repeated_garbled_or_out_of_range_fails():
    for text in (REPORT + "zss_rclk_load 3 9\n", REPORT.replace("zss_rclk_load 3 10", "zss_rclk_load 3 ten"),
                 REPORT.replace("zss_rclk_load 3 10", "zss_rclk_load 9 10"),
                 REPORT.replace("zss_rclk_load 3 10", "zss_rclk_load 3 0")):
        with pytest.raises(flow.FlowError):
            flow.parse_report(text)


def test_report_unconstrained_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_report(REPORT.replace("fast setup 480", "fast setup 1e+30"))


def test_derate_both_kinds():
    assert flow.parse_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == \
        pytest.approx(5.0)


def test_derate_takes_the_least_in_either_order():
    lines = ["set_timing_derate -early -cell_delay 0.9000", "set_timing_derate -late -net_delay 1.1000",
             "set_timing_derate -early -net_delay 0.9700", "set_timing_derate -late -cell_delay 1.0400"]
    assert flow.parse_derate("\n".join(lines)) == pytest.approx(3.0)
    assert flow.parse_derate("\n".join(reversed(lines))) == pytest.approx(3.0)


def test_derate_later_line_wins():
    lines = ["set_timing_derate -early 0.9000", "set_timing_derate -late 1.1000",
             "set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]
    assert flow.parse_derate("\n".join(lines)) == pytest.approx(5.0)


def test_derate_absent_or_one_sided_is_zero():
    assert flow.parse_derate("create_clock -name wclk -period 2000\n") == 0.0
    assert flow.parse_derate("set_timing_derate -late 1.0500\n") == 0.0


def test_derate_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_derate("set_timing_derate -early\n")
    with pytest.raises(flow.FlowError):
        flow.parse_derate("set_timing_derate -late one\n")
    with pytest.raises(flow.FlowError):
        flow.parse_derate("set_timing_derate -late -rise 1.05\n")


def test_violations_last_iteration():
    log = "[INFO DRT-0199]   Number of violations = 214.\n...\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.count_violations(log) == 0
    assert flow.count_violations(log.replace("= 0.", "= 3.")) == 3


def test_violations_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.count_violations("[INFO DRT-0194] Start detail routing.\n")


CHECK = """\
[WARNING STA-1212] a library warning before the check
zss_check_begin
Warning: There are 4 input ports missing set_input_delay.
  rd_q[32]
  rd_q[33]
  rd_q[34]
  rd_q[35]
Warning: There is 1 unconstrained endpoint.
  lane[8].gather.history[20]$_DFF_PP0_/D
zss_check_end
"""


def test_untimed_sums_every_warning():
    assert flow.count_untimed(CHECK) == 5


def test_untimed_clean_check_is_zero():
    assert flow.count_untimed("zss_check_begin\nzss_check_end\n") == 0


def test_untimed_unfinished_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.count_untimed(CHECK.replace("zss_check_end\n", ""))
    with pytest.raises(flow.FlowError):
        flow.count_untimed("no check here\n")
    with pytest.raises(flow.FlowError):
        flow.count_untimed(CHECK.replace("There is 1", "There is one"))
    with pytest.raises(flow.FlowError):
        flow.count_untimed(CHECK.replace("zss_check_end", "Error: STA-0400 read_sdc failed\nzss_check_end"))


STAGE_LOG = """\
[INFO DRT-0199]   Number of violations = 0.
Elapsed time: 12:03.50[h:]min:sec. CPU time: user 2710.25 sys 14.75 (376%). Peak memory: 6012448KB.
"""


def test_stage_cpu_adds_user_and_system():
    assert flow.stage_cpu(STAGE_LOG) == pytest.approx(2725.0)


def test_stage_cpu_adds_every_timed_step():
    assert flow.stage_cpu(STAGE_LOG + STAGE_LOG.replace("2710.25", "10.25")) == pytest.approx(2750.0)


def test_stage_cpu_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.stage_cpu("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.stage_cpu(STAGE_LOG.replace("user 2710.25", "user ?"))


def test_threads_from_the_environment(monkeypatch):
    monkeypatch.setenv("NUM_CORES", "6")
    monkeypatch.setenv("FLOW_HOME", "/opt/orfs/flow")
    assert flow.thread_count() == 6
    assert "NUM_CORES=6" in flow.make_command(Path("/tmp/work"))


def test_threads_default_to_every_core(monkeypatch):
    monkeypatch.delenv("NUM_CORES", raising=False)
    monkeypatch.setattr(flow.os, "cpu_count", lambda: 8)
    assert flow.thread_count() == 8


@pytest.mark.parametrize("value", ["0", "four", "-2"])
def test_threads_garbled_fails(monkeypatch, value):
    monkeypatch.setenv("NUM_CORES", value)
    with pytest.raises(flow.FlowError):
        flow.thread_count()
