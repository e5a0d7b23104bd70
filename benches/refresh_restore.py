"""Level that one refresh restores in a weakened '1', against the level that a write leaves."""
import numpy as np

from benches import decks, measure, stimulus

WRITTEN_ROW = 0
RESTORED_ROW = 1
FIRST_LEVEL_ROW = 2
EMPTY_ROW = 15
COARSE_LEVELS = [0.1 * step for step in range(1, 13)]
FINE_LEVELS = 9
SETTLED = 1e-9


def sn(row):
    return f"v({decks.cell_node('column', row, 0)})"


def wwl(row):
    return f"v(xdut.wwl{row})"


def end_level(data, cycle, row, vdd):
    """Storage level at the end of a cycle, which must find the row's WWL low again."""
    time = cycle.start + stimulus.PERIOD - SETTLED
    if measure.level_at(data["time"], data[wwl(row)], time) > vdd / 2:
        raise measure.MeasureError(f"WWL{row} is still high at {time:.4g} s")
    return measure.level_at(data["time"], data[sn(row)], time)


def levels_run(corner, code, presets, name, write=False):
    """Reads of rows preset to the given levels; the measured levels, the bits and the written level."""
    vdd = corner["vdd"]
    rows = [FIRST_LEVEL_ROW + index for index in range(len(presets))]
    program = stimulus.Program(code=code)
    for _ in range(decks.PRIMING_READS):
        program.read(EMPTY_ROW)
    if write:
        program.write(WRITTEN_ROW, 1)
    first = len(program.cycles)
    for row in rows:
        program.read(row)
    program.place()

    extra = [".ic " + " ".join(f"{sn(row)}={level:.5f}" for row, level in zip(rows, presets))]
    vectors = ["v(q0)", wwl(WRITTEN_ROW), sn(WRITTEN_ROW)] + [sn(row) for row in rows]
    waves = stimulus.pins(program, vdd, data_bits=1)
    text = decks.deck(f"refresh restore, {name}", decks.column_top(waves), program, vdd, corner["temp"],
                      extra=extra, nominal=True, save=decks.saved(vectors, f"{name}.txt"))
    decks.run(text, name, corner["dir"])
    data = measure.read_wrdata(corner["dir"] / f"{name}.txt")
    bits = decks.bits_after(data, program, ["q0"], vdd)

    levels, reads = [], []
    for offset, row in enumerate(rows):
        cycle = program.cycles[first + offset]
        levels.append(measure.level_at(data["time"], data[sn(row)], cycle.start))
        reads.append(bits[(first + offset, "q0")])
    written = end_level(data, program.cycles[first - 1], WRITTEN_ROW, vdd) if write else None
    return levels, reads, written


def main():
    corner = stimulus.corner()
    vdd = corner["vdd"]
    search = decks.trim_search(corner["dir"] / "search")
    code = search["code"]

    # lowest level read as '1'
    coarse, coarse_bits, written_before = levels_run(corner, code, COARSE_LEVELS, "coarse", write=True)
    low, high = measure.read_bracket(COARSE_LEVELS, coarse_bits)
    fine_presets = list(np.linspace(low, high, FINE_LEVELS + 2)[1:-1])
    fine, fine_bits, _ = levels_run(corner, code, fine_presets, "fine")
    zero, one = measure.read_bracket(coarse + fine, coarse_bits + fine_bits)
    lowest = (zero + one) / 2

    # write, then refresh a weakened '1'
    program = stimulus.Program(code=code)
    for _ in range(decks.PRIMING_READS):
        program.read(EMPTY_ROW)
    program.write(WRITTEN_ROW, 1)
    program.refresh(RESTORED_ROW)
    program.place()
    write, refresh = program.cycles[-2:]

    # .ic acts at power-up, so the halfway preset uses the level written in the coarse run,
    # and the figures use the levels measured in this one
    target = (written_before + lowest) / 2
    extra = [f".ic {sn(RESTORED_ROW)}={target:.5f}"]
    vectors = ["v(q0)"] + [probe(row) for row in (WRITTEN_ROW, RESTORED_ROW) for probe in (sn, wwl)]
    waves = stimulus.pins(program, vdd, data_bits=1)
    text = decks.deck("refresh restore", decks.column_top(waves), program, vdd, corner["temp"],
                      extra=extra, nominal=True, save=decks.saved(vectors, "restore.txt"))
    decks.run(text, "restore", corner["dir"])
    data = measure.read_wrdata(corner["dir"] / "restore.txt")
    written = end_level(data, write, WRITTEN_ROW, vdd)
    preset = measure.level_at(data["time"], data[sn(RESTORED_ROW)], refresh.start)
    restored = end_level(data, refresh, RESTORED_ROW, vdd)
    fraction = measure.restore_fraction(restored, preset, written)

    print(f"trim_code = {code}")
    print(f"trim_low = {search['low']}")
    print(f"trim_high = {search['high']}")
    print(f"lowest_read_v = {lowest:.4f}")
    print(f"read_step_v = {one - zero:.4f}")
    print(f"written_v = {written:.4f}")
    print(f"preset_v = {preset:.4f}")
    print(f"refresh_restore_v = {restored:.4f}")
    print(f"restore_fraction = {fraction:.4f}")


if __name__ == "__main__":
    decks.bench_main(main, "refresh_restore")
