import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "bias_startup.py"
SPEC = importlib.util.spec_from_file_location("bias_startup_bench", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
STEP = 0.5e-12


def table(pbias_final=0.43, pbias_start=0.7, settle_at=2e-9, enable_at=0.3e-9, kick=2e-9,
          reference=8e-6, stop=10e-9):
    """A start-up record: pbias steps from PBIAS_START to PBIAS_FINAL at SETTLE_AT."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    pbias = np.where(time < settle_at, pbias_start, pbias_final)
    return {"time": time,
            "v(en)": np.where(time < enable_at, 0.0, VDD),
            "v(pbias)": pbias,
            "v(nbias)": np.full(time.size, 0.45),
            "v(xbias.sup)": np.zeros(time.size),
            "@n.xbias.nkick[ids]": np.full(time.size, -kick),
            "@n.xbias.npreference[ids]": np.full(time.size, -reference)}


def test_summary_known_answers():
    case = bench.summary(table(), VDD, 0.1e-9)
    assert case["pbias"] == pytest.approx(0.43)
    assert case["nbias"] == pytest.approx(0.45)
    assert case["drift"] == pytest.approx(0.0, abs=1e-12)
    assert case["kick"] == pytest.approx(2e-9)
    assert case["reference"] == pytest.approx(8e-6)
    # the one-period mean reaches 1 % of the gate drive one lck period after the step
    expected = 2e-9 + bench.CLOCK_PERIOD * (1 - 0.01 * (VDD - 0.43) / 0.27) - 0.3e-9
    assert case["settle"] == pytest.approx(expected, abs=2 * STEP)


def test_summary_settles_from_the_later_of_en_and_the_ramp():
    early_enable = bench.summary(table(enable_at=0.2e-9), VDD, 1.0e-9)
    late_enable = bench.summary(table(enable_at=1.0e-9), VDD, 0.2e-9)
    assert early_enable["settle"] == pytest.approx(late_enable["settle"], abs=2 * STEP)
    later = bench.summary(table(enable_at=0.5e-9), VDD, 0.1e-9)
    assert later["settle"] - early_enable["settle"] == pytest.approx(0.5e-9, abs=2 * STEP)


def test_summary_sees_a_late_drift():
    record = table(settle_at=9.5e-9)
    case = bench.summary(record, VDD, 0.1e-9)
    assert case["drift"] < -0.1


def test_summary_without_an_enable_fails():
    record = table()
    record["v(en)"] = np.zeros(record["time"].size)
    with pytest.raises(ValueError):
        bench.summary(record, VDD, 0.1e-9)


def test_summary_with_a_missing_probe_fails():
    record = table()
    del record["@n.xbias.nkick[ids]"]
    with pytest.raises(KeyError):
        bench.summary(record, VDD, 0.1e-9)


def running_case(**changes):
    case = {"pbias": 0.43, "nbias": 0.45, "drift": 0.0, "settle": 1.8e-9, "kick": 2e-9,
            "reference": 8e-6, "sup": 0.0}
    case.update(changes)
    return case


def test_problems_none_in_the_running_state():
    assert bench.problems(running_case(), running_case()) == []


def test_problems_each_reason():
    assert len(bench.problems(running_case(drift=1e-3))) == 1
    assert len(bench.problems(running_case(drift=-1e-3))) == 1
    assert bench.problems(running_case(drift=0.4e-3)) == []
    assert len(bench.problems(running_case(kick=0.1e-6))) == 1
    assert bench.problems(running_case(kick=0.07e-6)) == []
    assert len(bench.problems(running_case(settle=math.nan))) == 1


def test_problems_state_against_the_running_one_in_both_orders():
    low, high = running_case(pbias=0.41), running_case(pbias=0.57)
    assert len(bench.problems(high, low)) == 1
    assert len(bench.problems(low, high)) == 1
    assert bench.problems(running_case(pbias=0.4315), running_case(pbias=0.43)) == []
