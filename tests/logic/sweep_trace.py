"""Delay-centring sweep trace: rows recorded from the sequencer, its CSV file and its runs.

Each row is one code the sequencer tried: the dwell's outcome (pass, fail or timeout) and
the sequencer's own run registers after that code (run_start, run_length), with chosen set
on the code the sequencer took as the centre. The runs, the widest and the run to centre
on are found again here from the outcomes alone, so the file can be checked against the
sequencer's registers.
"""

import csv

COLUMNS = ("code", "dwell", "run_start", "run_length", "chosen")
OUTCOMES = ("pass", "fail", "timeout")
CODES = 256
# CENTRE_TOLERANCE of train_seq
CENTRE_TOLERANCE = 4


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


def code_runs(codes):
    """(start, length) of each run of consecutive codes, in code order."""
    runs = []
    for code in codes:
        if runs and runs[-1][0] + runs[-1][1] == code:
            runs[-1] = (runs[-1][0], runs[-1][1] + 1)
        else:
            runs.append((code, 1))
    return runs


def passing_runs(rows):
    """(start, length) of each run of passing codes, in code order."""
    return code_runs(row["code"] for row in rows if row["dwell"] == "pass")


def widest_run(runs):
    """The widest run, the first of equals as the sequencer takes it, or None."""
    best = None
    for run in runs:
        if best is None or run[1] > best[1]:
            best = run
    return best


def centred_run(runs, tolerance=CENTRE_TOLERANCE):
    """The lowest run at most TOLERANCE codes shorter than the widest, or None."""
    best = widest_run(runs)
    if best is None:
        return None
    return min((run for run in runs if run[1] >= best[1] - tolerance), key=lambda run: run[0])


def centre(run):
    """Centre code of a run, the lower middle of an even one."""
    return run[0] + (run[1] - 1) // 2


def chosen_code(rows):
    return next((row["code"] for row in rows if row["chosen"]), None)


def trace_misses(rows, widest, centred, chosen):
    """Disagreements between the outcomes, the sequencer's run registers and its choice.

    WIDEST is the sequencer's widest run after the last code, CENTRED the run it centred
    on, each as (start, length), and CHOSEN the code it set for the rotation search.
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
    if tuple(widest) != best:
        misses.append(f"sequencer's widest run {widest[0]}+{widest[1]}, outcomes give "
                      f"{best[0]}+{best[1]}")
    lowest = centred_run(runs)
    if tuple(centred) != lowest:
        misses.append(f"sequencer centred on run {centred[0]}+{centred[1]}, the lowest within "
                      f"{CENTRE_TOLERANCE} codes of the widest is {lowest[0]}+{lowest[1]}")
    if chosen != centre(lowest):
        misses.append(f"sequencer chose code {chosen}, centre of the lowest run within "
                      f"{CENTRE_TOLERANCE} codes of the widest {centre(lowest)}")
    if chosen_code(rows) != chosen:
        misses.append(f"trace marks code {chosen_code(rows)}, sequencer chose {chosen}")
    return misses
