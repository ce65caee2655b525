"""Tests of the logic bench's result reading and its tool runner."""

from pathlib import Path

import pytest

from colfold.logic import BenchError, failures_of, quiet, run

CASES = Path(__file__).parent / "cases"


def lines_of(name):
    """Lines of a bench log in tests/cases."""
    return (CASES / name).read_text().splitlines()


def test_passing_bench_has_no_failure():
    assert failures_of(lines_of("logic_bench_pass.txt")) == 0


def test_failed_check_is_counted():
    assert failures_of(lines_of("logic_bench_fail.txt")) == 1


def test_totals_that_disagree_with_the_checks_fail():
    with pytest.raises(BenchError, match="disagree"):
        failures_of(lines_of("logic_bench_totals_disagree.txt"))


def test_truncated_bench_fails():
    with pytest.raises(BenchError, match="no checks and failures totals"):
        failures_of(lines_of("logic_bench_truncated.txt"))


def test_missing_tool_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot start"):
        run(["colfold_no_such_tool"], tmp_path, "tool.log", quiet)


def test_failing_tool_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 1"):
        run(["false"], tmp_path, "tool.log", quiet)
