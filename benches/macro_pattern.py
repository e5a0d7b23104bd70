"""Checkerboard and inverse patterns on the whole macro, with refresh and read passes.

Each pattern is written to all 16 rows, held 25 us with every write bitline at 0 V,
refreshed row by row, held 25 us again and read row by row. Nothing is injected: the
data ages at the corner as it would in retention mode.
"""
from benches import decks, measure, stimulus

WAIT = 25e-6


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
        first = len(program.cycles)
        for row in range(stimulus.ROWS):
            program.refresh(row)
        passes.append((inverse, first))
        program.hold(WAIT)
        first = len(program.cycles)
        for row in range(stimulus.ROWS):
            program.read(row)
        passes.append((inverse, first))
    return program, passes


def main():
    corner = stimulus.corner()
    search = decks.trim_search(corner["dir"] / "search")
    code = search["code"]

    program, passes = program_for(code)
    program.place()
    waves = stimulus.pins(program, corner["vdd"])
    outputs = [f"q{bit}" for bit in range(stimulus.BITS)]
    save = decks.saved([f"v({net})" for net in outputs], "outputs.txt")
    text = decks.deck("macro pattern", decks.macro_top(waves), program, corner["vdd"], corner["temp"], save=save)
    decks.run(text, "macro_pattern", corner["dir"])
    bits = decks.bits_after(measure.read_wrdata(corner["dir"] / "outputs.txt"), program, outputs, corner["vdd"])

    errors = 0
    for inverse, first in passes:
        for row in range(stimulus.ROWS):
            word = checkerboard(row, inverse)
            for bit in range(stimulus.BITS):
                if bits[(first + row, f"q{bit}")] != (word >> bit) & 1:
                    errors += 1

    print(f"trim_code = {code}")
    print(f"trim_low = {search['low']}")
    print(f"trim_high = {search['high']}")
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    decks.bench_main(main, "macro_pattern")
