"""A column and the reference column driven by the control waveforms that the timing block made in column_top.

It runs about six times faster than column_top, for the benches that repeat a column read in
every mismatch sample.
"""
from benches import decks, measure, stimulus
from benches.stimulus import ROOT

CONTROL_NETS = ("PRE_N", "PD", "EQ", "SAE", "ISO", "REN", "RWW", "QLE", "WBEN", "WBSEL")
ROW_NETS = ("RWL", "WWL")
RECORDED_ROW = 0
LEAD = 0.5e-9
TOLERANCE = {"SAE": 3e-3}
EDGE_TOLERANCE = 30e-3
IDLE_TOLERANCE = 0.05


def column_clock(path=ROOT / "benches" / "column_top.spice"):
    """The vector of the net on the column's CLK port in column_top, as seen from the testbench top."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = [line.split()[2:] for line in lines if line.lower().startswith(".subckt column_top ")]
    columns = [line.split() for line in lines if line.split() and line.split()[0].upper() == "XCOL"]
    if len(ports) != 1 or len(columns) != 1 or len(columns[0]) < 2:
        raise measure.MeasureError(f"{path.name}: no single column_top with one XCOL instance")
    net = columns[0][1].lower()
    # decks.column_top connects every port of column_top to a top net of the same name
    if net in (port.lower() for port in ports[0]):
        return f"v({net})"
    return f"v(xdut.{net})"


def reference_nodes(path=ROOT / "spice" / "ref_column.spice"):
    """Inner nets of ref_column, in the order they first appear."""
    nodes = []
    ports = None
    for line in path.read_text().splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            ports = {port.lower() for port in tokens[2:]}
            continue
        if ports is None or tokens[0].startswith("."):
            continue
        if tokens[0][0].upper() == "X":
            model = next((index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise measure.MeasureError(f"{path.name}: no device model on {line.strip()!r}")
            terminals = tokens[1:model]
        else:
            terminals = tokens[1:3]
        nodes += [node.lower() for node in terminals if node.lower() not in ports and node.lower() not in nodes]
    if not nodes:
        raise measure.MeasureError(f"{path.name}: no inner nets found")
    return nodes


def record(folder, vdd, temp):
    """Control waveforms of a write, a read after it and a read after a read, from nominal column_top.

    Each is kept as breakpoints over one clock period from LEAD before the rising edge, with
    time counted from the edge. Every breakpoint is a forced time step of the light run, so
    the edges are kept within 30 mV, while the SAE ramp, which sets the tail current at the
    decision, is kept within 3 mV. The read that follows a read ends its cycle about 0.3 ns
    sooner than one after a write or an idle period, so both are kept.
    """
    program = stimulus.Program(code=0)
    program.write(RECORDED_ROW, 1)
    program.read(RECORDED_ROW)
    program.read(RECORDED_ROW)
    program.place()
    vectors = {net: f"v(xdut.{net.lower()})" for net in CONTROL_NETS}
    vectors.update({net: f"v(xdut.{net.lower()}{RECORDED_ROW})" for net in ROW_NETS})
    vectors["CLK"] = column_clock()
    waves = stimulus.pins(program, vdd, data_bits=1)
    text = decks.deck(f"sense margin, timing at {vdd:g} V and {temp:g} C", decks.column_top(waves), program,
                      vdd, temp, nominal=True, save=decks.saved(list(vectors.values()), "timing.txt"))
    decks.run(text, "timing", folder)
    data = measure.read_wrdata(folder / "timing.txt")

    timing = {}
    for kind, cycle in zip(("write", "read", "read_after_read"), program.cycles):
        start = cycle.start - LEAD
        timing[kind] = {}
        for net, vector in vectors.items():
            times, levels = measure.segment(data["time"], data[vector], start, start + stimulus.PERIOD)
            times, levels = measure.breakpoints(times, levels, TOLERANCE.get(net, EDGE_TOLERANCE))
            timing[kind][net] = (times - LEAD, levels)
    check(timing, vdd)
    return timing


def check(timing, vdd):
    """Every edge that a cycle needs must switch inside the period and come back to its idle level."""
    needed = {
        "write": ("WBEN", "WWL", "CLK"),
        "read": ("PRE_N", "PD", "EQ", "SAE", "ISO", "REN", "RWW", "QLE", "RWL"),
    }
    needed["read_after_read"] = needed["read"]
    for kind, nets in needed.items():
        for net in nets:
            times, levels = timing[kind][net]
            if levels.max() - levels.min() < vdd / 2:
                raise measure.MeasureError(f"{net} does not switch in the recorded {kind} cycle")
        for net, (times, levels) in timing[kind].items():
            if abs(levels[-1] - levels[0]) > IDLE_TOLERANCE * vdd:
                raise measure.MeasureError(
                    f"{net} ends the recorded {kind} cycle at {levels[-1]:.3f} V, not at its idle {levels[0]:.3f} V")


def eq_fall(timing, kind, vdd):
    times, levels = timing[kind]["EQ"]
    return measure.crossing(times, levels, vdd / 2, "fall")


def kinds(program):
    """Each clocked cycle with the recorded cycle that drives it."""
    result = []
    previous = None
    for cycle in program.cycles:
        if cycle.kind == "hold":
            previous = None
            continue
        if cycle.kind == "write":
            result.append((cycle, "write"))
        elif cycle.kind == "read":
            result.append((cycle, "read_after_read" if previous == "read" else "read"))
        else:
            raise measure.MeasureError(f"light deck has no {cycle.kind} cycle")
        previous = cycle.kind
    return result


class Wave:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def add(self, start, times, levels):
        last = self.points[-1][0]
        self.points += [(start + time, level) for time, level in zip(times, levels) if start + time > last + 1e-15]

    def set(self, time, level, duration=stimulus.EDGE):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time <= last_time:
            raise measure.MeasureError(f"control step at {time} is not after {last_time}")
        self.points += [(time, last_level), (time + duration, level)]

    def text(self):
        return " ".join(f"{time:.12g} {level:.6g}" for time, level in self.points)


def controls(program, vdd, timing):
    idle = {net: float(levels[0]) for net, (times, levels) in timing["read"].items()}
    waves = {net: Wave(idle[net]) for net in CONTROL_NETS + ("CLK",)}
    waves.update({f"{net}{row}": Wave(0.0) for net in ROW_NETS for row in range(stimulus.ROWS)})
    waves["D"] = Wave(0.0)
    waves.update({f"TRIM{bit}": Wave(vdd if (program.code >> bit) & 1 else 0.0) for bit in range(4)})

    code = program.code
    for cycle, kind in kinds(program):
        if cycle.code is not None and cycle.code != code:
            code = cycle.code
            for bit in range(4):
                waves[f"TRIM{bit}"].set(cycle.start - 10e-9, vdd if (code >> bit) & 1 else 0.0)
        if kind == "write":
            waves["D"].set(cycle.start - 10e-9, vdd if cycle.word & 1 else 0.0)
        for net, (times, levels) in timing[kind].items():
            wave = waves[f"{net}{cycle.row}" if net in ROW_NETS else net]
            wave.add(cycle.start, times, levels)
    return waves


def vbref_load(path=ROOT / "benches" / "column_top.spice"):
    """The VBREF gate load and wire of the other fifteen columns, as column_top places them."""
    lines = path.read_text().splitlines()
    gates = [line for line in lines if line.split()[:1] == ["XLVBN"]]
    wires = [line for line in lines if line.split()[:1] == ["C_VBREF"]]
    if len(gates) != 1 or len(wires) != 1:
        raise measure.MeasureError(f"{path.name}: no single XLVBN load and C_VBREF wire on VBREF")
    tokens = gates[0].split("$")[0].split()
    if tokens[2].upper() != "VBREF":
        raise measure.MeasureError(f"{path.name}: XLVBN has its gate on {tokens[2]}, not VBREF")
    wire = wires[0].split("$")[0].split()
    return [" ".join(["XLVBN", "0", "vbref", "0", "0"] + tokens[5:]), f"C_VBREF vbref 0 {wire[3]}"]


def top(program, vdd, timing, nominal_reference=False):
    waves = controls(program, vdd, timing)
    lines = []
    for name, wave in waves.items():
        lines.append(f"V_{name} {name.lower()}_src 0 pwl({wave.text()})")
        lines.append(f"R_{name} {name.lower()}_src {name.lower()} {stimulus.SOURCE_OHMS}")
    rwl = " ".join(f"rwl{row}" for row in range(15, -1, -1))
    wwl = " ".join(f"wwl{row}" for row in range(15, -1, -1))
    lines.append(
        f"XCOL clk {rwl} {wwl} pre_n pd eq sae iso ren qle wben wbsel vbref d q0 trim3 trim2 trim1 trim0 vdd 0 column"
    )
    if nominal_reference:
        # the shared trim removes the reference column's own mismatch, so it is held nominal
        lines += [
            ".subckt ref_column_nominal RWW REN VBREF VDD VSS mismatch_factor=0",
            "XREF RWW REN VBREF VDD VSS ref_column",
            ".ends ref_column_nominal",
            "XREF rww ren vbref vdd 0 ref_column_nominal",
        ]
    else:
        lines.append("XREF rww ren vbref vdd 0 ref_column")
    # the reference settles within each read against the whole VBREF load
    lines += vbref_load()
    lines += decks.q_load("q0", "q0")
    return lines
