"""Write the record of a sweep run from its run folder: verdict, commit, date and every sample's figures."""
import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import decks  # noqa: E402
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*$")
CPU = re.compile(r"^ngspice CPU time ([\d.]+) s$", re.MULTILINE)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
FAILED = re.compile(r"^\w+ failed: (.*)$")
COLUMNS = re.compile(r"^columns with a wrong bit: (.*)$")
SEARCH = re.compile(r"^shipped search, (code \d+: .*)$")

# columns of the sample table, as (figure, heading)
TABLE = [
    ("two_row_low", "2-row low"),
    ("two_row_high", "2-row high"),
    ("two_row_code", "2-row code"),
    ("search_codes_read", "codes read"),
    ("trim_low", "trim low"),
    ("trim_high", "trim high"),
    ("trim_code", "code"),
    ("bit_errors", "bit errors"),
    ("zero_as_one", "0 as 1"),
    ("one_as_zero", "1 as 0"),
    ("undecided", "undecided"),
    ("failing_columns", "failing columns"),
    ("trip_mean_sixths", "trip mean"),
    ("trip_sigma_sixths", "trip sigma"),
    ("trip_lowest_sixths", "trip lowest"),
    ("trip_highest_sixths", "trip highest"),
    ("trip_bracket_sixths", "widest bracket"),
]


class RecordError(ValueError):
    pass


def read_values(path):
    """Rows of spec/values.csv as dicts; a file without the columns that signoff writes raises."""
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        expected = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != expected:
            raise RecordError(f"{path}: columns {reader.fieldnames}, expected {expected}")
        rows = list(reader)
    for row in rows:
        try:
            float(row["value"])
        except ValueError:
            raise RecordError(f"{path}: value {row['value']!r} of {row['where']} is not a number") from None
    return rows


def read_log(text):
    """Figures, the list of columns with a wrong bit, the shipped search's codes and the failure reason of a command.log."""
    figures, columns, failure, search = {}, None, None, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
            continue
        match = COLUMNS.match(line)
        if match:
            columns = match.group(1).strip()
            continue
        match = SEARCH.match(line)
        if match:
            search.append(match.group(1).strip())
            continue
        match = FAILED.match(line)
        if match:
            failure = match.group(1).strip()
    return {"figures": figures, "columns": columns, "failure": failure, "search": search}


def cpu_seconds(folder):
    """ngspice CPU time of every deck of a sample, from the deck logs below its folder."""
    return sum(float(value) for log in sorted(Path(folder).rglob("*.log")) for value in CPU.findall(log.read_text()))


def samples(spec_folder):
    """(bench, corner, seed, folder) of every sample folder of the run, in corner and seed order."""
    found = []
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        for folder in bench.iterdir():
            match = SAMPLE.match(folder.name)
            if folder.is_dir() and match:
                found.append((bench.name, match.group(1), int(match.group(2)), folder))
    return sorted(found, key=lambda item: (item[0], item[1], item[2]))


def verdict(report):
    checks = [f"{name} {check['status']}" for name, check in report["checks"].items() if check["status"] != "n/a"]
    items = [f"{item['name']}: {item['text']}" for check in report["checks"].values() for item in check["items"]]
    return f"{report['verdict']} ({', '.join(checks)}); " + "; ".join(items)


def table_status(path):
    """'Row: status' of every row of a spec/table.md, as signoff sim leaves it without a report.json."""
    if not path.is_file():
        return []
    rows = [line.strip().strip("|").split("|") for line in path.read_text().splitlines() if line.startswith("|")]
    if len(rows) < 2 or rows[0][0].strip() != "Row" or rows[0][-1].strip() != "Status":
        raise RecordError(f"{path}: not a table of rows with a status")
    return [f"{cells[0].strip()}: {cells[-1].strip()}" for cells in rows[2:]]


def table(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def record(run, source, commit, date):
    """Text of the record of the run folder run, whose first line names the script and source, what ran."""
    run = Path(run)
    lines = [f"Written by scripts/record_sweep.py {source}.", ""]

    report_path = run / "report.json"
    if report_path.is_file():
        try:
            report = json.loads(report_path.read_text())
            lines.append(f"Verdict: {verdict(report)}")
        except (ValueError, KeyError, TypeError) as error:
            raise RecordError(f"{report_path}: not a signoff report ({error})") from None
        spec_seconds = report["checks"].get("spec", {}).get("seconds")
    else:
        statuses = table_status(run / "spec" / "table.md")
        if statuses:
            lines.append("Verdict: none in a report.json; spec/table.md gives " + "; ".join(statuses))
        else:
            lines.append("Verdict: none, because the run wrote no report.json")
        spec_seconds = None
    lines += [f"Commit: {commit}", f"Date: {date}", ""]
    lines.append("Figures come from the whole macro on transistors with mismatch: sixteen columns as extracted from "
                 "the drawn layout, with the timing block, row driver and reference column as schematics. Each sample "
                 f"is one die, trimmed on itself at {decks.TRIM_VDD:g} V and {decks.TRIM_TEMP:g} C and run at its corner. "
                 "The trim is the shipped search, every row read in both sweeps, at the codes around each edge of "
                 "a quick window of one aged all-'1' and one aged all-'0' row (2-row columns); the code applied is "
                 "the shipped search's.")
    lines.append("")

    values_path = run / "spec" / "values.csv"
    if values_path.is_file():
        rows = read_values(values_path)
        if rows:
            lines.append("Judged figures (spec/values.csv):")
            lines += ["  " + line for line in table([["row", "where", "value", "unit"]] + [
                [row["row"], row["where"], row["value"], row["unit"]] for row in rows])]
        else:
            lines.append("Judged figures: none, because no sample gave a value (spec/values.csv)")
    else:
        lines.append("Judged figures: none, because the run wrote no spec/values.csv")
    lines.append("")

    found = samples(run / "spec") if (run / "spec").is_dir() else []
    total = 0.0
    heading = ["bench", "corner", "sample"] + [name for _, name in TABLE] + ["CPU min"]
    cells = [heading]
    notes = []
    for bench, corner, seed, folder in found:
        log = folder / "command.log"
        parsed = read_log(log.read_text()) if log.is_file() else {"figures": {}, "columns": None, "search": [],
                                                                     "failure": "no command.log"}
        seconds = cpu_seconds(folder)
        total += seconds
        cells.append([bench, corner, str(seed)] + [parsed["figures"].get(name, "-") for name, _ in TABLE]
                     + [f"{seconds / 60:.1f}"])
        where = f"{corner} sample {seed}"
        if parsed["search"]:
            notes.append(f"{where}: shipped search: " + "; ".join(parsed["search"]))
        if parsed["columns"] is not None:
            notes.append(f"{where}: columns with a wrong bit: {parsed['columns']}")
        if parsed["failure"]:
            notes.append(f"{where}: failed: {parsed['failure']}")
    if found:
        lines.append("Samples (command.log of each; trips in sixths of each column's own aged '1' to '0' window, "
                     "about the die's mean; CPU time of ngspice from the deck logs):")
        lines += ["  " + line for line in table(cells)]
        lines.append("")
        lines += notes
        if notes:
            lines.append("")
    else:
        lines += ["Samples: none were run", ""]
    # decks without mismatch run once for all samples of a bench (benches/decks.py, run)
    shared = sum(cpu_seconds(folder) for folder in sorted((run / "spec").glob("*/nominal_decks")))
    if shared:
        lines.append(f"ngspice CPU time of the decks without mismatch, run once for all samples: "
                     f"{shared / 60:.1f} minutes")
    lines.append(f"ngspice CPU time of the run: {(total + shared) / 60:.1f} minutes")
    if spec_seconds is not None:
        lines.append(f"Wall time of signoff's spec check: {spec_seconds / 60:.1f} minutes")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff run")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--target", help="make target that ran the sweep")
    source.add_argument("--command", help="command that ran the sweep, when it was not a make target")
    parser.add_argument("--out", required=True, help="record file to write")
    parser.add_argument("--commit", help="commit that the run was made on, when it is not the work tree's")
    arguments = parser.parse_args()
    if arguments.commit:
        commit = arguments.commit
    else:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        if not commit:
            commit = "unknown (not a git work tree)"
        elif dirty:
            commit += " with uncommitted changes"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        if arguments.target:
            source = f"through make {arguments.target}, which replaces it at every run"
        else:
            source = f"from a run of {arguments.command}"
        text = record(arguments.run, source, commit, date)
    except (RecordError, OSError) as error:
        print(f"record_sweep: {error}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
