import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "scripts" / "record_sweep.py"
RUN = Path(__file__).parent / "cases" / "record" / "run"

specification = importlib.util.spec_from_file_location("record_sweep", SCRIPT)
record_sweep = importlib.util.module_from_spec(specification)
specification.loader.exec_module(record_sweep)


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def test_record_keeps_every_sample_and_the_failure(run):
    text = record_sweep.record(run, "through make mismatch", "abc123", "2026-01-02 03:04 UTC")
    lines = text.splitlines()
    assert lines[0] == "Written by scripts/record_sweep.py through make mismatch."
    assert "Verdict: FAIL (spec fail); macro_mismatch: 3 bits (at most 0) at fs_cold sample 1" in text
    assert "Commit: abc123" in lines and "Date: 2026-01-02 03:04 UTC" in lines
    assert "extracted from the drawn layout" in text and "with mismatch" in text
    first = next(line.split() for line in lines if line.strip().startswith("macro_mismatch  fs_cold  1"))
    assert first[3:7] == ["2", "13", "8", "3"]
    assert first[7:10] == ["2", "12", "7"]
    assert first[10:15] == ["3", "2", "1", "0", "2"]
    assert first[15:20] == ["1.3125", "0.7071", "0.1500", "2.8000", "0.2000"]
    assert first[20] == "42.0"
    # a log without the two-row search's figures leaves their cells empty
    second = next(line.split() for line in lines if line.strip().startswith("macro_mismatch  fs_cold  2"))
    assert second[3:7] == ["-"] * 4 and second[7:10] == ["3", "11", "7"]
    assert second[15:20] == ["-"] * 5 and second[20] == "32.0"
    assert ("fs_cold sample 1: shipped search: code 1: 40 bit errors (40 '0' as '1', 0 '1' as '0', 0 undecided); "
            "code 2: 0 bit errors (0 '0' as '1', 0 '1' as '0', 0 undecided); "
            "code 13: 2 bit errors (0 '0' as '1', 2 '1' as '0', 0 undecided)") in lines
    assert "fs_cold sample 1: columns with a wrong bit: 0 9" in lines
    assert ("fs_cold sample 2: failed: trip of column 4 not bracketed: reads '1' down to 1.8e-08 A, "
            "the cell near no current") in lines
    assert "ngspice CPU time of the run: 74.0 minutes" in lines
    assert "Wall time of signoff's spec check: 121.0 minutes" in lines


def test_record_of_a_run_that_wrote_nothing(tmp_path):
    text = record_sweep.record(tmp_path, "through make mismatch", "abc123", "today")
    assert "Verdict: none, because the run wrote no report.json" in text
    assert "Judged figures: none" in text and "Samples: none were run" in text


def test_read_log():
    parsed = record_sweep.read_log("trim_code = 7\nbit_errors = 12\nnoise = x\ncolumns with a wrong bit: 3 5\n"
                                   "shipped search, code 4: 1 bit errors (1 '0' as '1')\n"
                                   "macro_mismatch failed: no trim code passes\n")
    assert parsed == {"figures": {"trim_code": "7", "bit_errors": "12"}, "columns": "3 5",
                      "failure": "no trim code passes", "search": ["code 4: 1 bit errors (1 '0' as '1')"]}


def test_cpu_seconds_adds_every_deck(run):
    assert record_sweep.cpu_seconds(run / "spec" / "macro_mismatch" / "fs_cold_sample_1") == pytest.approx(2520.0)
    assert record_sweep.cpu_seconds(run / "spec" / "macro_mismatch" / "fs_cold_sample_2") == pytest.approx(1920.0)


def test_samples_are_ordered_by_seed(run):
    (run / "spec" / "macro_mismatch" / "fs_cold_sample_10").mkdir()
    found = record_sweep.samples(run / "spec")
    assert [(corner, seed) for _, corner, seed, _ in found] == [("fs_cold", 1), ("fs_cold", 2), ("fs_cold", 10)]


def test_record_of_a_sim_run_takes_the_status_from_its_table(run):
    (run / "report.json").unlink()
    (run / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| patterns on one die | at most 0 | 3 | bits | fs_cold sample 1 | 3 | 3 | missed |\n")
    text = record_sweep.record(run, "from a run of signoff sim", "abc123", "today")
    assert "Verdict: none in a report.json; spec/table.md gives patterns on one die: missed" in text
    assert "Wall time" not in text
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    text = record_sweep.record(run, "from a run of signoff sim", "abc123", "today")
    assert "Judged figures: none, because no sample gave a value" in text
    (run / "spec" / "table.md").write_text("| a | b |\n|---|---|\n| c | d |\n")
    with pytest.raises(record_sweep.RecordError, match="not a table"):
        record_sweep.record(run, "from a run of signoff sim", "abc123", "today")


@pytest.mark.parametrize("name, text, message", [
    ("spec/values.csv", "row,where,value\nmacro_mismatch,fs_cold sample 1,3\n", "columns"),
    ("spec/values.csv", "row,where,value,unit,netlist\nmacro_mismatch,fs_cold sample 1,three,bits,schematic\n",
     "not a number"),
    ("report.json", "{\"verdict\": \"FAIL\"", "not a signoff report"),
    ("report.json", "{\"verdict\": \"FAIL\"}", "not a signoff report"),
])
def test_record_rejects_garbled_files(run, name, text, message):
    (run / name).write_text(text)
    with pytest.raises(record_sweep.RecordError, match=message):
        record_sweep.record(run, "through make mismatch", "abc123", "today")


def test_script_writes_the_record(run, tmp_path):
    out = tmp_path / "records" / "sweep.txt"
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), "--target", "mismatch", "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().startswith("Written by scripts/record_sweep.py through make mismatch, which replaces it")
    assert "Commit: " in out.read_text()
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), "--command", "signoff sim", "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().startswith("Written by scripts/record_sweep.py from a run of signoff sim.")


def test_script_needs_its_source(run, tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(tmp_path / "sweep.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 2


def test_script_fails_on_a_garbled_run(run, tmp_path):
    (run / "spec" / "values.csv").write_text("garbled\n")
    out = tmp_path / "sweep.txt"
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), "--target", "mismatch", "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "record_sweep:" in done.stderr
    assert not out.exists()
