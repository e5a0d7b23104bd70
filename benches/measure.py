import math
import re
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


class TrimFailed(MeasureError):
    pass


_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_ASSIGNMENT = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")
_MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.IGNORECASE)
_MEASURE_FAILED = re.compile(r"^\s*\.?meas\w*\s+\S+\s+(\S+)\s.*failed!", re.IGNORECASE)


# input checks

def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return number


def _vector(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} contains a non-finite value")
    return array


def _series(t, v, minimum=2):
    t = _vector(t, "time")
    v = _vector(v, "signal")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} points but signal has {len(v)}")
    if len(t) < minimum:
        raise MeasureError(f"need at least {minimum} points, got {len(t)}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _is_bit(value):
    return isinstance(value, (bool, int, np.bool_, np.integer)) and value in (0, 1)


def _is_bool(value):
    return isinstance(value, (bool, np.bool_))


# simulator output

def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale, time for a transient and v-sweep for a dc sweep.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    if names[0] != scale:
        raise MeasureError(f"{path}: header must start with {scale!r}, got {lines[0].strip()!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names in header (wr_singlescale not set?)")
    if len(lines) < 2:
        raise MeasureError(f"{path} has a header but no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        if not all(_NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}")
        rows.append([float(field) for field in fields])

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.flatnonzero(np.diff(data[:, 0]) <= 0)[0]) + 3
        raise MeasureError(f"{path}:{row}: {scale} is not increasing")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_values(text, names):
    """Return the named values from `name = number` lines of ngspice output.

    Names are matched without regard to case, because ngspice folds measure
    names to lower case. When a name appears more than once, the last value wins.
    """
    if not isinstance(text, str) or not text.strip():
        raise MeasureError("no simulator output to read")
    if isinstance(names, str):
        names = [names]
    wanted = {name.lower(): name for name in names}
    if not wanted:
        raise MeasureError("no value names requested")

    found = {}
    failed = set()
    for line in text.splitlines():
        for pattern in (_MEASURE_ERROR, _MEASURE_FAILED):
            match = pattern.match(line)
            if match and match.group(1).lower() in wanted:
                failed.add(match.group(1).lower())
        match = _ASSIGNMENT.match(line)
        if match and match.group(1).lower() in wanted:
            found[match.group(1).lower()] = match.group(2)

    if failed:
        raise MeasureError(f"measure failed: {', '.join(wanted[key] for key in sorted(failed))}")
    missing = [wanted[key] for key in wanted if key not in found]
    if missing:
        raise MeasureError(f"missing from output: {', '.join(missing)}")

    values = {}
    for key, name in wanted.items():
        if not _NUMBER.fullmatch(found[key]):
            raise MeasureError(f"{name} is not a number: {found[key]!r}")
        values[name] = _finite(found[key], name)
    return values


# waveform figures

def crossing(t, v, level, edge, after=None, nth=1):
    """Time of the nth crossing of level on a 'rise' or 'fall' edge at or after `after`."""
    t, v = _series(t, v)
    level = _finite(level, "level")
    if isinstance(nth, bool) or not isinstance(nth, int) or nth < 1:
        raise MeasureError(f"nth must be a positive integer, got {nth!r}")

    if edge == "rise":
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    times = t[hits] + (level - v[hits]) * (t[hits + 1] - t[hits]) / (v[hits + 1] - v[hits])
    if after is not None:
        times = times[times >= _finite(after, "after")]
    if len(times) < nth:
        start = "" if after is None else f" after {after:g}"
        raise MeasureError(
            f"{edge} crossing {nth} of {level:g}{start} not found ({len(times)} found)")
    return float(times[nth - 1])


def level_at(t, v, when):
    t, v = _series(t, v)
    when = _finite(when, "time")
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} is outside the data ({t[0]:g} to {t[-1]:g})")
    return float(np.interp(when, t, v))


def segment(t, v, start, stop):
    """The part of v from start to stop, ends interpolated, with time counted from start."""
    t, v = _series(t, v)
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"segment {start:g} to {stop:g} is empty or outside the data ({t[0]:g} to {t[-1]:g})")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times - start, values


def breakpoints(t, v, tolerance):
    """Corners of a piecewise-linear copy of v that stays within tolerance of every sample.

    Ramer-Douglas-Peucker on the vertical error: a span is split at its worst sample until
    no sample lies farther than tolerance from its chord. The first and last samples are kept.
    """
    t, v = _series(t, v)
    tolerance = _finite(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")
    keep = np.zeros(len(t), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(t) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        chord = v[first] + (v[last] - v[first]) * (t[inner] - t[first]) / (t[last] - t[first])
        error = np.abs(v[inner] - chord)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return t[keep], v[keep]


def logic_bit(value, vdd, low=0.3, high=0.7):
    """Read a voltage as 0 or 1. A level between the thresholds raises."""
    value = _finite(value, "value")
    vdd = _finite(vdd, "vdd")
    low = _finite(low, "low")
    high = _finite(high, "high")
    if vdd <= 0 or not 0 <= low <= high <= 1:
        raise MeasureError(f"bad thresholds: vdd={vdd:g}, low={low:g}, high={high:g}")
    if value < low * vdd:
        return 0
    if value > high * vdd:
        return 1
    raise MeasureError(
        f"undecided level {value:g} V, between {low * vdd:g} V and {high * vdd:g} V")


def bit_errors(expected, read):
    expected = list(expected)
    read = list(read)
    if len(expected) != len(read):
        raise MeasureError(f"expected {len(expected)} bits but read {len(read)}")
    if not expected:
        raise MeasureError("no bits to compare")
    for label, bits in (("expected", expected), ("read", read)):
        bad = [index for index, bit in enumerate(bits) if not _is_bit(bit)]
        if bad:
            raise MeasureError(f"{label} has non-bit entries at {bad}: {[bits[i] for i in bad]}")
    return sum(int(a) != int(b) for a, b in zip(expected, read))


# searches

def first_true(predicate, low, high):
    """Smallest integer n in [low, high] where a monotone predicate is True.

    The predicate is called at high first and None is returned if it is False
    there. Otherwise a bisection follows, with at most ceil(log2(high-low+1))+1
    calls in all. Every later call lies inside the bracket set by the earlier
    ones, so the points evaluated are always consistent and a predicate that is
    not monotone between them cannot be detected.
    """
    if any(isinstance(x, bool) or not isinstance(x, int) for x in (low, high)) or low > high:
        raise MeasureError(f"need integers low <= high, got {low!r}, {high!r}")

    def probe(n):
        result = predicate(n)
        if not _is_bool(result):
            raise MeasureError(f"predicate({n}) returned {result!r}, not a bool")
        return bool(result)

    if not probe(high):
        return None
    lo, hi = low, high
    while lo < hi:
        mid = (lo + hi) // 2
        if probe(mid):
            hi = mid
        else:
            lo = mid + 1
    return hi


def bisect_level(predicate, low, high, steps):
    """Boundary between predicate False at low and True at high.

    The bracket is halved exactly `steps` times and its final midpoint is
    returned. Low may lie above high. Raises when the ends do not bracket a
    boundary.
    """
    low = _finite(low, "low")
    high = _finite(high, "high")
    if low == high:
        raise MeasureError(f"empty interval at {low:g}")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 0:
        raise MeasureError(f"steps must be a non-negative integer, got {steps!r}")

    def probe(x):
        result = predicate(x)
        if not _is_bool(result):
            raise MeasureError(f"predicate({x:g}) returned {result!r}, not a bool")
        return bool(result)

    if probe(low):
        raise MeasureError(f"predicate is already True at low end {low:g}, no boundary inside")
    if not probe(high):
        raise MeasureError(f"predicate is still False at high end {high:g}, no boundary inside")
    for _ in range(steps):
        mid = (low + high) / 2
        if probe(mid):
            high = mid
        else:
            low = mid
    return (low + high) / 2


def pass_run(results, size=16):
    """Last index of a run of passes that starts at index 0, from results known at some indices.

    Returns that index, or -1 when index 0 fails, and the indices still unknown between the
    last known pass and the first known failure. A pass above a failure raises.
    """
    if isinstance(size, bool) or not isinstance(size, int) or size < 1:
        raise MeasureError(f"size must be a positive integer, got {size!r}")
    for index, result in results.items():
        if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < size:
            raise MeasureError(f"index {index!r} is outside 0 to {size - 1}")
        if not _is_bool(result):
            raise MeasureError(f"result at {index} is {result!r}, not a bool")
    last_pass = max((index for index, result in results.items() if result), default=-1)
    first_fail = min((index for index, result in results.items() if not result), default=size)
    if last_pass > first_fail:
        raise MeasureError(f"pass at {last_pass} above a failure at {first_fail}: not monotone")
    return last_pass, list(range(last_pass + 1, first_fail))


def spread(items, count):
    """Up to count of the items, evenly spaced through them and never the same twice."""
    items = list(items)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MeasureError(f"count must be a positive integer, got {count!r}")
    if len(items) <= count:
        return items
    places = [round((index + 1) * (len(items) + 1) / (count + 1)) - 1 for index in range(count)]
    return [items[place] for place in sorted(set(places))]


def trip_bracket(reads, tolerance=0.0):
    """Highest cell current read as '0' and lowest read as '1', from (current, bit) pairs.

    An end is None when no read gave that bit. A '0' at a higher current than a '1' raises,
    because the column then does not decide on its cell current alone, unless the two lie
    closer than tolerance to each other. Such a band is where the latch is balanced and decides
    either way, so it is returned as the bracket, lowest '1' first.
    """
    reads = list(reads)
    if not reads:
        raise MeasureError("no reads to bracket")
    for current, bit in reads:
        _finite(current, "cell current")
        if bit is None:
            raise MeasureError(f"undecided read at {current:.4g} A")
        if not _is_bit(bit):
            raise MeasureError(f"read at {current:.4g} A gave {bit!r}, not a bit")
    zeros = [float(current) for current, bit in reads if bit == 0]
    ones = [float(current) for current, bit in reads if bit == 1]
    low = max(zeros) if zeros else None
    high = min(ones) if ones else None
    if low is not None and high is not None and low >= high:
        if low - high < tolerance:
            return high, low
        raise MeasureError(
            f"decisions are not monotone in cell current: '0' at {low:.4g} A, '1' at {high:.4g} A")
    return low, high


def invert_curve(sweep, current, targets):
    """Sweep values at which a rising curve reaches each target, held to the swept range.

    Dips of the curve are filled with the running maximum, so the inverse is single-valued.
    """
    sweep, current = _series(sweep, current)
    rising = np.maximum.accumulate(current)
    if not rising[-1] > rising[0]:
        raise MeasureError("curve does not rise over the sweep")
    targets = _vector(np.atleast_1d(targets), "targets")
    # last point of every flat stretch, where the curve starts to rise again
    kept = np.append(rising[:-1] < rising[1:], True)
    return [float(np.interp(target, rising[kept], sweep[kept])) for target in targets]


def settled(values, tolerance):
    """Limit of a converging sequence, by Aitken's extrapolation from its last three values.

    A sequence whose last step is within tolerance is taken as settled at its last value. One
    whose steps do not shrink by at least a tenth raises, because it is not converging.
    """
    values = _vector(values, "values")
    tolerance = _finite(tolerance, "tolerance")
    if len(values) < 3:
        raise MeasureError(f"need at least 3 values, got {len(values)}")
    before, last = values[-2] - values[-3], values[-1] - values[-2]
    if abs(last) <= tolerance:
        return float(values[-1])
    ratio = last / before if before else math.inf
    if not abs(ratio) < 0.9:
        raise MeasureError(f"not converging: steps {before:.4g} then {last:.4g}")
    return float(values[-1] + last * ratio / (1 - ratio))


def trim_window(passes):
    """Lowest, highest and middle passing code (rounded up) of a 16-code sweep."""
    passes = list(passes)
    if len(passes) != 16:
        raise MeasureError(f"need 16 trim results, got {len(passes)}")
    if not all(_is_bool(result) for result in passes):
        raise MeasureError(f"trim results must be booleans, got {passes}")

    codes = [code for code, result in enumerate(passes) if result]
    if not codes:
        raise TrimFailed("no trim code passes")
    lowest, highest = codes[0], codes[-1]
    if codes != list(range(lowest, highest + 1)):
        raise MeasureError(f"passing trim codes are not contiguous: {codes}")
    return lowest, highest, (lowest + highest + 1) // 2


# derived figures

def trip_sixths(i_trip, i_zero, i_one):
    """Trip current placed in the read window, 0 at the '0' current and 6 at the '1' current."""
    i_trip = _finite(i_trip, "i_trip")
    i_zero = _finite(i_zero, "i_zero")
    i_one = _finite(i_one, "i_one")
    if i_one <= i_zero:
        raise MeasureError(f"no read window: i_one {i_one:g} is not above i_zero {i_zero:g}")
    return 6 * (i_trip - i_zero) / (i_one - i_zero)


def read_errors(reads):
    """Wrong bits of (column, expected, read) triples, where a read of None is undecided and counts as wrong.

    Returns the number of wrong bits, of '0' read as '1', of '1' read as '0' and of undecided
    reads, and the columns with at least one wrong bit.
    """
    reads = list(reads)
    if not reads:
        raise MeasureError("no reads to check")
    counts = {"bit_errors": 0, "zero_as_one": 0, "one_as_zero": 0, "undecided": 0}
    failing = set()
    for column, expected, read in reads:
        if isinstance(column, (bool, np.bool_)) or not isinstance(column, (int, np.integer)) or column < 0:
            raise MeasureError(f"column {column!r} is not an index")
        if not _is_bit(expected):
            raise MeasureError(f"expected {expected!r} in column {column} is not a bit")
        if read is None:
            kind = "undecided"
        elif not _is_bit(read):
            raise MeasureError(f"read {read!r} in column {column} is not a bit")
        elif read == expected:
            continue
        else:
            kind = "zero_as_one" if expected == 0 else "one_as_zero"
        counts[kind] += 1
        counts["bit_errors"] += 1
        failing.add(int(column))
    counts["failing_columns"] = sorted(failing)
    return counts


def die_spread(values):
    """Mean, standard deviation about that mean (with n - 1), lowest and highest of one die's figures."""
    values = _vector(values, "values")
    if len(values) < 2:
        raise MeasureError(f"need at least 2 values for a spread, got {len(values)}")
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(values.min()), float(values.max())


def read_bracket(levels, bits):
    """Highest storage level read as '0' and lowest read as '1', in any order of the reads.

    Raises when a read is not a bit, when every level reads alike, or when a '0' lies
    at or above a '1', so that no boundary is bracketed.
    """
    levels = _vector(levels, "levels")
    bits = list(bits)
    if len(bits) != len(levels):
        raise MeasureError(f"{len(levels)} levels but {len(bits)} reads")
    if not bits:
        raise MeasureError("no reads to bracket")
    bad = [index for index, bit in enumerate(bits) if not _is_bit(bit)]
    if bad:
        raise MeasureError(f"reads at {bad} are not bits: {[bits[index] for index in bad]}")

    zeros = [level for level, bit in zip(levels, bits) if bit == 0]
    ones = [level for level, bit in zip(levels, bits) if bit == 1]
    if not zeros:
        raise MeasureError(f"every level read '1', down to {min(ones):g} V")
    if not ones:
        raise MeasureError(f"every level read '0', up to {max(zeros):g} V")
    if max(zeros) >= min(ones):
        raise MeasureError(f"reads are not monotone: '0' at {max(zeros):g} V, '1' at {min(ones):g} V")
    return float(max(zeros)), float(min(ones))


def restore_fraction(restored, preset, written):
    """Share of the way from the preset level back to the written level that a refresh restored."""
    restored = _finite(restored, "restored")
    preset = _finite(preset, "preset")
    written = _finite(written, "written")
    if written <= preset:
        raise MeasureError(f"no restore window: written {written:g} V is not above preset {preset:g} V")
    return (restored - preset) / (written - preset)


def supply_energy(t, i, v):
    """Energy from a supply, the trapezoid integral of v*i over t.

    The current i is positive when the supply delivers power. v may be a
    scalar or an array matching t.
    """
    t, i = _series(t, i)
    if np.ndim(v) == 0:
        v = np.full_like(t, _finite(v, "supply voltage"))
    else:
        v = _vector(v, "supply voltage")
        if len(v) != len(t):
            raise MeasureError(f"time has {len(t)} points but voltage has {len(v)}")
    power = v * i
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(t)))


def worst(values, key):
    """Index and value of the largest ('max') or smallest ('min') entry, the first on a tie."""
    if key not in ("max", "min"):
        raise MeasureError(f"key must be 'max' or 'min', got {key!r}")
    values = _vector(values, "values")
    if len(values) == 0:
        raise MeasureError("no values to rank")
    index = int(np.argmax(values) if key == "max" else np.argmin(values))
    return index, float(values[index])


# simulator run

def run_ngspice(deck, cwd):
    """Run `ngspice -b deck` in cwd and return its merged stdout and stderr."""
    cwd = Path(cwd)
    if not cwd.is_dir():
        raise MeasureError(f"working directory {cwd} does not exist")
    if not (cwd / deck).is_file():
        raise MeasureError(f"deck {deck} not found in {cwd}")

    try:
        run = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=cwd, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            text=True, errors="replace")
    except FileNotFoundError:
        raise MeasureError("ngspice not found on PATH") from None

    output = run.stdout
    if run.returncode != 0:
        raise MeasureError(f"ngspice {deck} exited with {run.returncode}:\n{_tail(output)}")
    for line in output.splitlines():
        if (line.lstrip().startswith("Error") or "simulation(s) aborted" in line
                or "Timestep too small" in line):
            raise MeasureError(f"ngspice {deck} reported: {line.strip()}")
    return output


def _tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])
