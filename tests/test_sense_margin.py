import numpy as np
import pytest

from benches import light, sense_margin, stimulus
from benches.measure import MeasureError

VDD = 1.8

TOP = """* test top
.subckt column_top VDD VSS CLK WE Q0
XTIM CLK WE PRE_N WCLK VDD VSS timing
XCOL {clock} RWL0
+ PRE_N Q0 VDD VSS column
.ends column_top
"""

REFERENCE = """* test reference
.subckt ref_column RWW REN VBREF VDD VSS
XM1 MID RWW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ minimum
XM2 MID REN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C_HOLD VBREF VSS 50f $ hold
XCH HOLD VBREF sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ref_column
"""


def pulse(rise, fall, high=VDD, low=0.0, edge=0.1e-9):
    """A recorded window from LEAD before the edge to one period on, as breakpoints."""
    times = [-light.LEAD, rise, rise + edge, fall, fall + edge, stimulus.PERIOD - light.LEAD]
    levels = [low, low, high, high, low, low]
    return np.array(times), np.array(levels)


def inverted(fall, rise):
    times, levels = pulse(fall, rise)
    return times, VDD - levels


def flat(level=0.0):
    return np.array([-light.LEAD, stimulus.PERIOD - light.LEAD]), np.array([level, level])


def timing(eq_fall=3.3e-9):
    read = {net: pulse(1e-9, 6e-9) for net in light.CONTROL_NETS}
    read.update({"EQ": inverted(eq_fall, 12e-9), "PRE_N": pulse(0.2e-9, 11.8e-9)})
    read.update({"WBEN": flat(), "WBSEL": flat(), "WWL": flat()})
    read.update({"RWL": pulse(0.7e-9, 6.2e-9), "CLK": pulse(0.0, 10e-9)})
    write = {net: flat() for net in light.CONTROL_NETS}
    write.update({"EQ": flat(VDD), "ISO": flat(VDD), "WBEN": pulse(0.5e-9, 5.2e-9), "WWL": pulse(1.4e-9, 4e-9)})
    write.update({"RWL": flat(), "CLK": pulse(0.0, 10e-9)})
    after_read = dict(read)
    after_read["EQ"] = inverted(eq_fall, 11.7e-9)
    return {"write": write, "read": read, "read_after_read": after_read}


def test_column_clock(tmp_path):
    path = tmp_path / "column_top.spice"
    path.write_text(TOP.format(clock="CLK"))
    assert light.column_clock(path) == "v(clk)"
    path.write_text(TOP.format(clock="WCLK"))
    assert light.column_clock(path) == "v(xdut.wclk)"
    path.write_text(TOP.replace("XCOL", "XCOLUMN").format(clock="CLK"))
    with pytest.raises(MeasureError, match="XCOL"):
        light.column_clock(path)


def test_reference_nodes(tmp_path):
    path = tmp_path / "ref_column.spice"
    path.write_text(REFERENCE)
    assert light.reference_nodes(path) == ["mid", "hold"]
    path.write_text(REFERENCE.replace("sky130_fd_pr__pfet_01v8", "pfet"))
    with pytest.raises(MeasureError, match="no device model"):
        light.reference_nodes(path)


def test_reference_nodes_of_the_project():
    nodes = light.reference_nodes()
    assert "mo" in nodes and "rpd" in nodes and "dd" in nodes
    assert "vbref" not in nodes and "vdd" not in nodes


def test_kinds():
    program = stimulus.Program()
    program.write(0, 1)
    program.read(0)
    program.read(1)
    program.hold(1e-6)
    program.read(2)
    program.place()
    assert [kind for _, kind in light.kinds(program)] == ["write", "read", "read_after_read", "read"]
    program.refresh(3)
    with pytest.raises(MeasureError, match="refresh"):
        light.kinds(program)


def test_controls_replay_each_cycle():
    program = stimulus.Program(code=5)
    program.write(3, 1)
    program.read(3)
    program.read(4)
    program.place()
    waves = light.controls(program, VDD, timing())
    write, first, second = program.cycles

    def level(name, time):
        times, levels = zip(*waves[name].points)
        return np.interp(time, times, levels)

    # EQ falls at the recorded time after each read edge, and the second read uses its own record
    assert level("EQ", first.start + 3.2e-9) == pytest.approx(VDD)
    assert level("EQ", first.start + 3.45e-9) == pytest.approx(0.0)
    assert level("EQ", first.start + 12.15e-9) == pytest.approx(VDD)
    assert level("EQ", first.start + 11.75e-9) == pytest.approx(0.0)
    assert level("EQ", second.start + 11.85e-9) == pytest.approx(VDD)
    assert level("EQ", write.start + 3.45e-9) == pytest.approx(VDD)

    # the word lines of the addressed rows only
    assert level("RWL3", first.start + 3e-9) == pytest.approx(VDD)
    assert level("RWL4", first.start + 3e-9) == pytest.approx(0.0)
    assert level("RWL4", second.start + 3e-9) == pytest.approx(VDD)
    assert level("WWL3", write.start + 2e-9) == pytest.approx(VDD)
    assert level("WWL3", first.start + 2e-9) == pytest.approx(0.0)

    # D ahead of the write, and the static trim code
    assert level("D", write.start) == pytest.approx(VDD)
    assert [level(f"TRIM{bit}", 0.0) for bit in range(4)] == pytest.approx([VDD, 0.0, VDD, 0.0])
    times = [time for time, _ in waves["EQ"].points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_eq_fall():
    assert light.eq_fall(timing(eq_fall=3.3e-9), "read", VDD) == pytest.approx(3.35e-9)
    assert light.eq_fall(timing(eq_fall=4.1e-9), "read", VDD) == pytest.approx(4.15e-9)
    with pytest.raises(MeasureError, match="fall"):
        light.eq_fall(timing(), "write", VDD)


def test_check():
    light.check(timing(), VDD)
    late = timing()
    late["read"]["EQ"] = (np.array([-light.LEAD, 3.3e-9, 3.4e-9, 19.5e-9]), np.array([VDD, VDD, 0.0, 0.0]))
    with pytest.raises(MeasureError, match="EQ ends the recorded read cycle"):
        light.check(late, VDD)
    flat = timing()
    flat["read"]["SAE"] = pulse(1e-9, 6e-9, high=0.2)
    with pytest.raises(MeasureError, match="SAE does not switch"):
        light.check(flat, VDD)


SWEEP = np.linspace(-0.6, 1.9, 251)
CURRENT = 20e-6 * np.clip(SWEEP, 0.0, None)
WINDOW = 20e-6


def reads(triples):
    """Reads of (row, storage level, bit), each row's cell conducting as the test curve shifted by row * 10 mV."""
    return [(row, level, float(np.interp(level - row * 0.01, SWEEP, CURRENT)), bit) for row, level, bit in triples]


def test_shifts():
    shift = sense_margin.shifts(reads([(0, 0.5, 1), (3, 0.5, 1), (3, 0.7, 0), (5, 0.06, 0)]), SWEEP, CURRENT, WINDOW)
    # row 5 conducts under a quarter sixth, so its read gives no shift
    assert shift == pytest.approx({0: 0.0, 3: 0.03}, abs=1e-6)


def test_refine_narrow_bracket():
    narrow = reads([(0, 0.0, 0), (1, 0.31, 0), (0, 0.32, 1), (2, 1.0, 1)])
    assert sense_margin.refine(narrow, SWEEP, CURRENT, WINDOW, -0.3, VDD, 0.0) == {}


def test_refine_wide_bracket():
    wide = reads([(0, 0.0, 0), (1, 0.26, 0), (2, 0.52, 1), (3, 1.03, 1)])
    levels = sense_margin.refine(wide, SWEEP, CURRENT, WINDOW, -0.3, VDD, 0.05)
    # 5 uA of a 20 uA window is 1.5 sixths, so seven levels give steps of 0.19 of a sixth
    assert sorted(levels) == list(range(7))
    targets = np.linspace(5e-6, 10e-6, 9)[1:-1]
    # rows 1 to 3 were read in the window and take their own shift, rows 0 and 4 on the middle one
    order = [1, 2, 3, 0, 4, 5, 6]
    placed = [np.interp(levels[row] - row * 0.01, SWEEP, CURRENT) for row in order]
    assert placed[:3] == pytest.approx(targets[:3], abs=1e-9)
    error = 20e-6 * (0.02 - 0.01 * np.array(order[3:]))
    assert placed[3:] == pytest.approx(targets[3:] + error, abs=1e-9)
    # the same reads in another order give the same levels
    assert sense_margin.refine(wide[::-1], SWEEP, CURRENT, WINDOW, -0.3, VDD, 0.05) == pytest.approx(levels)


def test_refine_open_ends():
    below = sense_margin.refine(reads([(0, 0.0, 1), (1, 0.5, 1)]), SWEEP, CURRENT, WINDOW, -0.3, VDD, 0.0)
    assert below[0] == pytest.approx(-0.3)
    assert max(below.values()) < 0.0
    above = sense_margin.refine(reads([(0, 0.0, 0), (1, 1.0, 0)]), SWEEP, CURRENT, WINDOW, -0.3, VDD, 0.0)
    assert max(above.values()) == pytest.approx(VDD)
    assert min(above.values()) > 1.0


@pytest.mark.parametrize("triples, message", [
    ([(0, -0.3, 1), (1, 0.5, 1)], "near no current"),
    ([(0, 0.0, 0), (1, VDD, 0)], "at VDD"),
    ([(0, 0.2, 1), (1, 0.6, 0)], "not monotone"),
    ([(0, 0.2, None), (1, 0.6, 1)], "undecided"),
])
def test_refine_rejects(triples, message):
    with pytest.raises(MeasureError, match=message):
        sense_margin.refine(reads(triples), SWEEP, CURRENT, WINDOW, -0.3, VDD, 0.0)


def test_vbref_load(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("XLRENN VSS REN VSS VSS nfet w=31.5 l=0.15\n"
                   "XLVBN VSS VBREF VSS VSS sky130_fd_pr__nfet_01v8 w=126 l=0.5 ad=36.54 $ loads\n"
                   "C_VBREF VBREF VSS 205.85f $ wire\n")
    assert light.vbref_load(top) == ["XLVBN 0 vbref 0 0 sky130_fd_pr__nfet_01v8 w=126 l=0.5 ad=36.54",
                                     "C_VBREF vbref 0 205.85f"]


@pytest.mark.parametrize("text", ["XLRENN VSS REN VSS VSS nfet w=1 l=1\nC_VBREF VBREF VSS 1f\n",
                                  "XLVBN VSS REN VSS VSS nfet w=1 l=1\nC_VBREF VBREF VSS 1f\n",
                                  "XLVBN VSS VBREF VSS VSS nfet w=1 l=1\n"])
def test_vbref_load_rejects(tmp_path, text):
    top = tmp_path / "top.spice"
    top.write_text(text)
    with pytest.raises(MeasureError):
        light.vbref_load(top)
