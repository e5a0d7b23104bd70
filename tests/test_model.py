import math
from pathlib import Path

import numpy as np
import pytest

from benches import model
from benches.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "model"
THERMAL = 0.02586


def test_read_current_fit_recovers_known_device():
    level = np.arange(0.0, 1.8, 0.01)
    current = model.ekv(level, 1.2e-7, 0.44, 1.26, THERMAL)
    fit = model.fit_read_current(level, current, THERMAL, 1e-12)
    assert fit["i_spec"] == pytest.approx(1.2e-7, rel=1e-3)
    assert fit["v_th"] == pytest.approx(0.44, abs=1e-3)
    assert fit["n_slope"] == pytest.approx(1.26, rel=1e-3)
    assert fit["fit_error"] < 1e-3


def test_read_current_fit_follows_a_doubled_device():
    level = np.arange(0.0, 1.8, 0.01)
    single = model.fit_read_current(level, model.ekv(level, 1.2e-7, 0.44, 1.26, THERMAL), THERMAL, 1e-12)
    double = model.fit_read_current(level, 2 * model.ekv(level, 1.2e-7, 0.44, 1.26, THERMAL), THERMAL, 1e-12)
    assert double["i_spec"] / single["i_spec"] == pytest.approx(2.0, rel=1e-3)


def test_read_current_fit_refuses_a_flat_sweep():
    level = np.arange(0.0, 1.8, 0.01)
    with pytest.raises(MeasureError, match="too few points"):
        model.fit_read_current(level, np.full_like(level, 1e-15), THERMAL, 1e-12)


def test_leakage_fit_recovers_known_slope():
    level = np.arange(0.0, 1.8, 0.01)
    current = 7e-14 * np.exp(level / 3.8)
    fit = model.fit_leakage(level, current, 0.2, 1.1)
    assert fit["i_leak0"] == pytest.approx(7e-14, rel=1e-6)
    assert fit["v_leak"] == pytest.approx(3.8, rel=1e-6)


def test_leakage_fit_refuses_current_into_the_node():
    level = np.arange(0.0, 1.8, 0.01)
    with pytest.raises(MeasureError, match="not a current out of the node"):
        model.fit_leakage(level, -7e-14 * np.exp(level / 3.8), 0.2, 1.1)


def test_leakage_fit_refuses_falling_leakage():
    level = np.arange(0.0, 1.8, 0.01)
    with pytest.raises(MeasureError, match="falls with level"):
        model.fit_leakage(level, 7e-14 * np.exp(-level / 0.5), 0.2, 1.1)


def test_operating_point_file():
    values = model.read_operating_point(CASES / "spread.txt")
    assert values["v(gn0)"] == pytest.approx(0.5533045)
    assert values["v(gp1)"] == pytest.approx(1.0921)


@pytest.mark.parametrize("name", ["spread_header_only.txt", "spread_short_row.txt"])
def test_operating_point_garbled(name):
    with pytest.raises(MeasureError, match="no operating point"):
        model.read_operating_point(CASES / name)


def test_operating_point_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model.read_operating_point(tmp_path / "spread.txt")


def test_records_parsed_from_the_model(tmp_path):
    text = "record 25.0 none\nrecord 800.0 800.030\nrefresh_records = 2\n"
    records = model.parse_records(text)
    assert records == [("25.0", ""), ("800.0", "800.030")]
    model.write_records(tmp_path / "records.csv", records)
    assert (tmp_path / "records.csv").read_text() == "interval_us,first_misread_us\n25.0,\n800.0,800.030\n"


def test_records_refuse_an_unparsed_line():
    with pytest.raises(MeasureError, match="unparsed"):
        model.parse_records("record 25.0 soon\n")


def test_offset_current_sigma_adds_in_quadrature():
    assert model.offset_sigma(50e-6, 9.6e-3, 212e-6, 2.8e-3) == pytest.approx(
        math.hypot(50e-6 * 9.6e-3, 212e-6 * 2.8e-3))
    assert model.offset_sigma(212e-6, 9.6e-3, 50e-6, 2.8e-3) != pytest.approx(
        model.offset_sigma(50e-6, 9.6e-3, 212e-6, 2.8e-3))
