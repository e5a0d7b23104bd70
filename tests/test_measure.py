import math
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError, TrimFailed

CASES = Path(__file__).parent / "cases" / "measure"

TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 1.0, 0.0, 1.0, 0.0]

DIVIDER = """divider
v1 in 0 1.8
r1 in out 1k
r2 out 0 2k
.control
op
print v(out)
.endc
.end
"""


def test_read_wrdata_ngspice_file():
    data = measure.read_wrdata(CASES / "ramp.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert len(data["time"]) == 29
    assert measure.level_at(data["time"], data["v(in)"], 1.5e-9) == pytest.approx(0.9, rel=1e-3)
    assert data["v(out)"][-1] == pytest.approx(1.64930542)


def test_read_wrdata_dc_sweep(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(" v-sweep i(v1)\n 0.0 0.0\n 0.5 -5e-4\n 1.0 -1e-3\n")
    data = measure.read_wrdata(path, scale="v-sweep")
    assert data["i(v1)"][1] == pytest.approx(-5e-4)
    with pytest.raises(MeasureError, match="start with 'time'"):
        measure.read_wrdata(path)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "empty"),
    (" time v(a)\n", "no data"),
    (" 0.0 1.0\n 1.0 2.0\n", "start with 'time'"),
    (" time v(a) time v(b)\n 0 1 0 2\n", "repeated"),
    (" time v(a)\n 0 1\n 1 2 3\n", "columns"),
    (" time v(a)\n 0 1\n 1 x\n", "non-numeric"),
    (" time v(a)\n 0 1\n 1 nan\n", "non-numeric"),
    (" time v(a)\n 0 1\n 1 2\n 1 3\n", "not increasing"),
])
def test_read_wrdata_rejects(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path)


def test_read_values():
    text = (CASES / "meas.log").read_text() + "t_ns = 3.2\nt_ns = 4.5\n"
    assert measure.read_values(text, ["tcq", "vmax", "t_ns"]) == {
        "tcq": 7.388023e-10, "vmax": 1.792443, "t_ns": 4.5}


@pytest.mark.parametrize("text, name, message", [
    ((CASES / "meas.log").read_text(), "tpd", "measure failed: tpd"),
    (" meas tran tpd trig v(a) val=0.9 rise=1 targ v(b) val=5 rise=1 failed!\n", "tpd",
     "measure failed"),
    ("tcq = 1e-9\n", "tpd", "missing"),
    ("tpd = failed\n", "tpd", "not a number"),
    ("tpd = nan\n", "tpd", "not a number"),
    ("", "tpd", "no simulator output"),
])
def test_read_values_rejects(text, name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_values(text, [name])


@pytest.mark.parametrize("edge, after, nth, expected", [
    ("rise", None, 1, 0.25),
    ("fall", None, 1, 1.75),
    ("rise", None, 2, 2.25),
    ("rise", 1.0, 1, 2.25),
    ("fall", 1.75, 1, 1.75),
])
def test_crossing(edge, after, nth, expected):
    assert measure.crossing(TRIANGLE_T, TRIANGLE_V, 0.25, edge, after, nth) == pytest.approx(expected)


@pytest.mark.parametrize("level, edge, after, nth, message", [
    (0.25, "up", None, 1, "'rise' or 'fall'"),
    (2.0, "rise", None, 1, "not found"),
    (0.25, "rise", 3.0, 1, "not found"),
    (0.25, "fall", None, 3, "not found"),
    (0.25, "rise", None, 0, "positive integer"),
])
def test_crossing_rejects(level, edge, after, nth, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossing(TRIANGLE_T, TRIANGLE_V, level, edge, after, nth)


@pytest.mark.parametrize("t, v, message", [
    ([0, 1], [0, 1, 2], "points"),
    ([0, 0], [0, 1], "increasing"),
    ([0, 1], [0, math.nan], "non-finite"),
    ([0], [0], "at least 2"),
])
def test_series_rejects(t, v, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossing(t, v, 0.5, "rise")


def test_level_at():
    assert measure.level_at(TRIANGLE_T, TRIANGLE_V, 2.5) == pytest.approx(0.5)
    assert measure.level_at(TRIANGLE_T, TRIANGLE_V, 0.2) == pytest.approx(0.2)
    with pytest.raises(MeasureError, match="outside"):
        measure.level_at(TRIANGLE_T, TRIANGLE_V, 4.5)


@pytest.mark.parametrize("value, expected", [(0.5, 0), (1.3, 1), (-0.1, 0), (1.9, 1)])
def test_logic_bit(value, expected):
    assert measure.logic_bit(value, 1.8) == expected


@pytest.mark.parametrize("value", [0.6, 0.9, 1.2, math.nan])
def test_logic_bit_rejects(value):
    with pytest.raises(MeasureError):
        measure.logic_bit(value, 1.8)


def test_bit_errors():
    assert measure.bit_errors([0, 1, 1, 0], [0, 0, 1, 1]) == 2
    assert measure.bit_errors([True, False], np.array([1, 0])) == 0


@pytest.mark.parametrize("expected, read, message", [
    ([0, 1], [0, 1, 1], "bits but read"),
    ([0, 2], [0, 1], "non-bit"),
    ([0, 1], [0, "1"], "non-bit"),
    ([0, 1], [0, 0.5], "non-bit"),
    ([], [], "no bits"),
])
def test_bit_errors_rejects(expected, read, message):
    with pytest.raises(MeasureError, match=message):
        measure.bit_errors(expected, read)


@pytest.mark.parametrize("low, high, threshold, expected", [
    (0, 100, 37, 37),
    (0, 100, 0, 0),
    (0, 100, 100, 100),
    (0, 100, 101, None),
    (5, 5, 5, 5),
    (3, 18, 10, 10),
])
def test_first_true(low, high, threshold, expected):
    calls = []

    def predicate(n):
        calls.append(n)
        return n >= threshold

    assert measure.first_true(predicate, low, high) == expected
    assert len(calls) <= math.ceil(math.log2(high - low + 1)) + 1


def test_first_true_rejects():
    with pytest.raises(MeasureError, match="not a bool"):
        measure.first_true(lambda n: n, 0, 10)
    with pytest.raises(MeasureError, match="low <= high"):
        measure.first_true(lambda n: True, 10, 0)


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (1.0, 0.0)])
def test_bisect_level(low, high):
    boundary = 0.3
    calls = []

    def predicate(x):
        calls.append(x)
        return (x >= boundary) == (high > low)

    result = measure.bisect_level(predicate, low, high, 10)
    assert result == pytest.approx(307.5 / 1024, abs=1e-12)
    assert len(calls) == 12


@pytest.mark.parametrize("low, high, message", [
    (0.5, 1.0, "True at low"),
    (0.0, 0.2, "False at high"),
    (0.4, 0.4, "empty interval"),
])
def test_bisect_level_rejects(low, high, message):
    with pytest.raises(MeasureError, match=message):
        measure.bisect_level(lambda x: x >= 0.3, low, high, 8)


@pytest.mark.parametrize("codes, expected", [
    (range(5, 10), (5, 9, 7)),
    (range(5, 11), (5, 10, 8)),
    (range(16), (0, 15, 8)),
    ([15], (15, 15, 15)),
    ([0, 1], (0, 1, 1)),
])
def test_trim_window(codes, expected):
    passes = [code in codes for code in range(16)]
    assert measure.trim_window(passes) == expected


def test_trim_window_rejects():
    with pytest.raises(TrimFailed):
        measure.trim_window([False] * 16)
    with pytest.raises(MeasureError, match=r"\[2, 3, 7\]"):
        measure.trim_window([code in (2, 3, 7) for code in range(16)])
    with pytest.raises(MeasureError, match="16"):
        measure.trim_window([True] * 15)


def test_trip_sixths():
    assert measure.trip_sixths(4e-6, 1e-6, 10e-6) == pytest.approx(2.0)
    assert measure.trip_sixths(0.5e-6, 1e-6, 10e-6) == pytest.approx(-1 / 3)
    for args in [(4e-6, 10e-6, 1e-6), (4e-6, 1e-6, 1e-6), (math.nan, 1e-6, 10e-6)]:
        with pytest.raises(MeasureError):
            measure.trip_sixths(*args)


@pytest.mark.parametrize("levels, bits", [
    ([0.2, 0.3, 0.4, 0.5, 0.6], [0, 0, 1, 1, 1]),
    ([0.6, 0.5, 0.4, 0.3, 0.2], [1, 1, 1, 0, 0]),
    ([0.4, 0.2, 0.6, 0.3, 0.5], [True, False, True, False, True]),
])
def test_read_bracket(levels, bits):
    assert measure.read_bracket(levels, bits) == pytest.approx((0.3, 0.4))


@pytest.mark.parametrize("levels, bits, message", [
    ([0.2, 0.3], [1, 1], "every level read '1'"),
    ([0.2, 0.3], [0, 0], "every level read '0'"),
    ([0.2, 0.3, 0.4], [0, 1, 0], "not monotone"),
    ([0.3, 0.3], [0, 1], "not monotone"),
    ([0.2, 0.3], [0, None], "not bits"),
    ([0.2, 0.3], [0, 2], "not bits"),
    ([0.2, 0.3], [0], "2 levels but 1 reads"),
    ([0.2, math.nan], [0, 1], "non-finite"),
    ([], [], "no reads"),
])
def test_read_bracket_rejects(levels, bits, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_bracket(levels, bits)


@pytest.mark.parametrize("restored, preset, written, expected", [
    (0.7, 0.5, 0.9, 0.5),
    (0.9, 0.5, 0.9, 1.0),
    (0.5, 0.5, 0.9, 0.0),
    (0.3, 0.5, 0.9, -0.5),
    (1.0, 0.6, 0.8, 2.0),
])
def test_restore_fraction(restored, preset, written, expected):
    assert measure.restore_fraction(restored, preset, written) == pytest.approx(expected)


@pytest.mark.parametrize("restored, preset, written, message", [
    (0.7, 0.9, 0.5, "no restore window"),
    (0.7, 0.6, 0.6, "no restore window"),
    (math.nan, 0.5, 0.9, "not finite"),
    ("x", 0.5, 0.9, "not a number"),
    (0.7, None, 0.9, "not a number"),
])
def test_restore_fraction_rejects(restored, preset, written, message):
    with pytest.raises(MeasureError, match=message):
        measure.restore_fraction(restored, preset, written)


def test_supply_energy():
    t = np.linspace(0, 10e-9, 11)
    assert measure.supply_energy(t, np.full(11, 2e-3), 1.8) == pytest.approx(3.6e-11)
    assert measure.supply_energy(t, np.full(11, -2e-3), np.full(11, 1.8)) == pytest.approx(-3.6e-11)
    assert measure.supply_energy([0, 1, 2], [0, 1, 0], [1, 1, 3]) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="points"):
        measure.supply_energy(t, np.ones(11), np.ones(10))
    with pytest.raises(MeasureError, match="at least 2"):
        measure.supply_energy([0], [1], 1.8)


@pytest.mark.parametrize("values, key, expected", [
    ([1, 3], "max", (1, 3.0)),
    ([3, 1], "max", (0, 3.0)),
    ([1, 3], "min", (0, 1.0)),
    ([3, 1], "min", (1, 1.0)),
])
def test_worst(values, key, expected):
    assert measure.worst(values, key) == expected


@pytest.mark.parametrize("values, key", [([], "max"), ([1, math.inf], "max"), ([1, 2], "mean")])
def test_worst_rejects(values, key):
    with pytest.raises(MeasureError):
        measure.worst(values, key)


def test_run_ngspice(tmp_path):
    (tmp_path / "divider.cir").write_text(DIVIDER)
    output = measure.run_ngspice("divider.cir", tmp_path)
    assert measure.read_values(output, ["v(out)"])["v(out)"] == pytest.approx(1.2)


@pytest.mark.parametrize("change, message", [
    (("r2 out 0 2k", "x2 out 0 nosuchcell"), "exited with 1"),
    (("print v(out)", "meas op vbad find v(nowhere)"), "reported: Error"),
])
def test_run_ngspice_rejects(tmp_path, change, message):
    (tmp_path / "bad.cir").write_text(DIVIDER.replace(*change))
    with pytest.raises(MeasureError, match=message):
        measure.run_ngspice("bad.cir", tmp_path)


def test_run_ngspice_missing(tmp_path, monkeypatch):
    (tmp_path / "divider.cir").write_text(DIVIDER)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="not found"):
        measure.run_ngspice("divider.cir", tmp_path)


def test_segment():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    times, values = measure.segment(t, TRIANGLE_V, 0.5, 2.5)
    assert list(times) == pytest.approx([0.0, 0.5, 1.5, 2.0])
    assert list(values) == pytest.approx([0.5, 1.0, 0.0, 0.5])
    for start, stop in [(2.0, 1.0), (-1.0, 2.0), (1.0, 5.0), (1.0, 1.0)]:
        with pytest.raises(MeasureError, match="segment"):
            measure.segment(t, TRIANGLE_V, start, stop)


def test_breakpoints_keeps_corners():
    t = np.linspace(0.0, 4.0, 401)
    v = np.interp(t, TRIANGLE_T, TRIANGLE_V)
    times, values = measure.breakpoints(t, v, 1e-3)
    assert list(times) == pytest.approx(TRIANGLE_T)
    assert list(values) == pytest.approx(TRIANGLE_V)


def test_breakpoints_ramp_and_curve():
    t = np.linspace(0.0, 10e-9, 501)
    times, values = measure.breakpoints(t, 0.3e9 * t, 1e-3)
    assert list(times) == pytest.approx([0.0, 10e-9])
    # a curve keeps more corners for a tighter tolerance, and stays within it
    v = 1.8 * (1 - np.exp(-t / 2e-9))
    loose = measure.breakpoints(t, v, 20e-3)
    tight = measure.breakpoints(t, v, 2e-3)
    assert 3 <= len(loose[0]) < len(tight[0])
    assert np.max(np.abs(np.interp(t, *tight) - v)) <= 2e-3
    assert np.max(np.abs(np.interp(t, *loose) - v)) > 2e-3


def test_breakpoints_rejects():
    with pytest.raises(MeasureError, match="tolerance"):
        measure.breakpoints(TRIANGLE_T, TRIANGLE_V, 0.0)
    with pytest.raises(MeasureError, match="increasing"):
        measure.breakpoints([0, 2, 1], [0, 1, 0], 0.1)


@pytest.mark.parametrize("results, expected", [
    ({15: True}, (15, [])),
    ({0: False}, (-1, [])),
    ({15: False}, (-1, list(range(15)))),
    ({15: False, 7: True}, (7, list(range(8, 15)))),
    ({9: False, 3: True, 8: False}, (3, [4, 5, 6, 7])),
    ({}, (-1, list(range(16)))),
])
def test_pass_run(results, expected):
    assert measure.pass_run(results) == expected


def test_pass_run_rejects():
    with pytest.raises(MeasureError, match="not monotone"):
        measure.pass_run({4: False, 9: True})
    with pytest.raises(MeasureError, match="outside"):
        measure.pass_run({16: True})
    with pytest.raises(MeasureError, match="not a bool"):
        measure.pass_run({3: 1})


def test_spread():
    assert measure.spread(range(15), 3) == [3, 7, 11]
    assert measure.spread(range(8, 15), 3) == [9, 11, 13]
    assert measure.spread([4, 5], 3) == [4, 5]
    assert measure.spread(range(4), 1) == [1]
    with pytest.raises(MeasureError):
        measure.spread(range(4), 0)


@pytest.mark.parametrize("reads, expected", [
    ([(1e-6, 0), (3e-6, 1), (2e-6, 0), (5e-6, 1)], (2e-6, 3e-6)),
    ([(5e-6, 1), (2e-6, 0), (3e-6, 1), (1e-6, 0)], (2e-6, 3e-6)),
    ([(1e-6, 1), (2e-6, 1)], (None, 1e-6)),
    ([(2e-6, 0), (1e-6, 0)], (2e-6, None)),
])
def test_trip_bracket(reads, expected):
    assert measure.trip_bracket(reads) == expected


def test_trip_bracket_takes_a_narrow_crossover_as_the_trip():
    reads = [(1e-6, 0), (3.71e-6, 0), (3.706e-6, 1), (5e-6, 1)]
    assert measure.trip_bracket(reads, tolerance=10e-9) == (3.706e-6, 3.71e-6)
    with pytest.raises(MeasureError, match="not monotone"):
        measure.trip_bracket(reads, tolerance=1e-9)


@pytest.mark.parametrize("reads, message", [
    ([(1e-6, 0), (3e-6, 1), (4e-6, 0)], "not monotone"),
    ([(2e-6, 1), (2e-6, 0)], "not monotone"),
    ([(1e-6, None)], "undecided"),
    ([(1e-6, 2)], "not a bit"),
    ([(math.nan, 1)], "not finite"),
    ([], "no reads"),
])
def test_trip_bracket_rejects(reads, message):
    with pytest.raises(MeasureError, match=message):
        measure.trip_bracket(reads)


def test_invert_curve():
    sweep = np.linspace(0.0, 1.0, 101)
    current = 20e-6 * sweep ** 2
    levels = measure.invert_curve(sweep, current, [5e-6, 20e-6, 45e-6, -1e-6])
    assert levels == pytest.approx([0.5, 1.0, 1.0, 0.0], abs=1e-3)
    # a dip in the curve does not fold the inverse back
    assert measure.invert_curve([0, 1, 2, 3], [0, 2, 1, 4], [3])[0] == pytest.approx(2 + 1 / 2)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.invert_curve([0, 1, 2], [3, 2, 1], [1])


def test_settled():
    geometric = [0.66 - 0.1 * 0.6 ** index for index in range(6)]
    assert measure.settled(geometric, 1e-4) == pytest.approx(0.66)
    falling = [0.5 + 0.2 * 0.5 ** index for index in range(4)]
    assert measure.settled(falling, 1e-4) == pytest.approx(0.5)
    ringing = [0.6 + 0.08 * (-0.5) ** index for index in range(5)]
    assert measure.settled(ringing, 1e-4) == pytest.approx(0.6)
    assert measure.settled([0.1, 0.65, 0.65002], 1e-4) == pytest.approx(0.65002)


@pytest.mark.parametrize("values, message", [
    ([0.1, 0.2, 0.4], "not converging"),
    ([0.1, 0.2, 0.295], "not converging"),
    ([0.5, 0.5, 0.6], "not converging"),
    ([0.1, 0.2], "at least 3"),
    ([0.1, math.nan, 0.2], "non-finite"),
])
def test_settled_rejects(values, message):
    with pytest.raises(MeasureError, match=message):
        measure.settled(values, 1e-4)
