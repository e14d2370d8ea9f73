import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import logic_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCH = ["checks", "failures"]
RESET = ["reset_samples", "unknown_outputs"]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# counts

def test_clean_run_reads_zero_failures():
    assert logic_bench.read_counts(case("logic_bench_pass.log"), BENCH) == {"checks": 46928, "failures": 0}


def test_failures_are_read_as_printed():
    text = case("logic_bench_fail.log")
    counts = logic_bench.read_counts(text, BENCH)
    assert counts == {"checks": 1204, "failures": 3}
    assert len(logic_bench.findings(text, counts, "failures")) == 3


def test_unknown_outputs_are_read_with_their_lines():
    text = case("logic_reset_unknown.log")
    counts = logic_bench.read_counts(text, RESET)
    assert counts == {"reset_samples": 2285, "unknown_outputs": 2}
    lines = logic_bench.findings(text, counts, "unknown_outputs")
    assert lines[0].startswith("UNKNOWN bias_en") and lines[1].startswith("UNKNOWN ready")


def test_a_missing_count_is_never_zero():
    with pytest.raises(logic_bench.LogicError, match="no count for failures"):
        logic_bench.read_counts(case("logic_bench_truncated.log"), BENCH)


def test_a_garbled_count_fails():
    with pytest.raises(logic_bench.LogicError, match="not a count"):
        logic_bench.read_counts(case("logic_bench_garbled.log"), BENCH)


@pytest.mark.parametrize("value", ["-1", "", "2.5", "nan"])
def test_counts_must_be_whole_numbers(value):
    with pytest.raises(logic_bench.LogicError):
        logic_bench.read_counts(f"checks = 10\nfailures = {value}\n", BENCH)


def test_a_count_printed_twice_fails():
    with pytest.raises(logic_bench.LogicError, match="twice"):
        logic_bench.read_counts(case("logic_bench_twice.log"), BENCH)


def test_a_bench_that_checked_nothing_fails():
    with pytest.raises(logic_bench.LogicError, match="nothing was looked at"):
        logic_bench.read_counts("checks = 0\nfailures = 0\n", BENCH)


def test_finding_lines_must_match_the_count():
    text = case("logic_bench_fail.log")
    with pytest.raises(logic_bench.LogicError, match="3 lines"):
        logic_bench.findings(text, {"failures": 2}, "failures")
    with pytest.raises(logic_bench.LogicError, match="0 lines"):
        logic_bench.findings(case("logic_bench_pass.log"), {"failures": 1}, "failures")


# simulator

def test_simulator_errors_are_found():
    assert logic_bench.simulator_errors(case("logic_vvp_error.log"))
    assert not logic_bench.simulator_errors(case("logic_bench_fail.log"))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1


def test_a_testbench_that_does_not_compile_fails(tmp_path):
    with pytest.raises(logic_bench.LogicError, match="iverilog"):
        logic_bench.simulate("missing_tb", ["tests/cases/logic_bench_pass.log"], str(tmp_path))
