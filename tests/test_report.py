"""Known answers of readslice.report."""

import shutil
from pathlib import Path

import pytest

from readslice import report

CASES = Path(__file__).resolve().parent / "cases" / "report"


def limits():
    return report.read_limits(CASES / "config.toml", root=CASES)


def table_rows(text):
    """{row name: cells} of a Markdown table written by results_table."""
    lines = text.split("\n")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0].strip("`")] = dict(zip(header, cells))
    return rows


@pytest.fixture
def results():
    runs = [report.Run(1, report.read_values(CASES / "wire1.csv", 1)),
            report.Run(2, report.read_values(CASES / "wire2.csv", 2))]
    return table_rows(report.results_table(limits(), runs))


# Limits

def test_limits_join_the_included_file_and_the_own_rows():
    read = limits()
    assert read.corners == ["tt", "ss", "ff"]
    assert [row.name for row in read.rows] == ["eye", "errors", "step", "range", "offset", "wake",
                                               "failures", "budget", "duty"]
    assert read.faults == ["capacitor_typo"]
    budget = read.rows[7]
    assert budget.corners == ("ss",) and budget.low == 0 and budget.high is None


def test_margin_sign_of_a_minimum_a_maximum_and_both():
    rows = {row.name: row for row in limits().rows}
    assert rows["eye"].margin(70.0) == pytest.approx(10.0)
    assert rows["eye"].margin(55.0) == pytest.approx(-5.0)
    assert rows["step"].margin(2.0) == pytest.approx(0.5)
    assert rows["step"].margin(2.7) == pytest.approx(-0.2)
    assert rows["duty"].margin(-0.6) == pytest.approx(0.4)
    assert rows["duty"].margin(0.9) == pytest.approx(0.1)


# Results table

def test_row_met_at_wire_1_and_missed_at_wire_2(results):
    eye = results["eye"]
    assert eye["ss, wire 1"] == "70" and eye["ss, wire 2"] == "55"
    assert eye["margin, wire 1"] == "+10 at ss"
    assert eye["margin, wire 2"] == "-5 at ss"
    assert eye["margin moves, wire 1 to 2"] == "-15"


def test_row_missed_at_wire_1_and_met_at_wire_2(results):
    budget = results["budget"]
    assert budget["margin, wire 1"] == "-1.5 at ss"
    assert budget["margin, wire 2"] == "+2 at ss"
    assert budget["margin moves, wire 1 to 2"] == "+3.5"


def test_corner_outside_the_row_is_shown_and_not_judged(results):
    budget = results["budget"]
    assert budget["tt, wire 1"] == ""
    assert budget["tt, wire 2"] == "(-4)"


def test_worst_corner_in_each_place(results):
    # worst in the middle, last and first of the corners
    assert results["step"]["margin, wire 1"] == "+0.5 at ss"
    assert results["step"]["margin, wire 2"] == "-0.2 at ff"
    assert results["step"]["margin moves, wire 1 to 2"] == "-0.7"
    assert results["wake"]["margin, wire 1"] == "+44 at ss"
    assert results["wake"]["margin, wire 2"] == "+34 at tt"
    assert results["duty"]["margin, wire 1"] == "+0.4 at ss"
    assert results["duty"]["margin, wire 2"] == "+0.1 at tt"
    assert results["duty"]["margin moves, wire 1 to 2"] == "-0.3"


def test_ties_name_every_corner(results):
    assert results["errors"]["margin, wire 1"] == "0 at tt, ss, ff"
    assert results["errors"]["margin, wire 2"] == "-3 at ss"


def test_unmeasured_rows_are_never_a_margin(results):
    range_row = results["range"]
    assert range_row["ff, wire 2"] == "not measured"
    assert range_row["margin, wire 1"] == "+56 at ff"
    assert range_row["margin, wire 2"] == "not measured"
    assert range_row["margin moves, wire 1 to 2"] == "not measured"
    offset = results["offset"]
    assert {offset[key] for key in offset if key not in ("Row", "Source", "Unit", "Limit")} == {"not measured"}


def test_bench_without_corners_is_not_run_at_wire_2(results):
    failures = results["failures"]
    assert failures["tt, wire 1"] == "0" and failures["margin, wire 1"] == "0 at tt"
    assert failures["tt, wire 2"] == "not run"
    assert failures["margin, wire 2"] == "not run"


def test_limit_text(results):
    assert results["duty"]["Limit"] == "at least -1, at most 1"
    assert results["wake"]["Limit"] == "at most 64 (stretch)"
    assert results["budget"]["Source"] == "model on schematic block runs"


# Inputs that must fail

@pytest.mark.parametrize("name", ["garbled.csv", "repeated.csv", "nan.csv", "empty.csv", "moved.csv",
                                  "short.csv", "missing.csv"])
def test_bad_values_fail(name):
    with pytest.raises(report.ReportError):
        report.read_values(CASES / name, 1)


def test_values_at_the_other_wire_fail():
    with pytest.raises(report.ReportError, match="wire = 2"):
        report.read_values(CASES / "wire2.csv", 1)
    with pytest.raises(report.ReportError, match="wire = 1"):
        report.read_values(CASES / "wire1.csv", 2)


def test_bad_limits_fail():
    with pytest.raises(report.ReportError, match="garbled"):
        report.read_limits(CASES / "garbled.toml", root=CASES)
    with pytest.raises(report.ReportError, match="missing"):
        report.read_limits(CASES / "missing.toml", root=CASES)
    with pytest.raises(report.ReportError, match="missing"):
        report.read_limits(CASES / "config.toml", root=CASES / "elsewhere")


# Markers

def test_table_goes_between_the_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\n{report.RESULTS_BEGIN}\nold\n{report.RESULTS_END}\n\nAfter.\n")
    report.replace_between(document, report.RESULTS_BEGIN, report.RESULTS_END, "| a |\n|---|\n")
    assert document.read_text() == f"# Title\n\n{report.RESULTS_BEGIN}\n| a |\n|---|\n{report.RESULTS_END}\n\nAfter.\n"


@pytest.mark.parametrize("text", ["no markers\n",
                                  f"{report.RESULTS_END}\n{report.RESULTS_BEGIN}\n",
                                  f"{report.RESULTS_BEGIN}\n{report.RESULTS_BEGIN}\n{report.RESULTS_END}\n"])
def test_markers_missing_or_out_of_order_fail(tmp_path, text):
    document = tmp_path / "datasheet.md"
    document.write_text(text)
    with pytest.raises(report.ReportError):
        report.replace_between(document, report.RESULTS_BEGIN, report.RESULTS_END, "table")
    assert document.read_text() == text


# Run plan

def signoff_run(folder, logs):
    """A sign-off output folder whose command logs are the named case files."""
    for place, case in logs.items():
        (folder / place).mkdir(parents=True)
        shutil.copy(CASES / case, folder / place / "command.log")
    return folder


@pytest.fixture
def run_folder(tmp_path):
    return signoff_run(tmp_path / "run", {
        "spec/lane/tt": "lane_command.txt",
        "spec/lane/ss": "blocks_command.txt",
        "spec/lane/ff": "silent_command.txt",
        "spec/blocks/tt": "blocks_command.txt",
        "spec/blocks/ss": "blocks_command.txt",
        "spec/blocks/ff": "blocks_command.txt",
        "spec/logic/tt": "blocks_command.txt",
        "faults/capacitor_typo/run/spec/blocks/ss": "blocks_command.txt",
    })


def test_run_plan(run_folder):
    text = report.run_plan_table(limits(), run_folder, CASES / "signoff_run.txt")
    lines = text.split("\n")
    assert "| lane | 30.0 (2.75 s a simulated bit) | 6.5 | not measured |" in lines
    assert "| delay | not run | not run | not run |" in lines
    assert "| blocks | 6.5 | 6.5 | 6.5 |" in lines
    assert "| logic | 6.5, one run without corners | | |" in lines
    assert "| fault capacitor_typo, blocks |  | 6.5 |  |" in lines
    assert ("| every bench of every corner | 1472 s (24.5 minutes) | 62.5, without lane at ff, which printed none |"
            in lines)
    assert "| planted faults | 223 s (3.7 minutes) | 6.5 |" in lines


def test_phase_times():
    assert report.phase_times(CASES / "signoff_run.txt") == {"spec": 1472.0, "faults": 223.0}


@pytest.mark.parametrize("log", ["signoff_cut.txt", "missing.txt"])
def test_run_log_without_both_phases_fails(run_folder, log):
    with pytest.raises(report.ReportError):
        report.run_plan_table(limits(), run_folder, CASES / log)


@pytest.mark.parametrize("case", ["twice_command.txt", "word_command.txt", None])
def test_bad_command_log_fails(run_folder, case):
    log = run_folder / "spec" / "lane" / "ss" / "command.log"
    if case is None:
        log.unlink()
    else:
        shutil.copy(CASES / case, log)
    with pytest.raises(report.ReportError):
        report.run_plan_table(limits(), run_folder, CASES / "signoff_run.txt")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.run_plan_table(limits(), tmp_path / "nothing", CASES / "signoff_run.txt")


# Bathtub plot

def test_bathtub_of_a_missing_run_fails(tmp_path):
    from model import pulses
    from readslice import bathtub
    with pytest.raises(pulses.PulseFileError, match="missing"):
        bathtub.scan(tmp_path / "blocks")


def test_run_plan_names_a_bench_silent_at_every_corner(run_folder):
    for corner in ("tt", "ss", "ff"):
        shutil.copy(CASES / "silent_command.txt", run_folder / "spec" / "blocks" / corner / "command.log")
    text = report.run_plan_table(limits(), run_folder, CASES / "signoff_run.txt")
    assert "| blocks | not measured | not measured | not measured |" in text
    assert "| 43.0, without lane at ff and blocks, which printed none |" in text
