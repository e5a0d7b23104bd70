import numpy as np
import pytest

from benches import macro_mismatch, measure, stimulus
from benches.measure import MeasureError

# a nominal cell of 6 uA/V above 0.1 V
CURVE = {"sweep": np.linspace(-0.6, 1.9, 26), "zero": 0.0, "one": 4e-6, "shift": -0.05, "aged_zero": -0.1}
CURVE["current"] = np.clip(CURVE["sweep"] - 0.1, 0.0, None) * 6e-6
WINDOW = (0.0, 6e-6)
FLAT = (np.array([0.25, 6.0]), np.array([0.0, 0.0]))


def test_read_errors():
    reads = [(0, 0, 1), (0, 1, 1), (3, 1, 0), (3, 0, None), (5, 0, 0), (5, 1, 1), (7, 0, 1)]
    errors = measure.read_errors(reads)
    assert errors == {"bit_errors": 4, "zero_as_one": 2, "one_as_zero": 1, "undecided": 1,
                      "failing_columns": [0, 3, 7]}
    assert measure.read_errors(reversed(reads)) == errors


def test_read_errors_without_errors():
    errors = measure.read_errors([(column, column % 2, column % 2) for column in range(16)])
    assert errors["bit_errors"] == 0 and errors["failing_columns"] == []


@pytest.mark.parametrize("reads, message", [
    ([], "no reads"),
    ([(0, 2, 1)], "expected 2"),
    ([(0, 1, 0.5)], "read 0.5"),
    ([(-1, 1, 1)], "not an index"),
    ([(True, 1, 1)], "not an index"),
    ([("3", 1, 1)], "not an index"),
])
def test_read_errors_rejects(reads, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_errors(reads)


def test_die_spread():
    mean, sigma, lowest, highest = measure.die_spread([1.0, 4.0, 2.0, 3.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx((5 / 3) ** 0.5)
    assert (lowest, highest) == (1.0, 4.0)
    assert measure.die_spread([3.0, 2.0, 4.0, 1.0]) == pytest.approx((mean, sigma, lowest, highest))
    # n - 1, so two values 2 apart give sqrt(2), not 1
    assert measure.die_spread([-1.0, 1.0])[1] == pytest.approx(2 ** 0.5)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], ["a", "b"], [[1.0, 2.0]]])
def test_die_spread_rejects(values):
    with pytest.raises(MeasureError):
        measure.die_spread(values)


def test_word_reads():
    bits = {(4, f"q{bit}"): bit % 2 for bit in range(16)}
    bits.update({(5, f"q{bit}"): None if bit == 15 else 1 for bit in range(16)})
    reads = macro_mismatch.word_reads(bits, 4, (0, 1), (0x5555, 0xFFFF))
    assert reads[0] == (0, 1, 0) and reads[1] == (1, 0, 1) and reads[16] == (0, 1, 1)
    assert reads[31] == (15, 1, None)
    errors = measure.read_errors(reads)
    assert (errors["zero_as_one"], errors["one_as_zero"], errors["undecided"]) == (8, 8, 1)


def test_trip_program_reads_both_orders_then_the_ladder_upward():
    program, first = macro_mismatch.trip_program(9)
    kinds = [cycle.kind for cycle in program.cycles]
    assert kinds[:6] == ["read"] * 6
    assert kinds[6:9] == ["write", "write", "hold"]
    assert (program.cycles[6].row, program.cycles[6].word) == (0, 0xFFFF)
    assert (program.cycles[7].row, program.cycles[7].word) == (1, 0)
    assert program.cycles[8].hold == pytest.approx(25e-6)
    rows = [cycle.row for cycle in program.cycles[9:]]
    assert rows == [1, 0, 1] + list(range(2, 16))
    assert first == 10 and program.cycles[first].row == macro_mismatch.ONE_ROW
    assert program.code == 9 and program.cycles[-1].start > program.cycles[8].start + 25e-6


def test_coarse_levels():
    levels = macro_mismatch.coarse_levels(CURVE, 1.62)
    assert len(levels) == 16 * 14
    ladder = [levels[(5, row)] for row in macro_mismatch.LADDER_ROWS]
    assert ladder == [levels[(0, row)] for row in macro_mismatch.LADDER_ROWS]
    assert ladder[0] == pytest.approx(-0.4) and ladder[-1] == 1.62
    assert ladder == sorted(ladder)
    # 0.25 sixth of 4 uA on 6 uA/V above 0.1 V, then the read-time shift
    assert ladder[1] == pytest.approx(0.1 + 4e-6 * 0.25 / 6 / 6e-6 - 0.05, abs=1e-4)
    assert ladder[-2] == pytest.approx(0.1 + 4e-6 * 4.5 / 6 / 6e-6 - 0.05, abs=1e-4)


def test_by_column():
    reads = [(0, 0, None, 5e-6, 1), (1, 0, None, 4e-6, 1), (0, 1, None, 1e-9, 0), (1, 1, None, 2e-9, 0),
             (0, 2, 0.3, 2e-6, 1), (1, 2, 0.3, 1e-6, 0)]
    columns = macro_mismatch.by_column(reads)
    assert columns[0]["zero"] == 1e-9 and columns[0]["one"] == 5e-6
    assert columns[1]["zero"] == 2e-9 and columns[1]["one"] == 4e-6
    assert columns[1]["reads"] == [(0, None, 4e-6, 1), (1, None, 2e-9, 0), (2, 0.3, 1e-6, 0)]


@pytest.mark.parametrize("reads, message", [
    ([], "no reads"),
    ([(0, 0, None, 5e-6, 1)], "0 reads of the aged '0'"),
    ([(0, 0, None, 5e-6, 1), (0, 1, None, 1e-9, 0), (0, 1, None, 1e-9, 0)], "2 reads of the aged '0'"),
    ([(0, 0, None, 1e-9, 1), (0, 1, None, 5e-6, 0)], "no read window"),
])
def test_by_column_rejects(reads, message):
    with pytest.raises(MeasureError, match=message):
        macro_mismatch.by_column(reads)


def test_bracket():
    reads = [(0, None, 5e-6, 1), (1, None, 1e-9, 0), (2, 0.2, 1e-6, 0), (3, 0.3, 2e-6, 1), (4, 0.25, 1.5e-6, 0),
             (5, 0.28, 1.7e-6, None)]
    assert macro_mismatch.bracket(reads, WINDOW) == (1.5e-6, 2e-6, False)
    assert macro_mismatch.bracket(reads[::-1], WINDOW) == (1.5e-6, 2e-6, False)


def test_bracket_takes_a_crossover_as_the_balanced_band():
    # half a sixth of a 6 uA window is 0.5 uA
    reads = [(0, None, 5e-6, 1), (1, None, 1e-9, 0), (2, 0.2, 1.9e-6, 1), (3, 0.3, 2.3e-6, 0), (4, 0.3, 2.5e-6, 1)]
    assert macro_mismatch.bracket(reads, WINDOW) == (1.9e-6, 2.3e-6, True)
    assert macro_mismatch.bracket(reads[::-1], WINDOW) == (1.9e-6, 2.3e-6, True)
    reads[3] = (3, 0.3, 2.45e-6, 0)
    with pytest.raises(MeasureError, match="not monotone"):
        macro_mismatch.bracket(reads, WINDOW)


def test_bracket_of_a_zero_read_as_one():
    reads = [(0, None, 5e-6, 1), (1, None, 1e-9, 1), (2, -0.4, 1e-12, 0)]
    assert macro_mismatch.bracket(reads, WINDOW) == (1e-12, 1e-9, False)


@pytest.mark.parametrize("reads, message", [
    ([(0, None, 5e-6, 1), (1, None, 1e-9, 1), (2, -0.4, 1e-12, 1)], "reads '1' down to 1e-12 A"),
    ([(0, None, 5e-6, 0), (1, None, 1e-9, 0), (2, 1.6, 9e-6, 0)], "reads '0' up to 9e-06 A"),
    ([(0, None, 5e-6, None)], "no decided read"),
    ([(0, None, 5e-6, 0), (1, None, 1e-6, 1)], "not monotone"),
])
def test_bracket_rejects(reads, message):
    with pytest.raises(MeasureError, match=message):
        macro_mismatch.bracket(reads, WINDOW)


def test_ladder_levels():
    reads = [(2, 0.9, 6e-6, 1), (2, 0.5, 2e-6, 1), (3, 0.3, 1.2e-6, 0), (4, 0.0, 1e-8, 0), (1, None, 3e-6, 1)]
    levels = macro_mismatch.ladder_levels(reads, CURVE, WINDOW, (1e-6, 2.5e-6), (2, 3, 4), -0.4, 1.62, FLAT)
    # targets 1.375, 1.75 and 2.125 uA; offsets 0.5 - 0.4333 and 0.3 - 0.3, and their median for row 4
    assert levels[2] == pytest.approx(0.1 + 1.375 / 6 + 0.5 - (0.1 + 2 / 6), abs=1e-6)
    assert levels[3] == pytest.approx(0.1 + 1.75 / 6 + 0.3 - (0.1 + 1.2 / 6), abs=1e-6)
    assert levels[4] == pytest.approx(0.1 + 2.125 / 6 + (0.5 - (0.1 + 2 / 6) + 0.0) / 2, abs=1e-6)
    assert levels[2] < levels[4]


def test_ladder_levels_follow_the_profile():
    # the profile falls by 10 mV a sixth; the cell read 2 sixths at 0.5 V, 86.7 mV over the profile there
    profile = (np.array([0.0, 6.0]), np.array([0.0, -0.06]))
    reads = [(2, 0.5, 2e-6, 1)]
    levels = macro_mismatch.ladder_levels(reads, CURVE, WINDOW, (1e-6, 2.5e-6), (2,), -0.4, 1.62, profile)
    assert levels[2] == pytest.approx(0.1 + 1.75 / 6 - 0.0175 + (0.5 - (0.1 + 2 / 6) + 0.02), abs=1e-6)
    flat = macro_mismatch.ladder_levels(reads, CURVE, WINDOW, (1e-6, 2.5e-6), (2,), -0.4, 1.62, FLAT)
    assert flat[2] - levels[2] == pytest.approx(0.0175 - 0.02, abs=1e-6)


def test_offset_profile():
    columns = {
        0: {"zero": 0.0, "one": 6e-6, "reads": [(3, 0.3, 1e-6, 0), (4, 0.6, 3e-6, 1), (5, -0.4, 1e-8, 0)]},
        1: {"zero": 0.0, "one": 6e-6, "reads": [(3, 0.3, 1.2e-6, 0), (4, 0.6, 3.6e-6, 1), (5, -0.4, 1e-8, 0),
                                                  (1, None, 1e-9, 0)]},
    }
    sixths, offsets = macro_mismatch.offset_profile(columns, CURVE, (5, 4, 3))
    assert sixths == pytest.approx([1.1, 3.3])
    assert offsets == pytest.approx([(0.3 - (0.1 + 1 / 6) + 0.0) / 2, (0.0 - 0.1) / 2])
    with pytest.raises(MeasureError, match="no coarse row"):
        macro_mismatch.offset_profile(columns, CURVE, (5, 1))


def test_ladder_levels_are_held_to_the_limits():
    reads = [(2, 0.5, 2e-6, 1), (3, 1.5, 2e-6, 1)]
    assert macro_mismatch.ladder_levels(reads, CURVE, WINDOW, (1e-6, 3e-6), (2, 3), 0.2, 1.62, FLAT) == pytest.approx(
        {2: 0.1 + 1 / 3 * 5 / 6 + 0.5 - (0.1 + 1 / 3), 3: 0.1 + 1 / 3 * 7 / 6 + 1.5 - (0.1 + 1 / 3)})
    levels = macro_mismatch.ladder_levels(reads, CURVE, WINDOW, (1e-6, 3e-6), (2, 3), 0.5, 1.5, FLAT)
    assert levels[2] == pytest.approx(0.5)
    assert levels[3] == pytest.approx(1.5)


def test_ladder_levels_rejects_cells_without_a_read():
    reads = [(2, 0.0, 1e-8, 0), (1, None, 3e-6, 1)]
    with pytest.raises(MeasureError, match="no ladder cell"):
        macro_mismatch.ladder_levels(reads, CURVE, WINDOW, (1e-6, 3e-6), (2, 3), -0.4, 1.62, FLAT)


def test_write_trips(tmp_path):
    rows = [{"column": 0, "i_zero_ua": 0.001, "trip_sixths": 1.23456789}]
    macro_mismatch.write_trips(tmp_path / "trips.csv", rows)
    assert (tmp_path / "trips.csv").read_text().splitlines() == ["column,i_zero_ua,trip_sixths", "0,0.001,1.23457"]


def test_ladder_rows_fill_the_column():
    assert macro_mismatch.LADDER_ROWS == tuple(range(2, stimulus.ROWS))
    assert macro_mismatch.ONE_ROW not in macro_mismatch.LADDER_ROWS
    assert macro_mismatch.ZERO_ROW not in macro_mismatch.LADDER_ROWS


def test_shipped_program_keeps_the_time_of_each_read_after_its_write():
    every, _ = macro_mismatch.shipped_program(set(range(16)))
    edges, starts = macro_mismatch.shipped_program({3, 4, 12})
    every.place()
    kinds = [cycle.kind for cycle in edges.cycles]
    assert kinds[:6] == ["read"] * 6 and all(cycle.row == 0 for cycle in edges.cycles[:6])
    assert [cycle.word for cycle in edges.cycles[6:22]] == [0xFFFF] * 8 + [0] * 8
    assert [(swapped, code) for swapped, code, _ in starts] == [(0, 3), (0, 4), (0, 12), (1, 3), (1, 4), (1, 12)]
    full = {(cycle.code, cycle.row, cycle.start > every.cycles[300].start): cycle.start
            for cycle in every.cycles if cycle.kind == "read" and cycle.code is not None}
    for swapped, code, first in starts:
        reads = edges.cycles[first:first + 16]
        assert [cycle.row for cycle in reads] == list(range(16)) and {cycle.code for cycle in reads} == {code}
        # the same time after the write as in the search that reads every code
        written = edges.cycles[6 if not swapped else kinds.index("write", 22)].start
        shipped_written = every.cycles[6 if not swapped else [c.kind for c in every.cycles].index("write", 22)].start
        assert reads[5].start - written == pytest.approx(full[(code, 5, bool(swapped))] - shipped_written)
    second = kinds.index("write", 22)
    assert [cycle.word for cycle in edges.cycles[second:second + 16]] == [0] * 8 + [0xFFFF] * 8


@pytest.mark.parametrize("passed, wanted", [
    ({3: False, 4: True, 5: True, 11: True, 12: True, 13: False}, set()),
    ({3: True, 4: True, 5: True, 11: True, 12: False, 13: False}, {2}),
    ({3: False, 4: True, 5: True, 11: False, 12: False, 13: False}, {6, 7, 8, 9, 10}),
    ({0: True, 1: True, 14: True, 15: True}, set()),
    ({3: False, 4: False, 5: False, 11: False, 12: False, 13: False}, {6, 7, 8, 9, 10}),
])
def test_codes_to_read_settle_both_ends(passed, wanted):
    assert macro_mismatch.codes_to_read({"low": 4, "high": 12}, passed) == wanted
