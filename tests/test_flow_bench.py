"""Known answers of the flow bench's report reading."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def case(name):
    return bench.read_report(CASES / name)


def test_slacks_setup_then_hold():
    assert bench.worst_slacks(case("timing_slow.txt")) == (-12.34, 48.5)


def test_gate_slacks():
    assert bench.worst_slacks(case("gate.txt"), "worst data slack") == (-1338.25, 31.4)
    with pytest.raises(SystemExit):
        bench.worst_slacks(case("timing_slow.txt"), "worst data slack")


def test_garbled_or_repeated_slack_fails():
    with pytest.raises(SystemExit):
        bench.worst_slacks(case("timing_garbled.txt"))
    with pytest.raises(SystemExit):
        bench.worst_slacks(case("timing_repeated.txt"))


def test_missing_report_fails():
    with pytest.raises(SystemExit):
        bench.read_report(CASES / "no_such_report.txt")


def test_unconstrained_count():
    assert bench.keyed_value(case("timing_slow.txt"), "unconstrained endpoints", int) == 2
    with pytest.raises(SystemExit):
        bench.keyed_value("unconstrained endpoints 1.5\n", "unconstrained endpoints", int)


def test_derate_from_arrivals():
    assert bench.derate_pct(case("timing_slow.txt")) == pytest.approx(5.0)
    # the other way round reads as a speed-up, not as a derate of 5 %
    swapped = "derated arrival 700.000 from a/CLK to b/D\nplain arrival 735.000\n"
    assert bench.derate_pct(swapped) == pytest.approx(-4.762, abs=1e-3)
    with pytest.raises(SystemExit):
        bench.derate_pct("plain arrival 700.000\n")


def test_routing_violations_apart():
    assert bench.routing_violations(case("checks.txt")) == (2, 1, 3)


def test_garbled_or_missing_check_fails():
    with pytest.raises(SystemExit):
        bench.routing_violations(case("checks_garbled.txt"))
    with pytest.raises(SystemExit):
        bench.routing_violations(case("checks.txt").replace("router drc markers 2\n", ""))
    with pytest.raises(SystemExit):
        bench.routing_violations(case("checks.txt").replace("signal nets 4410", "signal nets 0"))
