import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import icarus_run  # noqa: E402
import sequencer_flow  # noqa: E402
import sequencer_reset  # noqa: E402
import sequencer_tb  # noqa: E402
from icarus_run import BenchError  # noqa: E402
from sequencer_flow import FlowError  # noqa: E402

# SUMMARY LINE

def test_summary_reads_its_counts():
    assert icarus_run.summary("x\nsummary checks=80 failures=2\n", ["checks", "failures"]) == {"checks": 80, "failures": 2}


@pytest.mark.parametrize("text", [
    "",
    "check pass a\n",
    "summary checks=80\n",
    "summary failures=2 checks=80\n",
    "summary checks=80 failures=-2\n",
    "summary checks=80 failures=2x\n",
    "summary checks=80 failures=2\nsummary checks=80 failures=2\n",
])
def test_summary_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(BenchError):
        icarus_run.summary(text, ["checks", "failures"])


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError):
        icarus_run.simulate("none", [tmp_path / "absent.sv"], "absent", tmp_path)


# SEQUENCER BENCH

TB_OUTPUT = """\
sequencer BIAS_CYCLES 8 SETTLE_CYCLES 6
check pass start_power_down
check pass release_1ns_sync
check FAIL release_1ns_settle_cycles ready rose 1 times, 5 cycles after rst fell, parameter 6
check pass release_1ns_ready_in_band
summary checks=4 failures=1
benches/sequencer_tb.sv:277: $finish called at 596007500 (1ps)
"""


def test_bench_output_is_read():
    checks, failed = sequencer_tb.results(TB_OUTPUT)
    assert checks == 4
    assert failed == [("release_1ns_settle_cycles", "ready rose 1 times, 5 cycles after rst fell, parameter 6")]


def test_passing_bench_has_no_failures():
    text = TB_OUTPUT.replace("check FAIL release_1ns_settle_cycles ready rose 1 times, 5 cycles after rst fell, parameter 6",
                             "check pass release_1ns_settle_cycles").replace("failures=1", "failures=0")
    assert sequencer_tb.results(text) == (4, [])


@pytest.mark.parametrize("case", [
    "cut short", "counts absent", "no checks", "a check lost", "a failure lost", "garbled check", "name twice",
])
def test_bench_output_that_does_not_add_up_fails(case):
    text = {
        "cut short": TB_OUTPUT[: TB_OUTPUT.index("summary")],
        "counts absent": TB_OUTPUT.replace("summary checks=4 failures=1\n", ""),
        "no checks": "summary checks=0 failures=0\n",
        "a check lost": TB_OUTPUT.replace("check pass release_1ns_sync\n", ""),
        "a failure lost": TB_OUTPUT.replace("failures=1", "failures=0"),
        "garbled check": TB_OUTPUT.replace("check pass release_1ns_sync", "check passed release_1ns_sync"),
        "name twice": TB_OUTPUT.replace("release_1ns_sync", "start_power_down"),
    }[case]
    with pytest.raises(BenchError):
        sequencer_tb.results(text)


# Recorded from scripts/sequencer_tb.py on the clean logic and with
# tests/faults/early_ready.patch applied.

def test_recorded_bench_output_is_read():
    assert sequencer_tb.results((CASES / "sequencer_tb.log").read_text()) == (80, [])


def test_recorded_fault_output_lists_the_settle_counts():
    checks, failed = sequencer_tb.results((CASES / "sequencer_tb_early_ready.log").read_text())
    assert checks == 80
    assert len(failed) == 12
    assert all(name.endswith("_settle_cycles") and "5 cycles after rst fell, parameter 6" in detail for name, detail in failed)


# RESET TEST

RESET_OUTPUT = """\
unknown 4131000 rstn_seq x
unknown 4131000 en_seq x
summary samples=5640 unknown=2
"""


def test_reset_output_is_read():
    assert sequencer_reset.unknown_outputs(RESET_OUTPUT) == (5640, 2)


@pytest.mark.parametrize("text", [
    RESET_OUTPUT.replace("unknown=2", "unknown=1"),
    RESET_OUTPUT.replace("unknown 4131000 en_seq x\n", ""),
    RESET_OUTPUT.replace("en_seq x", "en_seq"),
    RESET_OUTPUT.replace("samples=5640", "samples=0"),
    RESET_OUTPUT[: RESET_OUTPUT.index("summary")],
])
def test_reset_output_that_does_not_add_up_fails(text):
    with pytest.raises(BenchError):
        sequencer_reset.unknown_outputs(text)


def test_clean_reset_has_no_unknowns():
    assert sequencer_reset.unknown_outputs("summary samples=5640 unknown=0\n") == (5640, 0)


# FLOW
# The timing log and the routing metrics were recorded from a run of
# scripts/sequencer_flow.py.

STA_LOG = (CASES / "sequencer_flow_sta_slow.log").read_text()
ROUTE_METRICS = (CASES / "sequencer_flow_route.json").read_text()


def test_timing_log_is_read():
    assert sequencer_flow.slack(STA_LOG) == {"setup_slack_ns": 299.3038, "hold_slack_ns": 0.3322}


def test_negative_slack_is_read_with_its_sign():
    text = STA_LOG.replace("hold_slack_ns 0.3322", "hold_slack_ns -0.0450")
    assert sequencer_flow.slack(text)["hold_slack_ns"] == -0.045


@pytest.mark.parametrize("case", ["no check_setup", "unconstrained", "no hold", "hold twice", "not a number", "empty"])
def test_timing_log_that_is_incomplete_fails(case):
    text = {
        "no check_setup": STA_LOG.replace("check_setup begin\n", ""),
        "unconstrained": STA_LOG.replace("check_setup begin\n", "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n"),
        "no hold": STA_LOG.replace("hold_slack_ns 0.3322\n", ""),
        "hold twice": STA_LOG.replace("hold_slack_ns 0.3322\n", "hold_slack_ns 0.3322\nhold_slack_ns 0.1\n"),
        "not a number": STA_LOG.replace("hold_slack_ns 0.3322", "hold_slack_ns INF"),
        "empty": "",
    }[case]
    with pytest.raises(FlowError):
        sequencer_flow.slack(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_taken_in_either_order(order):
    figures = {"slow": {"setup_slack_ns": 299.3, "hold_slack_ns": 0.33},
               "fast": {"setup_slack_ns": 299.7, "hold_slack_ns": 0.11}}
    result = sequencer_flow.worst({corner: figures[corner] for corner in order})
    assert result == {"setup_slack_ns": (299.3, "slow"), "hold_slack_ns": (0.11, "fast")}


def test_no_corner_fails():
    with pytest.raises(FlowError):
        sequencer_flow.worst({})


def test_routing_metrics_are_read():
    assert sequencer_flow.route_violations(ROUTE_METRICS, "") == (0, 0)


def test_routing_violations_are_counted():
    metrics = ROUTE_METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2')
    report = "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal2.Spacing\n\tsrcs: net3\n"
    assert sequencer_flow.route_violations(metrics, report) == (2, 0)


@pytest.mark.parametrize("case", ["garbled", "no count", "report disagrees", "not a count"])
def test_routing_metrics_that_do_not_add_up_fail(case):
    metrics, report = {
        "garbled": (ROUTE_METRICS[:200], ""),
        "no count": (ROUTE_METRICS.replace('"detailedroute__route__drc_errors": 0,', ""), ""),
        "report disagrees": (ROUTE_METRICS, "violation type: Short\n"),
        "not a count": (ROUTE_METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"'), ""),
    }[case]
    with pytest.raises(FlowError):
        sequencer_flow.route_violations(metrics, report)


@pytest.mark.parametrize("home", [None, "/nonexistent/flow"])
def test_missing_flow_fails(monkeypatch, home):
    if home is None:
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", home)
    with pytest.raises(FlowError):
        sequencer_flow.flow_home()
