"""Trip current of one column in a mismatch sample, in sixths of the aged '1' to '0' window.

The nominal runs find the shared trim code at the corner's process, 1.8 V and 27 C, and
the aged '1' and '0' storage levels and the cell current against storage level at the
corner's own supply and temperature. The sampled run, with the reference column held
nominal, reads the selected column at storage levels spread evenly in cell current across
the window. The trip current lies between the highest current that reads '0' and the lowest
that reads '1'. Each current is the cell's read current when EQ falls, the sensing bias.
"""
import numpy as np

from benches import decks, light, measure, stimulus

LEVELS = 12
FIRST_LEVEL_ROW = 2
ONE_ROW = 0
ZERO_ROW = 1
EMPTY_ROW = 15
CELL = "xcol.xc{row}"
READ_DEVICE = "@m.xcol.xc{row}.xmr.msky130_fd_pr__nfet_01v8[id]"
EQ_FALL = 3.5e-9 + light.EDGE / 2


def search(folder):
    """The shared trim code, from the nominal column at 1.8 V and 27 C."""
    program = stimulus.Program(code=0)
    program.write(ONE_ROW, 1)
    program.write(ZERO_ROW, 0)
    for _ in range(decks.PRIMING_READS):
        program.read(EMPTY_ROW)
    program.hold(decks.TRIM_HOLD)
    for code in range(16):
        program.read(ONE_ROW, code=code)
        program.read(ZERO_ROW, code=code)
    program.place()
    text = decks.deck(
        "sense margin, trim search", light.top(program, decks.TRIM_VDD), program, decks.TRIM_VDD, decks.TRIM_TEMP,
        nominal=True, save=decks.saved(["v(q0)"], "search.txt"),
    )
    decks.run(text, "search", folder)
    bits = decks.bits_after(measure.read_wrdata(folder / "search.txt"), program, ["q0"], decks.TRIM_VDD)
    reads = [(index, cycle) for index, cycle in enumerate(program.cycles) if cycle.kind == "read" and cycle.code is not None]
    passes = []
    for code in range(16):
        one = [bits[(index, "q0")] for index, cycle in reads if cycle.code == code and cycle.row == ONE_ROW]
        zero = [bits[(index, "q0")] for index, cycle in reads if cycle.code == code and cycle.row == ZERO_ROW]
        passes.append(one == [1] and zero == [0])
    return measure.trim_window(passes)[2]


def aged(folder, vdd, temp):
    """Nominal aged '1' and '0' levels after 25 us at the corner, and cell current against level."""
    program = stimulus.Program(code=0)
    program.write(ONE_ROW, 1)
    program.write(ZERO_ROW, 0)
    program.hold(decks.TRIM_HOLD)
    program.read(EMPTY_ROW)
    program.place()
    hold = next(cycle for cycle in program.cycles if cycle.kind == "hold")
    aged_at = hold.start + hold.hold - 5e-9

    # cell current against storage level at a bitline near the sensing level
    curve = [
        "XIV wwl_iv 0 rwl_iv rbl_iv 0 gc3t",
        "V_IV_WWL wwl_iv 0 0",
        f"V_IV_RWL rwl_iv 0 {vdd}",
        "V_IV_RBL rbl_iv 0 0.8",
        "V_IV_SN xiv.sn 0 0",
    ]
    levels = [f"v(xcol.xc{ONE_ROW}.sn)", f"v(xcol.xc{ZERO_ROW}.sn)"]
    save = decks.saved(levels, "aged.txt") + ["dc V_IV_SN 0 1.4 0.005", "wrdata curve.txt i(v_iv_rbl)"]
    text = decks.deck("sense margin, aged levels", light.top(program, vdd), program, vdd, temp,
                      extra=curve, nominal=True, save=save)
    decks.run(text, "aged", folder)
    waves = measure.read_wrdata(folder / "aged.txt")
    level_one = measure.level_at(waves["time"], waves[levels[0]], aged_at)
    level_zero = measure.level_at(waves["time"], waves[levels[1]], aged_at)
    data = measure.read_wrdata(folder / "curve.txt", scale="v-sweep")
    return level_one, level_zero, data["v-sweep"], -data["i(v_iv_rbl)"]


def levels_for(sweep, current, level_zero, level_one):
    """Storage levels whose nominal cell currents split the window into equal steps."""
    low = np.interp(max(level_zero, sweep[0]), sweep, current)
    high = np.interp(level_one, sweep, current)
    if not high > low:
        raise measure.MeasureError(f"no current window: {low:.3g} A at '0', {high:.3g} A at '1'")
    targets = low + (high - low) * (np.arange(LEVELS) + 0.5) / LEVELS
    increasing = np.maximum.accumulate(current)
    return [float(np.interp(target, increasing, sweep)) for target in targets]


def main():
    corner = stimulus.corner()
    vdd = corner["vdd"]
    folder = corner["dir"]
    code = search(folder / "nominal")
    level_one, level_zero, sweep, current = aged(folder / "nominal", vdd, corner["temp"])
    levels = levels_for(sweep, current, level_zero, level_one)

    program = stimulus.Program(code=code)
    for _ in range(decks.PRIMING_READS):
        program.read(EMPTY_ROW)
    rows = [ONE_ROW, ZERO_ROW] + [FIRST_LEVEL_ROW + index for index in range(LEVELS)]
    for row in rows:
        program.read(row)
    program.place()
    first = len(program.cycles) - len(rows)

    preset = {ONE_ROW: level_one, ZERO_ROW: level_zero}
    preset.update({FIRST_LEVEL_ROW + index: level for index, level in enumerate(levels)})
    extra = [".ic " + " ".join(f"v(xcol.xc{row}.sn)={level:.5f}" for row, level in preset.items())]
    devices = [READ_DEVICE.format(row=row) for row in rows]
    save = decks.saved(["v(q0)"] + devices, "sampled.txt")
    text = decks.deck("sense margin", light.top(program, vdd, nominal_reference=True), program, vdd, corner["temp"],
                      extra=extra, save=save)
    decks.run(text, "sampled", folder)
    waves = measure.read_wrdata(folder / "sampled.txt")
    bits = decks.bits_after(waves, program, ["q0"], vdd)
    cells = {}
    for offset, row in enumerate(rows):
        decision = program.cycles[first + offset].start + EQ_FALL - 50e-12
        cells[f"cell{row}"] = measure.level_at(waves["time"], waves[READ_DEVICE.format(row=row)], decision)

    i_one = cells[f"cell{ONE_ROW}"]
    i_zero = cells[f"cell{ZERO_ROW}"]
    reads = sorted((cells[f"cell{row}"], bits[(first + offset, "q0")]) for offset, row in enumerate(rows) if row >= FIRST_LEVEL_ROW)
    if any(bit is None for _, bit in reads):
        raise measure.MeasureError("an undecided output in the level sweep")
    zeros = [value for value, bit in reads if bit == 0]
    ones = [value for value, bit in reads if bit == 1]
    if not zeros or not ones:
        raise measure.MeasureError("no trip inside the window: every level read the same")
    if max(zeros) > min(ones):
        raise measure.MeasureError("decisions are not monotone in cell current")
    trip = (max(zeros) + min(ones)) / 2

    print(f"trim_code = {code}")
    print(f"i_one_ua = {i_one * 1e6:.4f}")
    print(f"i_zero_ua = {i_zero * 1e6:.4f}")
    print(f"i_trip_ua = {trip * 1e6:.4f}")
    print(f"trip_sixths = {measure.trip_sixths(trip, i_zero, i_one):.4f}")


if __name__ == "__main__":
    decks.bench_main(main, "sense_margin")
