"""Trip current of one column in a mismatch sample, in sixths of the aged '1' to '0' window."""
import math

import numpy as np

from benches import decks, light, measure, probes, stimulus
from benches.stimulus import ROOT

ONE_ROW = 0
ZERO_ROW = 1
EMPTY_ROW = 15
SETTLE_READS = 6
TRIM_SETTLE_READS = decks.PRIMING_READS
VBREF_SETTLED = 2e-4
COARSE_SIXTHS = (0.75, 1.5, 2.25, 3.0)
OPEN_LEVELS = 3
LOW_DROP = 0.3
STEP_SIXTHS = 0.2
RESOLUTION_SIXTHS = 0.25
# reads that cross over within this band of the trip are taken as the balanced latch deciding at random
BALANCE_SIXTHS = RESOLUTION_SIXTHS / 4
REFINE_RUNS = 5
TRIM_RUNS = 3
TRIM_PROBES = 3
BEFORE_EQ = 50e-12
REFERENCE = ["v(vbref)"] + [f"v(xref.xref.{node})" for node in light.reference_nodes()]
# Q holds its data until the next read, so it is taken at the end of the recorded period
Q_DELAY = stimulus.PERIOD - light.LEAD


def storage(row):
    return f"v({probes.node('xcol', f'xc{row}.sn')})"


def read_device(row):
    return probes.currents("xcol", f"xc{row}.xmr")


def curve_cell(start, stop, vdd):
    """A nominal cell beside the column whose storage node ramps during the hold, for current against level.

    The cell is the schematic gc3t under a name of its own, because the drawn column brings no
    gc3t subcircuit into the netlist.
    """
    cell = (ROOT / "spice" / "gc3t.spice").read_text().replace(".subckt gc3t ", ".subckt gc3t_curve ")
    return [line for line in cell.splitlines() if line.strip()] + [
        "XIV wwl_iv 0 rwl_iv rbl_iv 0 gc3t_curve",
        "V_IV_WWL wwl_iv 0 0",
        f"V_IV_RWL rwl_iv 0 {vdd}",
        "V_IV_RBL rbl_iv 0 0.8",
        f"V_IV_SN xiv.sn 0 pwl(0 {-2 * LOW_DROP} {start:.12g} {-2 * LOW_DROP} {stop:.12g} {vdd + 0.1:g})",
    ]


def nominal(folder, name, vdd, temp, timing, settle, reads=(), code=0, curve=False):
    """Write a '1' and a '0', hold them 25 us with WBL at 0 V, settle the reference with reads of an empty row.

    The reads given as (row, code) follow. Returns the aged levels, the bits read, the cell
    current when EQ falls in the first read of the '1', the state of the reference column
    after the settling reads with VBREF at the limit they converge to, and, if asked, the
    nominal cell current against storage level with the bitline at 0.8 V.
    """
    program = stimulus.Program(code=code)
    program.write(ONE_ROW, 1)
    program.write(ZERO_ROW, 0)
    program.hold(decks.TRIM_HOLD)
    for _ in range(settle):
        program.read(EMPTY_ROW)
    settling = program.cycles[-settle:]
    first = len(program.cycles)
    for row, read_code in reads:
        program.read(row, code=read_code)
    program.place()
    hold = next(cycle for cycle in program.cycles if cycle.kind == "hold")
    aged_at = hold.start + hold.hold - 1e-9

    levels = [storage(ONE_ROW), storage(ZERO_ROW)]
    vectors = ["v(q0)"] + read_device(ONE_ROW) + levels + REFERENCE
    extra = []
    if curve:
        extra = curve_cell(hold.start, aged_at, vdd)
        vectors += ["v(xiv.sn)", "i(v_iv_rbl)"]
    top = light.top(program, vdd, timing, nominal_reference=True)
    text = decks.deck(f"sense margin, {name}", top, program, vdd, temp, extra=extra, nominal=True,
                      save=decks.saved(vectors, f"{name}.txt"))
    decks.run(text, name, folder)
    waves = measure.read_wrdata(folder / f"{name}.txt")
    time = waves["time"]

    ends = [cycle.start + Q_DELAY for cycle in settling]
    state = {vector: measure.level_at(time, waves[vector], ends[-1]) for vector in REFERENCE}
    sequence = [measure.level_at(time, waves["v(vbref)"], end) for end in ends]
    state["v(vbref)"] = measure.settled(sequence, VBREF_SETTLED)
    bits = decks.bits_after(waves, program, ["q0"], vdd, delay=Q_DELAY)
    result = {
        "one": measure.level_at(time, waves[levels[0]], aged_at),
        "zero": measure.level_at(time, waves[levels[1]], aged_at),
        "state": state,
        "bits": [bits[(first + offset, "q0")] for offset in range(len(reads))],
    }
    one = next(((cycle, kind) for cycle, kind in light.kinds(program) if kind != "write" and cycle.row == ONE_ROW),
               None)
    if one:
        fall = one[0].start + light.eq_fall(timing, one[1], vdd)
        result["one_current"] = measure.level_at(time, probes.current(waves, read_device(ONE_ROW)), fall - BEFORE_EQ)
    if curve:
        during = (time > hold.start) & (time < aged_at)
        result["sweep"] = waves["v(xiv.sn)"][during]
        result["current"] = -waves["i(v_iv_rbl)"][during]
    return result


def replay(folder, name, vdd, temp, timing, code, reads, levels, state, sampled=True):
    """Read rows preset to storage levels, from the settled reference state, one read each as (row, code).

    The supply is on from the start, because the preset state holds only with every device
    biased from its first step. A read of the empty row comes first, because the first read
    after the start decided '0' at a current 0.3 uA above the trip at tt. Returns (row,
    level, current when EQ falls, bit) for each read that was asked for.
    """
    program = stimulus.Program(code=code)
    program.read(EMPTY_ROW)
    for row, read_code in reads:
        program.read(row, code=read_code)
    program.place()
    nodes = {"v(vdd)": vdd, **state, **{storage(row): level for row, level in levels.items()}}
    top = light.top(program, vdd, timing, nominal_reference=True)
    top.append(".ic " + " ".join(f"{node}={value:.5f}" for node, value in nodes.items()))
    devices = sorted({vector for row, _ in reads for vector in read_device(row)})
    text = decks.deck(f"sense margin, {name}", top, program, vdd, temp, nominal=not sampled, ramp=False,
                      save=decks.saved(["v(q0)"] + devices, f"{name}.txt"))
    decks.run(text, name, folder)
    waves = measure.read_wrdata(folder / f"{name}.txt")
    bits = decks.bits_after(waves, program, ["q0"], vdd, delay=Q_DELAY)
    result = []
    for index, (cycle, kind) in enumerate(light.kinds(program)):
        if index == 0:
            continue
        fall = cycle.start + light.eq_fall(timing, kind, vdd)
        current = measure.level_at(waves["time"], probes.current(waves, read_device(cycle.row)), fall - BEFORE_EQ)
        result.append((cycle.row, levels[cycle.row], current, bits[(index, "q0")]))
    return result


def search(folder, timing, curve=False):
    """Trim window and code of the nominal column at 1.62 V and 27 C.

    The '1' reads correctly up to some code and the '0' from some code on, so the first run
    reads the '1' at code 15 and the '0' at code 0, and later runs, from the same aged levels
    and reference state, read a few codes inside whichever edge is still open.
    """
    vdd, temp = decks.TRIM_VDD, decks.TRIM_TEMP
    # the settling reads run at code 15, because a code change before the first read kicked
    # VBREF by 6 mV at the end of the last settling read, where the settled value is taken
    first = nominal(folder, "search", vdd, temp, timing, TRIM_SETTLE_READS, [(ONE_ROW, 15), (ZERO_ROW, 0)],
                    code=15, curve=curve)
    one = {15: first["bits"][0] == 1}
    # the '0' edge is searched on codes counted down from 15
    zero = {15: first["bits"][1] == 0}

    for run in range(TRIM_RUNS + 1):
        one_open = measure.pass_run(one)[1]
        zero_open = measure.pass_run(zero)[1]
        if not one_open and not zero_open:
            break
        if run == TRIM_RUNS:
            raise measure.MeasureError(f"trim window still open after {TRIM_RUNS} more runs")
        reads = [(ONE_ROW, code) for code in measure.spread(one_open, TRIM_PROBES)]
        reads += [(ZERO_ROW, 15 - code) for code in measure.spread(zero_open, TRIM_PROBES)]
        levels = {ONE_ROW: first["one"], ZERO_ROW: first["zero"]}
        results = replay(folder, f"search{run + 2}", vdd, temp, timing, 0, reads, levels, first["state"],
                         sampled=False)
        for (row, code), (_, _, _, bit) in zip(reads, results):
            if row == ONE_ROW:
                one[code] = bit == 1
            else:
                zero[15 - code] = bit == 0

    high = measure.pass_run(one)[0]
    low = 15 - measure.pass_run(zero)[0]
    low, high, code = measure.trim_window([low <= code <= high for code in range(16)])
    return {"low": low, "high": high, "code": code, "nominal": first}


def shifts(reads, sweep, current, window):
    """Each row's storage-level shift against the nominal curve, from its latest read above a quarter sixth.

    The rows keep their own mismatch from run to run, so a row read once can be placed at a
    chosen current much closer than the nominal curve alone would place it. A read far below
    the window says little about the shift, because the static and dynamic currents part
    there.
    """
    return {row: level - measure.invert_curve(sweep, current, [amps])[0]
            for row, level, amps, _ in reads if amps >= window / 24}


def refine(reads, sweep, current, window, bottom, top, shift):
    """Levels by row for the next sampled run, or none when the trip is bracketed closely enough.

    When even the least current read '1', the levels run down to one near zero current, and
    when even the largest read '0', up to a cell at VDD, spread evenly in voltage, because
    the nominal current is too small to place them below the '0'. Inside a bracket the
    levels aim at currents evenly spaced across it, each row shifted by its own offset, or by
    the given shift before any row has one.
    """
    low, high = measure.trip_bracket([(amps, bit) for _, _, amps, bit in reads], window * BALANCE_SIXTHS / 6)
    level_of = {amps: level for _, level, amps, _ in reads}
    if low is None:
        if min(level_of.values()) <= bottom:
            raise measure.MeasureError(f"reads '1' at {min(level_of):.3g} A, with the cell near no current")
        step = (level_of[high] - bottom) / (OPEN_LEVELS + 1)
        return {row: bottom + row * step for row in range(OPEN_LEVELS + 1)}
    if high is None:
        if max(level_of.values()) >= top:
            raise measure.MeasureError(f"reads '0' at {max(level_of):.3g} A, with the cell at VDD")
        step = (top - level_of[low]) / (OPEN_LEVELS + 1)
        return {row: level_of[low] + (row + 1) * step for row in range(OPEN_LEVELS + 1)}
    width = 6 * (high - low) / window
    if width <= RESOLUTION_SIXTHS:
        return {}
    # two targets at least, since a row's read can land a fraction of a sixth off its aim
    count = min(max(math.ceil(width / STEP_SIXTHS) - 1, 2), EMPTY_ROW)
    targets = [low + (high - low) * index / (count + 1) for index in range(1, count + 1)]
    known = shifts(reads, sweep, current, window)
    # rows not yet read above the window's foot take the middle shift of those that were
    typical = float(np.median(list(known.values()))) if known else shift
    rows = sorted(known) + [row for row in range(EMPTY_ROW) if row not in known]
    levels = measure.invert_curve(sweep, current, targets)
    return {row: min(max(level + known.get(row, typical), bottom), top) for row, level in zip(rows, levels)}


def main():
    corner = stimulus.corner()
    vdd, temp = corner["vdd"], corner["temp"]
    folder = corner["dir"]
    same = vdd == decks.TRIM_VDD and temp == decks.TRIM_TEMP

    trim_timing = light.record(folder / "trim", decks.TRIM_VDD, decks.TRIM_TEMP)
    trim = search(folder / "trim", trim_timing, curve=same)
    if same:
        timing, aged = trim_timing, trim["nominal"]
    else:
        timing = light.record(folder / "corner", vdd, temp)
        aged = nominal(folder / "corner", "aged", vdd, temp, timing, SETTLE_READS, [(ONE_ROW, None)],
                       code=trim["code"], curve=True)
    sweep, current = aged["sweep"], aged["current"]

    # the read current when EQ falls differs from the static curve by close to a level shift
    i_zero_nominal = measure.level_at(sweep, current, aged["zero"])
    i_one_nominal = aged["one_current"]
    if not i_one_nominal > i_zero_nominal:
        raise measure.MeasureError(f"no nominal window: {i_zero_nominal:.3g} A at '0', {i_one_nominal:.3g} A at '1'")
    shift = aged["one"] - measure.invert_curve(sweep, current, [i_one_nominal])[0]

    # the sample's aged '1' after a '0' and '0' after a '1', the harder order for each, then levels upward
    targets = [i_zero_nominal + (i_one_nominal - i_zero_nominal) * sixths / 6 for sixths in COARSE_SIXTHS]
    levels = [aged["one"], aged["zero"]] + [level + shift for level in measure.invert_curve(sweep, current, targets)]
    rows = dict(enumerate(levels))
    reads = replay(folder, "sampled", vdd, temp, timing, trim["code"], [(row, None) for row in rows], rows,
                   aged["state"])
    (_, _, i_one, one_bit), (_, _, i_zero, zero_bit) = reads[ONE_ROW], reads[ZERO_ROW]
    misreads = (one_bit != 1) + (zero_bit != 0)
    if not i_one > i_zero:
        raise measure.MeasureError(f"no read window: {i_zero:.3g} A at '0', {i_one:.3g} A at '1'")

    # finer levels until the trip is bracketed closely enough
    bottom = min(aged["zero"], 0.0) - LOW_DROP
    for run in range(REFINE_RUNS + 1):
        levels = refine(reads, sweep, current, i_one - i_zero, bottom, vdd, shift)
        if not levels:
            break
        if run == REFINE_RUNS:
            raise measure.MeasureError(f"trip not within {RESOLUTION_SIXTHS} of a sixth after {REFINE_RUNS} finer runs")
        # upward, so that a read near the trip follows a '0' as in the first run
        order = sorted(levels, key=levels.get)
        reads += replay(folder, f"finer{run + 1}", vdd, temp, timing, trim["code"], [(row, None) for row in order],
                        levels, aged["state"])
    low, high = measure.trip_bracket([(amps, bit) for _, _, amps, bit in reads], (i_one - i_zero) * BALANCE_SIXTHS / 6)
    trip = (low + high) / 2

    print(f"trim_code = {trim['code']}")
    print(f"trim_low = {trim['low']}")
    print(f"trim_high = {trim['high']}")
    print(f"i_one_ua = {i_one * 1e6:.4f}")
    print(f"i_zero_ua = {i_zero * 1e6:.4f}")
    print(f"i_trip_ua = {trip * 1e6:.4f}")
    print(f"bracket_sixths = {6 * (high - low) / (i_one - i_zero):.4f}")
    print(f"trip_sixths = {measure.trip_sixths(trip, i_zero, i_one):.4f}")
    print(f"misreads = {misreads}")


if __name__ == "__main__":
    decks.bench_main(main, "sense_margin")
