import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import flow_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# router violations

def test_clean_route_counts_the_last_pass():
    # earlier passes of the same run left 25 and 15
    assert flow_bench.route_violations(case("flow_route_clean.log"), case("flow_route_clean.rpt")) == 0


def test_route_left_with_violations():
    # stopped after two passes, 25 then 17
    assert flow_bench.route_violations(case("flow_route_left.log"), case("flow_route_left.rpt")) == 17


def test_route_report_that_disagrees_with_the_log_fails():
    report = case("flow_route_left.rpt")
    half = "".join(report.splitlines(keepends=True)[:27])
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(case("flow_route_left.log"), half)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(case("flow_route_clean.log"), report)


def test_route_log_without_a_count_fails():
    log = "".join(line for line in case("flow_route_clean.log").splitlines(keepends=True)
                  if "DRT-0199" not in line)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(log, "")


def test_garbled_route_report_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(case("flow_route_clean.log"), "violation\n\tbbox = (1, 2)\n")


# timing sessions

def test_corner_timing_known_answer():
    figures = flow_bench.corner_timing(case("flow_sta_fast.log"))
    assert figures["setup_slack_ns"] == pytest.approx(4.4326, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1429, abs=1e-4)
    assert figures["cells"] == 96
    assert figures["die_width_um"] == pytest.approx(100.0)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    timing = {corner: flow_bench.corner_timing(case(f"flow_sta_{corner}.log")) for corner in order}
    setup = flow_bench.worst({corner: figures["setup_slack_ns"] for corner, figures in timing.items()})
    hold = flow_bench.worst({corner: figures["hold_slack_ns"] for corner, figures in timing.items()})
    assert setup == (pytest.approx(3.5832, abs=1e-4), "slow")
    assert hold == (pytest.approx(0.1429, abs=1e-4), "fast")


@pytest.mark.parametrize("values, expected", [({"slow": -0.2, "fast": 0.1}, (-0.2, "slow")),
                                              ({"slow": 0.1, "fast": -0.2}, (-0.2, "fast"))])
def test_worst_takes_the_negative_slack(values, expected):
    assert flow_bench.worst(values) == expected


def test_worst_of_no_corner_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst({})


def test_unconstrained_endpoints_fail():
    # the outputs' delays were left out, and the slacks alone do not show it
    with pytest.raises(flow_bench.FlowError, match="unconstrained"):
        flow_bench.corner_timing(case("flow_sta_unconstrained.log"))


def test_truncated_timing_log_fails():
    with pytest.raises(flow_bench.FlowError, match="no value"):
        flow_bench.corner_timing(case("flow_sta_truncated.log"))


@pytest.mark.parametrize("setup", ["-nan", "INF", "1000000015047466219876688855040.0000", "4.43ns"])
def test_garbled_or_infinite_slack_fails(setup):
    text = case("flow_sta_fast.log").replace("setup_slack_ns = 4.4326", f"setup_slack_ns = {setup}")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_timing(text)


def test_slack_printed_twice_fails():
    text = case("flow_sta_fast.log") + "hold_slack_ns = 0.5000\n"
    with pytest.raises(flow_bench.FlowError, match="twice"):
        flow_bench.corner_timing(text)


# run folder

def test_run_folder_outside_build_is_refused(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(flow_bench.ROOT / "flow"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.work_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(flow_bench.ROOT / "build" / "flow_sim"))
    assert flow_bench.work_folder() == flow_bench.ROOT / "build" / "flow_sim"
