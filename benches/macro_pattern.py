"""Checkerboard and inverse patterns on the whole macro, with refresh and read passes."""
from benches import decks, measure, stimulus

WAIT = 25e-6
DROOP = 0.2
SN_FARADS = 2.6e-15
DROOP_PULSE = 2e-9


def checkerboard(row, inverse):
    word = 0
    for bit in range(stimulus.BITS):
        if (row + bit + inverse) % 2 == 0:
            word |= 1 << bit
    return word


def program_for(code):
    program = stimulus.Program(code=code)
    passes = []
    for _ in range(decks.PRIMING_READS):
        program.read(0)
    for inverse in (0, 1):
        for row in range(stimulus.ROWS):
            program.write(row, checkerboard(row, inverse))
        program.hold(WAIT)
        droop_at = len(program.cycles) - 1
        first = len(program.cycles)
        for row in range(stimulus.ROWS):
            program.refresh(row)
        passes.append(("refresh", inverse, droop_at, first))
        program.hold(WAIT)
        first = len(program.cycles)
        for row in range(stimulus.ROWS):
            program.read(row)
        passes.append(("read", inverse, None, first))
    return program, passes


def droop_sources(program, passes):
    """Charge taken from every stored '1' just before each refresh pass, about DROOP volts."""
    lines = []
    amps = DROOP * SN_FARADS / DROOP_PULSE
    for kind, inverse, droop_at, first in passes:
        if kind != "refresh":
            continue
        hold = program.cycles[droop_at]
        start = hold.start + hold.hold - 10e-9
        for row in range(stimulus.ROWS):
            word = checkerboard(row, inverse)
            for bit in range(stimulus.BITS):
                if (word >> bit) & 1:
                    node = decks.cell_node("macro", row, bit)
                    lines.append(
                        f"I_droop_{inverse}_{row}_{bit} {node} 0 pwl(0 0 {start:.6g} 0 {start + 0.1e-9:.6g} {amps:.4g} "
                        f"{start + DROOP_PULSE:.6g} {amps:.4g} {start + DROOP_PULSE + 0.1e-9:.6g} 0)"
                    )
    return lines


def level_times(program, passes):
    """When to read the stored '1's: before the droop, after it, and after the refresh pass."""
    times = []
    for kind, inverse, droop_at, first in passes:
        if kind != "refresh":
            continue
        hold = program.cycles[droop_at]
        restored = program.cycles[first + stimulus.ROWS - 1].start + stimulus.PERIOD
        times.append((inverse, hold.start + hold.hold - 12e-9, hold.start + hold.hold - 5e-9, restored))
    return times


def stored_ones(inverse):
    return [(row, bit) for row in range(stimulus.ROWS) for bit in range(stimulus.BITS)
            if (checkerboard(row, inverse) >> bit) & 1]


def main():
    corner = stimulus.corner()
    search = decks.trim_search(corner["dir"] / "search")
    code = search["code"]

    program, passes = program_for(code)
    program.place()
    waves = stimulus.pins(program, corner["vdd"])
    outputs = [f"q{bit}" for bit in range(stimulus.BITS)]
    nodes = sorted({decks.cell_node("macro", row, bit) for inverse in (0, 1) for row, bit in stored_ones(inverse)})
    save = decks.saved([f"v({net})" for net in outputs], "outputs.txt")
    save += decks.saved([f"v({node})" for node in nodes], "levels.txt")[2:]
    text = decks.deck(
        "macro pattern", decks.macro_top(waves), program, corner["vdd"], corner["temp"],
        extra=droop_sources(program, passes), save=save,
    )
    decks.run(text, "macro_pattern", corner["dir"])
    bits = decks.bits_after(measure.read_wrdata(corner["dir"] / "outputs.txt"), program, outputs, corner["vdd"])

    errors = 0
    for kind, inverse, _, first in passes:
        for row in range(stimulus.ROWS):
            index = first + row
            word = checkerboard(row, inverse)
            for bit in range(stimulus.BITS):
                if bits[(index, f"q{bit}")] != (word >> bit) & 1:
                    errors += 1

    levels = measure.read_wrdata(corner["dir"] / "levels.txt")
    time = levels["time"]
    droops, restored = [], []
    for inverse, before, after_droop, after_refresh in level_times(program, passes):
        for row, bit in stored_ones(inverse):
            wave = levels[f"v({decks.cell_node('macro', row, bit)})"]
            droops.append(measure.level_at(time, wave, before) - measure.level_at(time, wave, after_droop))
            restored.append(measure.level_at(time, wave, after_refresh))

    print(f"trim_code = {code}")
    print(f"trim_low = {search['low']}")
    print(f"trim_high = {search['high']}")
    print(f"droop_v = {min(droops):.4f}")
    print(f"refresh_restore_v = {min(restored):.4f}")
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    decks.bench_main(main, "macro_pattern")
