"""Trim, pattern and per-column trip of the whole macro in one mismatch sample."""
import csv
import sys

import numpy as np

from benches import decks, light, macro_pattern, measure, probes, sense_margin, stimulus

ONE_ROW = 0
ZERO_ROW = 1
PRIMING_ROW = 2
LADDER_ROWS = tuple(range(2, stimulus.ROWS))
# the coarse ladder in sixths of the nominal window, between a rung near no current and one at VDD
COARSE_SIXTHS = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.5)
RESOLUTION_SIXTHS = sense_margin.RESOLUTION_SIXTHS
# in the whole macro a column's reads within about a quarter sixth of its trip decide either way,
# so reads that cross over within this band are taken as its balanced latch
BALANCE_SIXTHS = 0.5
REFINE_RUNS = 3
# decks of the shipped search: the codes around both edges, then at most two steps outward
SEARCH_DECKS = 3
BEFORE_EQ = 50e-12
LOW_DROP = sense_margin.LOW_DROP
# a read far below the window says little about a cell's offset, and one far above it neither,
# because the bitline then droops before EQ falls
OFFSET_SIXTHS = (0.25, 6.0)


def outputs():
    return [f"q{bit}" for bit in range(stimulus.BITS)]


def read_device(bit, row):
    return probes.currents(f"xdut.xcol{bit}", f"xc{row}.xmr")


def word_reads(bits, first, rows, words):
    """(column, expected, read) of every bit of the reads that start at cycle index first."""
    reads = []
    for offset, (row, word) in enumerate(zip(rows, words)):
        for bit in range(stimulus.BITS):
            reads.append((bit, (word >> bit) & 1, bits[(first + offset, f"q{bit}")]))
    return reads


# production trim search

def two_row_search(folder):
    """Quick trim window: an aged all-'1' row and an aged all-'0' row read at each code.

    It places the codes that the shipped search then reads in full, and is printed beside it.
    """
    program = stimulus.Program(code=0)
    program.write(ONE_ROW, 0xFFFF)
    program.write(ZERO_ROW, 0)
    for _ in range(decks.PRIMING_READS):
        program.read(PRIMING_ROW)
    program.hold(decks.TRIM_HOLD)
    first = len(program.cycles)
    for code in range(16):
        program.read(ONE_ROW, code=code)
        program.read(ZERO_ROW, code=code)
    program.place()

    waves = stimulus.pins(program, decks.TRIM_VDD)
    save = decks.saved([f"v({net})" for net in outputs()], "search.txt")
    text = decks.deck("macro mismatch, two-row trim search", decks.macro_top(waves), program, decks.TRIM_VDD,
                      decks.TRIM_TEMP, save=save)
    decks.run(text, "search", folder)
    bits = decks.bits_after(measure.read_wrdata(folder / "search.txt"), program, outputs(), decks.TRIM_VDD)

    passes = []
    for code in range(16):
        reads = word_reads(bits, first + 2 * code, (ONE_ROW, ZERO_ROW), (0xFFFF, 0))
        passes.append(measure.read_errors(reads)["bit_errors"] == 0)
    low, high, middle = measure.trim_window(passes)
    return {"low": low, "high": high, "code": middle, "passes": passes}


def search_word(swapped, row):
    """Data of a row in a sweep of the shipped search: all-'1' in rows 0 to 7, halves swapped in the second."""
    return 0xFFFF if (row < stimulus.ROWS // 2) != bool(swapped) else 0


def shipped_program(codes):
    """The shipped search's sequence, with every row read at the given codes only.

    Six priming reads of row 0; then in each of the two sweeps every row written, 25 us of
    ageing and the reads code by code, row by row. A code left out is a hold of its sixteen
    cycles, so each read comes as long after its write as in the shipped search. The shipped
    logic fills the ageing with reads of row 0; here it is a hold, as in every other bench.
    Returns the program and (sweep, code, index of its first read) of each code read.
    """
    program = stimulus.Program(code=0)
    for _ in range(decks.PRIMING_READS):
        program.read(0)
    starts = []
    for swapped in (0, 1):
        for row in range(stimulus.ROWS):
            program.write(row, search_word(swapped, row))
        program.hold(decks.TRIM_HOLD)
        skipped = 0
        for code in range(16):
            if code not in codes:
                skipped += 1
                continue
            if skipped:
                program.hold(skipped * stimulus.ROWS * stimulus.PERIOD)
                skipped = 0
            starts.append((swapped, code, len(program.cycles)))
            for row in range(stimulus.ROWS):
                program.read(row, code=code)
    program.place()
    return program, starts


def shipped_deck(folder, name, codes):
    """Bit errors of the shipped search at each code of codes, both sweeps together."""
    program, starts = shipped_program(codes)
    waves = stimulus.pins(program, decks.TRIM_VDD)
    save = decks.saved([f"v({net})" for net in outputs()], f"{name}.txt")
    text = decks.deck(f"macro mismatch, shipped trim search at codes {sorted(codes)}", decks.macro_top(waves),
                      program, decks.TRIM_VDD, decks.TRIM_TEMP, save=save)
    decks.run(text, name, folder)
    bits = decks.bits_after(measure.read_wrdata(folder / f"{name}.txt"), program, outputs(), decks.TRIM_VDD)
    errors = {}
    for swapped, code, first in starts:
        rows = range(stimulus.ROWS)
        found = measure.read_errors(word_reads(bits, first, rows, [search_word(swapped, row) for row in rows]))
        previous = errors.get(code, {"bit_errors": 0, "zero_as_one": 0, "one_as_zero": 0, "undecided": 0})
        errors[code] = {key: previous[key] + found[key] for key in previous}
    return errors


def codes_to_read(quick, passed):
    """Codes the shipped search must still read for its lowest and highest passing codes.

    passed holds each code read so far and whether every bit read back. An end is settled when
    the code beyond it has been read and failed, or lies beyond 0 or 15. Codes not read between
    a passing end and the nearest failing code beyond it are read next; a passing end with no
    failing code beyond it is stepped one code outward. No code further out than a failing code
    is read, so a passing code beyond it would be missed; inside the ends a failing code does
    not change the result, because the logic keeps only the lowest and highest passing codes.
    """
    passing = sorted(code for code, ok in passed.items() if ok)
    if not passing:
        return {code for code in range(quick["low"], quick["high"] + 1) if code not in passed}
    failing = [code for code, ok in passed.items() if not ok]
    low, high = passing[0], passing[-1]
    below = [code for code in failing if code < low]
    above = [code for code in failing if code > high]
    wanted = set(range(max(below) + 1, low)) if below else ({low - 1} if low > 0 else set())
    wanted |= set(range(high + 1, min(above))) if above else ({high + 1} if high < 15 else set())
    return {code for code in wanted if code not in passed}


def search(folder, quick):
    """The production trim search of rtl/trim_search.sv on the whole macro, read in full at its edges.

    512 reads a die are too long for the sweep, and only the lowest and highest passing codes
    set the result, so every row is read in both sweeps at the codes around each edge of the
    two-row window first, and then outward from a passing end until the code beyond it fails.
    The result is the midpoint of the lowest and highest passing codes, rounded up, as the
    logic gives it.
    """
    passed, errors = {}, {}
    codes = {code for edge in (quick["low"], quick["high"]) for code in (edge - 1, edge, edge + 1) if 0 <= code <= 15}
    for run in range(SEARCH_DECKS):
        found = shipped_deck(folder, f"shipped{run + 1}", codes)
        errors.update(found)
        passed.update({code: counts["bit_errors"] == 0 for code, counts in found.items()})
        codes = codes_to_read(quick, passed)
        if not codes:
            break
    else:
        raise measure.MeasureError(f"shipped search not settled after {SEARCH_DECKS} decks; codes read "
                                   f"{sorted(passed)}, passing {sorted(code for code, ok in passed.items() if ok)}")
    passing = sorted(code for code, ok in passed.items() if ok)
    if not passing:
        raise measure.TrimFailed(f"no code passes the shipped search; codes read {sorted(passed)}")
    low, high = passing[0], passing[-1]
    return {"low": low, "high": high, "code": (low + high + 1) // 2, "errors": errors}


# checkerboard and inverse at the corner

def pattern(folder, code, vdd, temp):
    program, passes = macro_pattern.program_for(code)
    program.place()
    waves = stimulus.pins(program, vdd)
    save = decks.saved([f"v({net})" for net in outputs()], "outputs.txt")
    text = decks.deck("macro mismatch, pattern", decks.macro_top(waves), program, vdd, temp, save=save)
    decks.run(text, "pattern", folder)
    bits = decks.bits_after(measure.read_wrdata(folder / "outputs.txt"), program, outputs(), vdd)

    reads = []
    for inverse, first in passes:
        rows = range(stimulus.ROWS)
        words = [macro_pattern.checkerboard(row, inverse) for row in rows]
        reads += word_reads(bits, first, rows, words)
    return measure.read_errors(reads)


# trip of each column

def nominal_curve(folder, code, vdd, temp):
    """Nominal cell current against storage level at the corner, and the read-time shift of the level.

    Both come from the light column deck of sense_margin, with mismatch off, and serve only to
    place the coarse ladder.
    """
    timing = light.record(folder, vdd, temp)
    aged = sense_margin.nominal(folder, "aged", vdd, temp, timing, sense_margin.SETTLE_READS,
                                [(sense_margin.ONE_ROW, None)], code=code, curve=True)
    sweep, current = aged["sweep"], aged["current"]
    zero = measure.level_at(sweep, current, aged["zero"])
    one = aged["one_current"]
    if not one > zero:
        raise measure.MeasureError(f"no nominal window: {zero:.3g} A at '0', {one:.3g} A at '1'")
    shift = aged["one"] - measure.invert_curve(sweep, current, [one])[0]
    return {"sweep": sweep, "current": current, "zero": zero, "one": one, "shift": shift,
            "aged_zero": aged["zero"]}


def trip_program(code):
    """Priming, an all-1 and an all-0 row aged 25 us, their reads in both orders, then the ladder upward."""
    program = stimulus.Program(code=code)
    for _ in range(decks.PRIMING_READS):
        program.read(ONE_ROW)
    program.write(ONE_ROW, 0xFFFF)
    program.write(ZERO_ROW, 0)
    program.hold(decks.TRIM_HOLD)
    # the first read after the hold sets the history of the next and is not used
    program.read(ZERO_ROW)
    one = len(program.cycles)
    program.read(ONE_ROW)
    program.read(ZERO_ROW)
    for row in LADDER_ROWS:
        program.read(row)
    program.place()
    return program, one


def trip_deck(folder, name, code, vdd, temp, levels):
    """One deck of the ladder; levels[(bit, row)] is each ladder cell's storage level at power-up.

    Returns (bit, row, level, current 50 ps before EQ falls, bit read) for every read from the
    aged '1' on.
    """
    program, first = trip_program(code)
    waves = stimulus.pins(program, vdd)
    top = decks.macro_top(waves)
    presets = [f"v({decks.cell_node('macro', row, bit)})={level:.5f}" for (bit, row), level in sorted(levels.items())]
    top += [".ic " + " ".join(presets[start:start + 8]) for start in range(0, len(presets), 8)]
    rows = [cycle.row for cycle in program.cycles[first:]]
    devices = {(bit, row): read_device(bit, row) for bit in range(stimulus.BITS) for row in set(rows)}
    vectors = ["v(xdut.eq)"] + [f"v({net})" for net in outputs()]
    vectors += [vector for found in devices.values() for vector in found]
    text = decks.deck(f"macro mismatch, {name}", top, program, vdd, temp, save=decks.saved(vectors, f"{name}.txt"))
    decks.run(text, name, folder)
    waves = measure.read_wrdata(folder / f"{name}.txt")
    time = waves["time"]
    bits = decks.bits_after(waves, program, outputs(), vdd)

    reads = []
    for index in range(first, len(program.cycles)):
        cycle = program.cycles[index]
        fall = measure.crossing(time, waves["v(xdut.eq)"], vdd / 2, "fall", after=cycle.start)
        if fall > cycle.start + stimulus.PERIOD:
            raise measure.MeasureError(f"EQ did not fall in the read of row {cycle.row} at {cycle.start:.4g} s")
        for bit in range(stimulus.BITS):
            amps = measure.level_at(time, probes.current(waves, devices[(bit, cycle.row)]), fall - BEFORE_EQ)
            reads.append((bit, cycle.row, levels.get((bit, cycle.row)), amps, bits[(index, f"q{bit}")]))
    return reads


def coarse_levels(curve, vdd):
    """The same ladder in every column: a rung near no current, rungs aimed at COARSE_SIXTHS and one at VDD."""
    targets = [curve["zero"] + (curve["one"] - curve["zero"]) * sixths / 6 for sixths in COARSE_SIXTHS]
    ladder = [bottom(curve)] + [level + curve["shift"] for level in
                                measure.invert_curve(curve["sweep"], curve["current"], targets)] + [vdd]
    if len(ladder) != len(LADDER_ROWS):
        raise measure.MeasureError(f"{len(ladder)} coarse rungs for {len(LADDER_ROWS)} ladder rows")
    return {(bit, row): level for bit in range(stimulus.BITS) for row, level in zip(LADDER_ROWS, ladder)}


def bottom(curve):
    return min(curve["aged_zero"], 0.0) - LOW_DROP


def by_column(reads):
    """(column, row, level, current, bit) reads of one deck grouped by column, with its aged '0' and '1' currents.

    Every column must have one read of each aged row and a '1' current above its '0' current.
    """
    columns = {}
    for column, row, level, amps, bit in reads:
        entry = columns.setdefault(column, {"zero": [], "one": [], "reads": []})
        if row == ZERO_ROW:
            entry["zero"].append(amps)
        elif row == ONE_ROW:
            entry["one"].append(amps)
        entry["reads"].append((row, level, amps, bit))
    if not columns:
        raise measure.MeasureError("no reads to group")
    for column, entry in sorted(columns.items()):
        if len(entry["zero"]) != 1 or len(entry["one"]) != 1:
            raise measure.MeasureError(f"column {column} has {len(entry['zero'])} reads of the aged '0' and "
                                       f"{len(entry['one'])} of the aged '1', not one of each")
        entry["zero"], entry["one"] = entry["zero"][0], entry["one"][0]
        if not entry["one"] > entry["zero"]:
            raise measure.MeasureError(f"column {column} has no read window: {entry['zero']:.4g} A at '0', "
                                       f"{entry['one']:.4g} A at '1'")
    return columns


def bracket(reads, window):
    """Trip bracket of one column from its (row, level, current, bit) reads, and whether the reads cross over.

    The bracket runs from the highest current read '0' to the lowest read '1', or, where those
    cross over within BALANCE_SIXTHS, from the lowest '1' to the highest '0'. An undecided read is
    left out, because it lies at the trip itself. An end that no read reaches raises, because
    the trip then lies beyond the cell's range.
    """
    zero, one = window
    decided = [(amps, bit) for _, _, amps, bit in reads if bit is not None]
    if not decided:
        raise measure.MeasureError("no decided read")
    low, high = measure.trip_bracket(decided, (one - zero) * BALANCE_SIXTHS / 6)
    if low is None:
        raise measure.MeasureError(f"reads '1' down to {min(amps for amps, _ in decided):.4g} A, "
                                   "the cell near no current")
    if high is None:
        raise measure.MeasureError(f"reads '0' up to {max(amps for amps, _ in decided):.4g} A, the cell at VDD")
    crossed = max(amps for amps, bit in decided if bit == 0) >= min(amps for amps, bit in decided if bit == 1)
    return low, high, crossed


def offset(curve, level, amps):
    """A cell's power-up level less the nominal static level for the current that it gave."""
    return level - measure.invert_curve(curve["sweep"], curve["current"], [amps])[0]


def offset_profile(columns, curve, rows):
    """The die's middle offset against current in sixths, from the rows that the coarse deck set alike.

    Returns increasing sixths and their offsets, one point for each of the rows whose middle read
    lies inside OFFSET_SIXTHS. The offset grew by 45 mV from the window's foot to 4 sixths at
    ss_cold, so a cell's own offset is kept relative to this profile.
    """
    points = []
    for row in rows:
        sixths, offsets = [], []
        for entry in columns.values():
            for read_row, level, amps, _ in entry["reads"]:
                if read_row == row and level is not None:
                    sixths.append(measure.trip_sixths(amps, entry["zero"], entry["one"]))
                    offsets.append(offset(curve, level, amps))
        if sixths and OFFSET_SIXTHS[0] <= np.median(sixths) <= OFFSET_SIXTHS[1]:
            points.append((float(np.median(sixths)), float(np.median(offsets))))
    if not points:
        raise measure.MeasureError(f"no coarse row read from {OFFSET_SIXTHS[0]} to {OFFSET_SIXTHS[1]} sixths")
    points.sort()
    return np.array([point[0] for point in points]), np.array([point[1] for point in points])


def ladder_levels(reads, curve, window, limits, rows, lowest, highest, profile):
    """Power-up storage levels of one column's ladder cells for its next deck, by row.

    Targets are evenly spaced inside the bracket limits, lowest on the first row. Each cell is
    placed on the nominal curve, moved by the die's profile at the target and by its own
    excess over the profile in its latest read inside OFFSET_SIXTHS. A cell with no such read
    takes the middle excess of those that have one.
    """
    zero, one = window
    low, high = limits
    excess = {}
    for row, level, amps, _ in reads:
        sixths = measure.trip_sixths(amps, zero, one)
        if level is not None and OFFSET_SIXTHS[0] <= sixths <= OFFSET_SIXTHS[1]:
            excess[row] = offset(curve, level, amps) - float(np.interp(sixths, *profile))
    if not excess:
        raise measure.MeasureError(f"no ladder cell read from {OFFSET_SIXTHS[0]} to {OFFSET_SIXTHS[1]} sixths")
    typical = float(np.median(list(excess.values())))
    targets = [low + (high - low) * (index + 1) / (len(rows) + 1) for index in range(len(rows))]
    levels = measure.invert_curve(curve["sweep"], curve["current"], targets)
    placed = {}
    for row, target, level in zip(rows, targets, levels):
        level += float(np.interp(measure.trip_sixths(target, zero, one), *profile)) + excess.get(row, typical)
        placed[row] = min(max(level, lowest), highest)
    return placed


def trips(folder, code, vdd, temp):
    """Each column's aged '0' and '1' currents, trip bracket and trip in sixths, coarse ladder first.

    A bracket is closed when it is RESOLUTION_SIXTHS wide or less, or when its reads cross over.
    The finer decks keep the first ladder row at the coarse ladder's lowest rung, so that
    every read near a trip follows a ladder read rather than the aged '0'.
    """
    curve = nominal_curve(folder / "curve", code, vdd, temp)
    coarse = coarse_levels(curve, vdd)
    columns = by_column(trip_deck(folder / "trip", "coarse", code, vdd, temp, coarse))
    windows = {column: (entry["zero"], entry["one"]) for column, entry in columns.items()}
    reads = {column: entry["reads"] for column, entry in columns.items()}
    profile = offset_profile(columns, curve, LADDER_ROWS[1:-1])

    for run in range(REFINE_RUNS + 1):
        limits, open_ends = {}, []
        for column in sorted(reads):
            try:
                limits[column] = bracket(reads[column], windows[column])
            except measure.MeasureError as error:
                open_ends.append(f"column {column} {error}")
        if open_ends:
            raise measure.MeasureError("trip not bracketed: " + "; ".join(open_ends))
        wide = [column for column, (low, high, crossed) in limits.items()
                if not crossed and 6 * (high - low) / (windows[column][1] - windows[column][0]) > RESOLUTION_SIXTHS]
        if not wide:
            break
        if run == REFINE_RUNS:
            raise measure.MeasureError(f"trip of columns {wide} not within {RESOLUTION_SIXTHS} of a sixth "
                                       f"after {REFINE_RUNS} finer decks")
        levels = {}
        for column in sorted(reads):
            try:
                placed = ladder_levels(reads[column], curve, windows[column], limits[column][:2], LADDER_ROWS[1:],
                                       bottom(curve), vdd, profile)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"ladder of column {column}: {error}") from None
            levels[(column, LADDER_ROWS[0])] = coarse[(column, LADDER_ROWS[0])]
            levels.update({(column, row): level for row, level in placed.items()})
        finer = by_column(trip_deck(folder / "trip", f"finer{run + 1}", code, vdd, temp, levels))
        for column, entry in finer.items():
            reads[column] += entry["reads"]

    result = []
    for column in sorted(reads):
        zero, one = windows[column]
        low, high, crossed = limits[column]
        trip = (low + high) / 2
        result.append({"column": column, "i_zero_ua": zero * 1e6, "i_one_ua": one * 1e6, "i_trip_ua": trip * 1e6,
                       "bracket_sixths": 6 * (high - low) / (one - zero), "crossed": int(crossed),
                       "trip_sixths": measure.trip_sixths(trip, zero, one), "reads": len(reads[column])})
    return result


def write_trips(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: value if isinstance(value, int) else f"{value:.6g}" for key, value in row.items()})


def main():
    corner = stimulus.corner()
    vdd, temp = corner["vdd"], corner["temp"]
    folder = corner["dir"]

    quick = two_row_search(folder / "search")
    print(f"two_row_low = {quick['low']}")
    print(f"two_row_high = {quick['high']}")
    print(f"two_row_code = {quick['code']}", flush=True)
    trim = search(folder / "search", quick)
    for code, counts in sorted(trim["errors"].items()):
        print(f"shipped search, code {code}: {counts['bit_errors']} bit errors ({counts['zero_as_one']} '0' as '1', "
              f"{counts['one_as_zero']} '1' as '0', {counts['undecided']} undecided)", file=sys.stderr)
    print(f"search_codes_read = {len(trim['errors'])}")
    print(f"trim_low = {trim['low']}")
    print(f"trim_high = {trim['high']}")
    print(f"trim_code = {trim['code']}", flush=True)

    errors = pattern(folder / "pattern", trim["code"], vdd, temp)
    for name in ("bit_errors", "zero_as_one", "one_as_zero", "undecided"):
        print(f"{name} = {errors[name]}")
    print(f"failing_columns = {len(errors['failing_columns'])}")
    listed = " ".join(str(column) for column in errors["failing_columns"]) or "none"
    print(f"columns with a wrong bit: {listed}", file=sys.stderr, flush=True)

    rows = trips(folder, trim["code"], vdd, temp)
    write_trips(folder / "trips.csv", rows)
    mean, sigma, lowest, highest = measure.die_spread([row["trip_sixths"] for row in rows])
    print(f"trip_mean_sixths = {mean:.4f}")
    print(f"trip_sigma_sixths = {sigma:.4f}")
    print(f"trip_lowest_sixths = {lowest:.4f}")
    print(f"trip_highest_sixths = {highest:.4f}")
    print(f"trip_bracket_sixths = {max(row['bracket_sixths'] for row in rows):.4f}")


if __name__ == "__main__":
    decks.bench_main(main, "macro_mismatch")
