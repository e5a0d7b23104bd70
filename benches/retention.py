"""Retention of a '1' held with WBL at 0 V, read against the trimmed reference.

A scan run reads the cell after holds that double from 25 us up to 5 ms. The first
misread is then bracketed by log-bisection in separate runs, and confirmed by one run
at 0.9 times it (reads '1') and one at 1.1 times it (misreads).
"""
import math
import sys

from benches import decks, measure, stimulus

FIRST = 25e-6
LONGEST = 5e-3
BISECTIONS = 3
REFRESH_READS = 2


def probe(program, row_hold):
    # two reads of an empty row resample VBREF, as the refresh of the other rows would
    for _ in range(REFRESH_READS):
        program.read(2)
    program.read(0)
    return len(program.cycles) - 1


def simulate(corner, code, holds, name):
    """Reads of row 0 after each hold, from writing the '1'; True where it reads back '1'."""
    program = stimulus.Program(code=code)
    for _ in range(decks.PRIMING_READS):
        program.read(2)
    program.write(0, 1)
    reads = []
    elapsed = 0.0
    for hold in holds:
        program.hold(hold - elapsed)
        reads.append(probe(program, hold))
        elapsed = hold + (REFRESH_READS + 1) * stimulus.PERIOD
    program.place()
    waves = stimulus.pins(program, corner["vdd"], data_bits=1)
    text = decks.deck(
        "retention", decks.column_top(waves), program, corner["vdd"], corner["temp"],
        save=decks.saved(["v(q0)"], f"{name}.txt"), tmax=max(decks.HOLD_STEP, holds[-1] / 400),
    )
    decks.run(text, name, corner["dir"])
    bits = decks.bits_after(measure.read_wrdata(corner["dir"] / f"{name}.txt"), program, ["q0"], corner["vdd"])
    return [bits[(index, "q0")] == 1 for index in reads]


def main():
    corner = stimulus.corner()
    search = decks.trim_search(corner["dir"] / "search")
    code = search["code"]

    grid = []
    hold = FIRST
    while hold < LONGEST:
        grid.append(hold)
        hold *= 2
    grid.append(LONGEST)
    scan = simulate(corner, code, grid, "scan")
    print(f"trim_code = {code}")
    if not scan[0]:
        print(f"retention: the '1' misreads at the first probe, so {FIRST * 1e6:.0f} us is an upper bound", file=sys.stderr)
        print(f"t_retention_us = {FIRST * 1e6:.1f}")
        return
    if all(scan):
        print(f"retention: no misread within {LONGEST * 1e6:.0f} us, which is printed as a lower bound", file=sys.stderr)
        print(f"t_retention_us = {LONGEST * 1e6:.1f}")
        return
    first_fail = scan.index(False)
    if not all(scan[:first_fail]) or any(scan[first_fail:]):
        raise measure.MeasureError(f"scan is not monotone: {scan}")

    low, high = grid[first_fail - 1], grid[first_fail]
    for step in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if simulate(corner, code, [middle], f"bisect{step}")[0]:
            low = middle
        else:
            high = middle
    retention = high

    below = simulate(corner, code, [0.9 * retention], "confirm_below")[0]
    above = simulate(corner, code, [1.1 * retention], "confirm_above")[0]
    if not below or above:
        raise measure.MeasureError(
            f"confirmation failed at {retention * 1e6:.1f} us: 0.9x reads {int(below)}, 1.1x reads {int(above)}"
        )
    print(f"t_retention_us = {retention * 1e6:.1f}")


if __name__ == "__main__":
    decks.bench_main(main, "retention")
