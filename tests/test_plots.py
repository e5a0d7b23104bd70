import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "scripts" / "plots.py"
RUN = Path(__file__).parent / "cases" / "plots" / "run"
PNGS = {
    "energy": "read_energy.png",
    "trips": "trip_sixths.png",
    "cell_curve": "cell_current.png",
    "records": "refresh_records.png",
}


def plots(run, out, *names):
    command = [sys.executable, str(SCRIPT), "--run", str(run), "--out", str(out), *names]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def test_whole_run_draws_every_plot(tmp_path):
    result = plots(RUN, tmp_path / "png")
    assert result.returncode == 0, result.stderr
    for name in PNGS.values():
        assert 0 < (tmp_path / "png" / name).stat().st_size < 100_000


@pytest.mark.parametrize("plot, missing", [
    ("energy", "spec/read_energy/tt/command.log"),
    ("energy", "spec/read_energy/tt/cells.spice"),
    ("trips", "spec/sense_margin/fs_cold_sample_2/command.log"),
    ("trips", "spec/sense_margin/tt_sample_1"),
    ("cell_curve", "spec/model/fs_cold/cell_curve.csv"),
    ("records", "spec/model/tt/records.csv"),
])
def test_missing_file_fails(run, tmp_path, plot, missing):
    path = run / missing
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()
    result = plots(run, tmp_path / "png", plot)
    assert result.returncode != 0
    assert missing in result.stderr
    assert not (tmp_path / "png" / PNGS[plot]).exists()


@pytest.mark.parametrize("plot, log, figure", [
    ("energy", "spec/read_energy/tt/command.log", "e_ref_pj"),
    ("trips", "spec/sense_margin/tt_sample_2/command.log", "trip_sixths"),
])
def test_missing_figure_fails(run, tmp_path, plot, log, figure):
    path = run / log
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(figure)))
    result = plots(run, tmp_path / "png", plot)
    assert result.returncode != 0
    assert log in result.stderr and figure in result.stderr
    assert not (tmp_path / "png" / PNGS[plot]).exists()


def test_empty_current_fails(run, tmp_path):
    path = run / "spec/model/tt/cell_curve.csv"
    path.write_text(path.read_text().replace(",12.4", ","))
    result = plots(run, tmp_path / "png", "cell_curve")
    assert result.returncode != 0
    assert "current_ua" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    result = plots(tmp_path / "nowhere", tmp_path / "png")
    assert result.returncode != 0
    assert "nowhere" in result.stderr
    assert not (tmp_path / "png").exists()
