"""Known answers of the logic bench's lane stand-in and result reading."""

import importlib.util
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from xml.etree.ElementTree import ParseError

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import lane_standin  # noqa: E402
import sweep_trace  # noqa: E402
from lane_standin import Lane, calibration_verdicts, drawn_offsets, lane_activity  # noqa: E402
from lane_standin import load_parameters  # noqa: E402
from readslice import prbs  # noqa: E402

SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TOML = """
[tt]
fixed_delay_ps = 0.0
code_step_ps = 0.78125
eye_width_ui = 0.5
held_eye_mv = 90.0
trim_step_mv = 4.0
trim_range_mv = 60.0
"""


def write(tmp_path, text):
    path = tmp_path / "lane_parameters.toml"
    path.write_text(text)
    return path


def lane(tmp_path, **changes):
    values = load_parameters("tt", write(tmp_path, TOML))
    values.update(changes)
    return Lane(values, offsets_mv=(10.0, -10.0, 0.5, -130.0))


def test_project_parameters_read_at_every_corner():
    for corner in ("tt", "ss", "ff"):
        assert lane_standin.parameters_file(corner) == ROOT / "model" / "lane_parameters" / f"{corner}.toml"
        values = load_parameters(corner)
        assert set(values) == set(lane_standin.KEYS)


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_standin, "PARAMETERS", tmp_path)
    with pytest.raises(FileNotFoundError):
        load_parameters("tt")


def test_missing_key_fails(tmp_path):
    with pytest.raises(KeyError, match="trim_step_mv"):
        load_parameters("tt", write(tmp_path, TOML.replace("trim_step_mv = 4.0\n", "")))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(KeyError, match="ss"):
        load_parameters("ss", write(tmp_path, TOML))


def test_garbled_parameters_fail(tmp_path):
    with pytest.raises(ValueError):
        load_parameters("tt", write(tmp_path, TOML.replace("= 0.5", "= 'half'")))
    with pytest.raises(tomllib.TOMLDecodeError):
        load_parameters("tt", write(tmp_path, TOML.replace("= 0.5", "= ")))


def test_lane_centres_on_lowest_run_within_tolerance(tmp_path):
    model = lane(tmp_path)
    assert model.runs() == [(0, 26), (75, 51), (175, 51)]
    assert model.centre() == 100
    # the later run wider by the tolerance, then by one code more
    model.closed = frozenset(range(122, 126))
    assert model.runs() == [(0, 26), (75, 47), (175, 51)]
    assert model.centre() == 98 and model.rotation() == 1
    model.closed = frozenset(range(121, 126))
    assert model.centre() == 200 and model.rotation() == 2
    model.closed = frozenset(range(0, 256))
    assert model.runs() == [] and model.centre() is None and model.rotation() is None


def test_strobe_path_known_answers(tmp_path):
    model = lane(tmp_path)
    # 100 codes are one UI
    assert model.delay_ps(100) == pytest.approx(78.125)
    assert model.first_bit(149) == 1 and model.first_bit(151) == 2
    assert model.phase_ui(120) == pytest.approx(0.2)
    assert model.passes(125) and not model.passes(126)
    assert model.centre() == 100
    assert model.rotation() == 1


def test_half_rate_doubles_ui_and_step(tmp_path):
    values = load_parameters("tt", write(tmp_path, TOML))
    values["fixed_delay_ps"] = 50.0
    full, half = Lane(values), Lane(values, half=True)
    assert half.ui_ps == 2 * full.ui_ps
    assert half.delay_ps(10) - half.delay_ps(0) == pytest.approx(2 * (full.delay_ps(10) - 50.0))
    assert half.delay_ps(0) == full.delay_ps(0) == 50.0


def test_sent_bits_preamble_then_prbs7(tmp_path):
    model = lane(tmp_path)
    pattern = prbs.prbs7(200)
    assert [model.sent(index) for index in range(32)] == [0] * 32
    assert [model.sent(32 + index) for index in range(200)] == list(pattern)


def test_received_bits_follow_first_bit_and_error_share(tmp_path):
    model = lane(tmp_path)
    assert [model.received(index, 100) for index in range(64)] == \
        [model.sent(1 + index) for index in range(64)]
    flipped = sum(model.received(index, 150) != model.sent(model.first_bit(150) + index)
                  for index in range(4096))
    assert 0.2 * 4096 < flipped < 0.3 * 4096


def test_trim_sign_and_range(tmp_path):
    model = lane(tmp_path)
    assert model.residual_mv(0, 1, 2) == pytest.approx(2.0)
    assert model.residual_mv(0, 0, 2) == pytest.approx(18.0)
    assert model.residual_mv(1, 0, 2) == pytest.approx(-2.0)
    assert model.cal_decision(2, 0, 0, 0.0) == 1
    assert model.cal_decision(2, 0, 0, -0.6) == 0
    assert model.beyond_range(3) and not model.beyond_range(1)
    with pytest.raises(ValueError):
        model.trim_mv(0, 32)


def test_trim_held_at_the_range(tmp_path):
    model = lane(tmp_path)
    assert model.reach_mv() == pytest.approx(60.0)
    assert model.trim_mv(0, 14) == pytest.approx(56.0)
    assert model.trim_mv(0, 15) == pytest.approx(60.0)
    assert model.trim_mv(1, 31) == pytest.approx(-60.0)
    # 31 steps short of the range set the largest trim
    short = lane(tmp_path, trim_step_mv=1.5)
    assert short.reach_mv() == pytest.approx(46.5)
    assert short.trim_mv(1, 31) == pytest.approx(-46.5)
    assert short.beyond_range(3) and not short.beyond_range(0)


def test_near_the_largest_trim_both_signs(tmp_path):
    model = lane(tmp_path)
    model.offsets_mv = (61.0, -58.0, 64.0, -56.9)
    assert [model.near_reach(path, 3.0) for path in range(4)] == [True, True, False, False]
    assert [model.beyond_range(path) for path in range(4)] == [True, False, True, False]


def test_lane_activity_from_the_pins():
    # (cal, local_clock, strobe stopped): windows, pad
    answers = {
        (0, 0, False): (True, "data"),
        (0, 0, True): (False, "data"),
        (1, 1, False): (True, "vref"),
        (1, 1, True): (True, "vref"),
        (1, 0, False): (False, "vref"),
        (0, 1, False): (True, "idle"),
        (0, 1, True): (True, "idle"),
    }
    for pins, answer in answers.items():
        assert lane_activity(*pins) == answer, pins


def test_drawn_offsets_fixed_seed_and_sigma():
    assert drawn_offsets(1) == pytest.approx((5.184, 12.324, 4.957, -19.547), abs=1e-3)
    assert drawn_offsets(1) == drawn_offsets(1) != drawn_offsets(2)
    values = np.concatenate([drawn_offsets(seed) for seed in range(500)])
    assert np.std(values) == pytest.approx(15.0, rel=0.06)
    assert abs(np.mean(values)) < 1.5


def verdicts_lane(tmp_path, offsets):
    model = lane(tmp_path)
    model.offsets_mv = offsets
    return model


def test_calibration_verdicts_known_answers(tmp_path):
    model = verdicts_lane(tmp_path, (10.0, -10.0, 0.5, -130.0))
    good = [(1, 2), (0, 2), (0, 0), (0, 31)]
    misses, residuals, expected = calibration_verdicts(model, 0b1000, good, 3.0)
    assert misses == [] and expected == 0b1000
    assert residuals == pytest.approx([2.0, -2.0, 0.5, -70.0])
    # a swapped sign, 10 mV left, flags on the wrong path, the beyond path's sign
    cases = {
        "sign": ([(0, 2), (0, 2), (0, 0), (0, 31)], 0b1000, ["path 0"]),
        "untrimmed": ([(1, 2), (0, 0), (0, 0), (0, 31)], 0b1000, ["path 1"]),
        "order": (good, 0b0001, ["path 0", "path 3"]),
        "unflagged": (good, 0b0000, ["path 3"]),
        "beyond sign": ([(1, 2), (0, 2), (0, 0), (1, 31)], 0b1000, ["path 3"]),
    }
    for name, (trims, flags, paths) in cases.items():
        misses, _, _ = calibration_verdicts(model, flags, trims, 3.0)
        assert [miss.split(" offset")[0] for miss in misses] == paths, name


def test_calibration_verdicts_step_edge(tmp_path):
    # one step (4 mV) and the 3 mV that the noise decides
    model = verdicts_lane(tmp_path, (6.9, -7.2, 10.8, -11.1))
    trims = [(0, 0), (0, 0), (1, 1), (0, 1)]
    misses, _, _ = calibration_verdicts(model, 0, trims, 3.0)
    assert [miss.split(" offset")[0] for miss in misses] == ["path 1", "path 3"]


def test_calibration_verdicts_near_the_largest_trim(tmp_path):
    model = verdicts_lane(tmp_path, (61.0, -58.0, 10.0, -10.0))
    flagged = [(1, 31), (0, 31), (1, 2), (0, 2)]
    misses, _, expected = calibration_verdicts(model, 0b0011, flagged, 3.0)
    assert misses == [] and expected == 0b0011
    trimmed = [(1, 15), (0, 14), (1, 2), (0, 2)]
    misses, _, expected = calibration_verdicts(model, 0b0000, trimmed, 3.0)
    assert misses == [] and expected == 0
    # neither: flagged at a code short of 31
    misses, _, _ = calibration_verdicts(model, 0b0001, [(1, 10), (0, 14), (1, 2), (0, 2)], 3.0)
    assert len(misses) == 1 and misses[0].startswith("path 0")
    # without the margin the same draws must end as the range says
    misses, _, expected = calibration_verdicts(model, 0b0000, trimmed, 0.0)
    assert expected == 0b0001 and [miss.split(" offset")[0] for miss in misses] == ["path 0"]


def test_calibration_verdicts_garbled_input(tmp_path):
    model = verdicts_lane(tmp_path, (10.0, -10.0, 0.5, -130.0))
    with pytest.raises(ValueError):
        calibration_verdicts(model, 0, [(0, 0)] * 3, 3.0)
    with pytest.raises(ValueError):
        calibration_verdicts(model, 0, [(0, 0), (0, 0), (0, 0), (0, 32)], 3.0)


def test_case_results_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="train_tt"/>'
                    '<testcase name="train_ss"><failure message="rotation"/></testcase>'
                    '</testsuite></testsuites>')
    ran, passed = bench.case_results(path)
    assert ran == {"train_tt", "train_ss"}
    assert passed == {"train_tt"}


def test_skipped_case_did_not_run(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="train_tt"/>'
                    '<testcase name="train_ff"><skipped/></testcase>'
                    '</testsuite></testsuites>')
    assert bench.case_results(path) == ({"train_tt"}, {"train_tt"})


def test_verdicts_count_the_cases_that_ran():
    expected = ["train_tt", "train_ss", "train_ff", "reset_outputs"]
    rows, cases, failures = bench.verdicts(expected, {"train_tt", "train_ss", "reset_outputs"},
                                           {"train_tt", "reset_outputs"})
    assert rows == {"train_tt": "pass", "train_ss": "FAIL", "train_ff": "FAIL (did not run)",
                    "reset_outputs": "pass"}
    assert (cases, failures) == (3, 2)
    # the reset test did not run
    rows, cases, failures = bench.verdicts(expected, {"train_tt", "train_ss", "train_ff"},
                                           {"train_tt", "train_ss", "train_ff"})
    assert rows["reset_outputs"] == "FAIL (did not run)"
    assert (cases, failures) == (3, 1)
    # a case that ran unasked is counted and judged
    rows, cases, failures = bench.verdicts(["train_tt"], {"train_tt", "rate_change"}, {"train_tt"})
    assert list(rows) == ["train_tt", "rate_change"]
    assert (cases, failures) == (2, 1)
    assert bench.verdicts(expected, set(), set())[1:] == (0, 4)


def test_case_results_missing_or_garbled_fail(tmp_path):
    with pytest.raises(SystemExit):
        bench.case_results(tmp_path / "none.xml")
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite")
    with pytest.raises(ParseError):
        bench.case_results(path)
    path.write_text('<testsuites><testsuite name="all"><testcase/></testsuite></testsuites>')
    with pytest.raises(SystemExit, match="without a name"):
        bench.case_results(path)


def sweep_rows(outcomes, chosen=None):
    """Rows as the sequencer gives them: P pass, F fail, T timeout."""
    rows, start, length = [], 0, 0
    names = {"P": "pass", "F": "fail", "T": "timeout"}
    for code, letter in enumerate(outcomes):
        if letter == "P":
            start = code if length == 0 else start
            length += 1
        else:
            length = 0
        rows.append({"code": code, "dwell": names[letter], "run_start": start,
                     "run_length": length, "chosen": int(code == chosen)})
    return rows


def test_trace_file_round_trip(tmp_path):
    rows = sweep_rows("FPPTP", chosen=1)
    path = tmp_path / "trace.csv"
    sweep_trace.write_trace(path, rows)
    assert path.read_text().splitlines()[:3] == [
        "code,dwell,run_start,run_length,chosen", "0,fail,0,0,0", "1,pass,1,1,1"]
    assert sweep_trace.read_trace(path) == rows
    assert sweep_trace.chosen_code(rows) == 1


def test_trace_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep_trace.read_trace(tmp_path / "none.csv")
    header = "code,dwell,run_start,run_length,chosen\n"
    garbled = {
        "dwell": header + "0,maybe,0,0,0\n",
        "number": header + "0,pass,0,one,0\n",
        "column": "code,dwell,run_start,run_length\n0,pass,0,1\n",
        "short row": header + "0,pass,0,1\n",
        "long row": header + "0,pass,0,1,0,9\n",
        "skipped code": header + "0,pass,0,1,0\n2,pass,0,2,0\n",
        "two chosen": header + "0,pass,0,1,1\n1,pass,0,2,1\n",
        "chosen flag": header + "0,pass,0,1,2\n",
        "empty": header,
        "nothing": "",
    }
    for name, text in garbled.items():
        path = tmp_path / f"{name}.csv"
        path.write_text(text)
        with pytest.raises(ValueError):
            sweep_trace.read_trace(path)


def test_passing_runs_and_widest_both_orders():
    rows = sweep_rows("PPFFPPPTP")
    assert sweep_trace.passing_runs(rows) == [(0, 2), (4, 3), (8, 1)]
    assert sweep_trace.code_runs([3, 4, 5, 9, 11, 12]) == [(3, 3), (9, 1), (11, 2)]
    assert sweep_trace.widest_run([(0, 2), (4, 3), (8, 1)]) == (4, 3)
    assert sweep_trace.widest_run([(0, 3), (4, 2)]) == (0, 3)
    assert sweep_trace.widest_run([(0, 2), (5, 2)]) == (0, 2)
    assert sweep_trace.widest_run([]) is None
    assert sweep_trace.passing_runs(sweep_rows("FTF")) == []


def test_centred_run_lowest_within_tolerance():
    # a single-pass rule that replaces only a run more than 4 codes wider takes 98 here
    assert sweep_trace.centred_run([(0, 90), (95, 94), (195, 98)]) == (95, 94)
    assert sweep_trace.centred_run([(0, 98), (100, 94), (200, 90)]) == (0, 98)
    assert sweep_trace.centred_run([(0, 94), (100, 98), (200, 90)]) == (0, 94)
    assert sweep_trace.centred_run([(0, 90), (100, 98), (200, 94)]) == (100, 98)
    # equal runs, then the later wider by 4 and by 5
    assert sweep_trace.centred_run([(10, 80), (110, 80)]) == (10, 80)
    assert sweep_trace.centred_run([(10, 80), (110, 84)]) == (10, 80)
    assert sweep_trace.centred_run([(10, 80), (110, 85)]) == (110, 85)
    assert sweep_trace.centred_run([(10, 85), (110, 80)]) == (10, 85)
    assert sweep_trace.centred_run([(10, 80), (110, 85)], tolerance=5) == (10, 80)
    assert sweep_trace.centred_run([(10, 80), (110, 85)], tolerance=0) == (110, 85)
    assert sweep_trace.centred_run([]) is None


def test_centre_of_odd_and_even_runs():
    assert sweep_trace.centre((79, 76)) == 116
    assert sweep_trace.centre((10, 5)) == 12
    assert sweep_trace.centre((10, 1)) == 10


def test_trace_agrees_with_sequencer():
    outcomes = "F" * 10 + "P" * 20 + "F" * 200 + "P" * 26
    rows = sweep_rows(outcomes, chosen=242)
    assert sweep_trace.trace_misses(rows, (230, 26), (230, 26), 242) == []
    # the earlier run within the tolerance of the later, wider one
    outcomes = "F" * 10 + "P" * 22 + "F" * 200 + "P" * 24
    rows = sweep_rows(outcomes, chosen=20)
    assert sweep_trace.trace_misses(rows, (232, 24), (10, 22), 20) == []


def test_trace_disagreements_found():
    outcomes = "F" * 10 + "P" * 20 + "F" * 200 + "P" * 26
    rows = sweep_rows(outcomes, chosen=242)
    assert any("chose code 19" in miss
               for miss in sweep_trace.trace_misses(rows, (230, 26), (230, 26), 19))
    assert any("widest run 10+20" in miss
               for miss in sweep_trace.trace_misses(rows, (10, 20), (230, 26), 242))
    assert any("centred on run 10+20" in miss
               for miss in sweep_trace.trace_misses(rows, (230, 26), (10, 20), 242))
    broken = [dict(row) for row in rows]
    broken[12]["run_length"] = 5
    assert any(miss.startswith("code 12:")
               for miss in sweep_trace.trace_misses(broken, (230, 26), (230, 26), 242))
    broken = [dict(row) for row in rows]
    broken[3]["run_length"] = 1
    assert any(miss.startswith("code 3: fail")
               for miss in sweep_trace.trace_misses(broken, (230, 26), (230, 26), 242))
    assert any("255 codes" in miss
               for miss in sweep_trace.trace_misses(rows[:-1], (230, 25), (230, 25), 242))
    assert "no passing code in the sweep" in sweep_trace.trace_misses(
        sweep_rows("F" * 256), (0, 0), (0, 0), 0)
    # the sequencer centred on the wider, later run
    outcomes = "F" * 10 + "P" * 22 + "F" * 200 + "P" * 24
    rows = sweep_rows(outcomes, chosen=243)
    misses = sweep_trace.trace_misses(rows, (232, 24), (232, 24), 243)
    assert any("lowest within 4 codes of the widest is 10+22" in miss for miss in misses)
    assert any("chose code 243" in miss for miss in misses)


def test_plot_size(tmp_path):
    from matplotlib import image
    path = tmp_path / "trace.png"
    bench.plot_trace(sweep_rows("F" * 10 + "P" * 20 + "F" * 226, chosen=19), "tt", 3, path)
    assert image.imread(path).shape[:2] == (270, 720)


# Deliberate test bugs on copies of rtl/, each run on the case that must catch it
PATCHES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
CAL_WORDS = 7 * 16


def patched_rtl(folder, name):
    """A copy of rtl/ with the named patch, failing if the patch changed nothing."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    with open(PATCHES / f"{name}.patch") as patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(folder)], stdin=patch,
                       check=True, capture_output=True)
    changed = [path.name for path in (folder / "rtl").glob("*.sv")
               if path.read_text() != (ROOT / "rtl" / path.name).read_text()]
    assert len(changed) == 1, changed
    return folder / "rtl"


def test_patches_say_they_are_test_bugs():
    patches = sorted(PATCHES.glob("*.patch")) + sorted(FAULTS.glob("*.patch"))
    assert len(patches) >= 7
    for path in patches:
        assert path.read_text().splitlines()[0].startswith("Deliberate test bug"), path.name


@pytest.mark.parametrize("path", sorted(FAULTS.glob("logic_*.patch")) +
                         sorted(FAULTS.glob("flow_*.patch")) + sorted(PATCHES.glob("rtl_*.patch")),
                         ids=lambda path: path.stem)
def test_logic_patches_apply_to_the_sources(tmp_path, path):
    for folder in ("rtl", "flow"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    with open(path) as patch:
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path)],
                                stdin=patch, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


def test_clean_calibration_cases_pass(tmp_path):
    passed, records = bench.run_cases(tmp_path, ["calibration_idle_bus", "cal_wait"])
    assert passed == {"calibration_idle_bus", "cal_wait"}
    figures = records["calibration_idle_bus"]["figures"]
    assert figures["words_at_vref"] >= CAL_WORDS and figures["words_idle"] == 0
    figures = records["cal_wait"]["figures"]
    assert figures["reset_cal_to_first_vote_words"] >= figures["reset_cal_wait_words"] == 64
    assert figures["longer_cal_to_first_vote_words"] >= figures["longer_cal_wait_words"] == 100


def test_calibration_without_local_clock_times_out(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "rtl_calibration_without_local_clock")
    passed, records = bench.run_cases(tmp_path / "run", ["calibration_idle_bus"], rtl)
    assert "calibration_idle_bus" not in passed
    figures = records["calibration_idle_bus"]["figures"]
    assert figures["words_at_vref"] == 0 and figures["words_idle"] == 0
    assert figures["offset_timeout"] == 1 and figures["path_flags"] == 0b1111


def test_calibration_without_cal_votes_on_the_idle_pad(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "rtl_calibration_without_cal")
    passed, records = bench.run_cases(tmp_path / "run", ["calibration_idle_bus"], rtl)
    assert "calibration_idle_bus" not in passed
    figures = records["calibration_idle_bus"]["figures"]
    assert figures["words_at_vref"] == 0 and figures["words_idle"] >= CAL_WORDS
    assert figures["offset_timeout"] == 0 and figures["path_flags"] == 0b1111


def test_votes_before_cal_wait_are_caught(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "rtl_votes_before_cal_wait")
    passed, records = bench.run_cases(tmp_path / "run", ["cal_wait"], rtl)
    assert "cal_wait" not in passed
    figures = records["cal_wait"]["figures"]
    assert figures["reset_cal_to_first_vote_words"] < figures["reset_cal_wait_words"] == 64
    assert any("first vote" in miss for miss in records["cal_wait"]["misses"])


def test_logic_that_does_not_build_passes_nothing(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "slice_logic.sv").write_text("module slice_logic (\n")
    passed, records = bench.run_cases(tmp_path / "run", ["cal_wait"], tmp_path / "rtl")
    assert passed == set() and records == {"cal_wait": None}
    with pytest.raises(SystemExit, match="no SystemVerilog"):
        bench.run_cases(tmp_path / "run", ["cal_wait"], tmp_path / "none")
