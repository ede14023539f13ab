"""Delay-centring sweep trace: rows recorded from the sequencer, its CSV file and its runs.

Each row is one code the sequencer tried: the dwell's outcome (pass, fail or timeout) and
the sequencer's own run registers after that code (run_start, run_length), with chosen set
on the code the sequencer took as the centre. The runs are found again here from the
outcomes alone, so the file can be checked against the sequencer's registers.
"""

import csv

COLUMNS = ("code", "dwell", "run_start", "run_length", "chosen")
OUTCOMES = ("pass", "fail", "timeout")
CODES = 256


def write_trace(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({column: row[column] for column in COLUMNS})


def read_trace(path):
    """Rows of a trace file. A missing file, column or code, or a garbled value fails."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
        rows = []
        for line, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise ValueError(f"{path}:{line}: wrong number of fields")
            if record["dwell"] not in OUTCOMES:
                raise ValueError(f"{path}:{line}: dwell {record['dwell']!r}")
            row = {"dwell": record["dwell"]}
            for column in ("code", "run_start", "run_length", "chosen"):
                row[column] = int(record[column])
            if row["code"] != len(rows):
                raise ValueError(f"{path}:{line}: code {row['code']}, expected {len(rows)}")
            if row["chosen"] not in (0, 1):
                raise ValueError(f"{path}:{line}: chosen {row['chosen']}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no codes")
    if sum(row["chosen"] for row in rows) > 1:
        raise ValueError(f"{path}: more than one chosen code")
    return rows


def passing_runs(rows):
    """(start, length) of each run of passing codes, in code order."""
    runs = []
    for row in rows:
        if row["dwell"] != "pass":
            continue
        if runs and runs[-1][0] + runs[-1][1] == row["code"]:
            runs[-1] = (runs[-1][0], runs[-1][1] + 1)
        else:
            runs.append((row["code"], 1))
    return runs


def widest_run(runs):
    """The widest run, the first of equals as the sequencer takes it, or None."""
    best = None
    for run in runs:
        if best is None or run[1] > best[1]:
            best = run
    return best


def centre(run):
    """Centre code of a run, the lower middle of an even one."""
    return run[0] + (run[1] - 1) // 2


def chosen_code(rows):
    return next((row["code"] for row in rows if row["chosen"]), None)


def trace_misses(rows, best_start, best_length, chosen):
    """Disagreements between the outcomes, the sequencer's run registers and its choice.

    BEST_START and BEST_LENGTH are the sequencer's widest run after the last code, and
    CHOSEN the code it set for the rotation search.
    """
    misses = []
    if len(rows) != CODES:
        misses.append(f"sweep recorded {len(rows)} codes, expected {CODES}")
    runs = passing_runs(rows)
    # run start of each passing code
    starts = {start + offset: start for start, length in runs for offset in range(length)}
    for row in rows:
        if row["dwell"] == "pass":
            start = starts[row["code"]]
            length = row["code"] - start + 1
            if (row["run_start"], row["run_length"]) != (start, length):
                misses.append(f"code {row['code']}: sequencer run {row['run_start']}+"
                              f"{row['run_length']}, outcomes give {start}+{length}")
        elif row["run_length"] != 0:
            misses.append(f"code {row['code']}: {row['dwell']} with run length "
                          f"{row['run_length']}")
    best = widest_run(runs)
    if best is None:
        misses.append("no passing code in the sweep")
        return misses
    if (best_start, best_length) != best:
        misses.append(f"sequencer's widest run {best_start}+{best_length}, outcomes give "
                      f"{best[0]}+{best[1]}")
    if chosen != centre(best):
        misses.append(f"sequencer chose code {chosen}, centre of the widest run {centre(best)}")
    if chosen_code(rows) != chosen:
        misses.append(f"trace marks code {chosen_code(rows)}, sequencer chose {chosen}")
    return misses
