import fcntl
import hashlib
import os
import re
import resource
import shutil
import sys
from pathlib import Path

from benches import measure, probes, stimulus
from benches.stimulus import ROOT

HOLD_STEP = 100e-9
# corners of 0.5 ns cost 40 % more CPU time than 2 ns in read_energy and moved its figures by
# under 1 %; with no guard one cycle's energy moved by 4 %
GUARD_STEP = 2e-9
TRIM_VDD = 1.62
TRIM_TEMP = 27
TRIM_HOLD = 25e-6
PRIMING_READS = 6
POWER_RAMP = 2e-9


def bench_main(function, name):
    """Run a bench; a failed measurement exits non-zero with its reason and prints no figure."""
    try:
        function()
    except measure.MeasureError as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)


def opposite_reads(code, one=1, zero=2):
    """Priming, an all-1 row and an all-0 row, then reads of the 0, 1 and 0 rows, each after the other data."""
    program = stimulus.Program(code=code)
    for _ in range(PRIMING_READS):
        program.read(0)
    program.write(one, 0xFFFF)
    program.write(zero, 0)
    program.read(zero)
    program.read(one)
    program.read(zero)
    return program


def supply(vdd):
    return f"pwl(0 0 {POWER_RAMP:.3g} {vdd})"


def strip_includes(path):
    """A project netlist without its .include lines, which the cells from signoff replace."""
    return "\n".join(
        line for line in Path(path).read_text().splitlines() if not line.strip().lower().startswith(".include")
    )


def q_load(net, name):
    # next stage of an output pin: a small inverter and its wire
    return [
        f"XQP_{name} {net}_next {net} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        f"XQN_{name} {net}_next {net} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        f"C_{name} {net} 0 10f",
    ]


SUPPLIES = {"XTIM": "VDD_TIMING", "XROW": "VDD_ROW", "XREF": "VDD_REF", "XCOL": "VDD_COLUMNS"}


def split_supplies(text, top="bogbean_latch"):
    """The top with one supply net for each block, so each block's energy is its own source's."""
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and tokens[1] == top:
            line = line + " " + " ".join(SUPPLIES.values())
        for prefix, net in SUPPLIES.items():
            if tokens and tokens[0].startswith(prefix):
                line = " ".join(net if token == "VDD" else token for token in tokens)
        lines.append(line)
    return "\n".join(lines)


def macro_top(waves, split=False):
    d = " ".join(f"d{bit}" for bit in range(15, -1, -1))
    q = " ".join(f"q{bit}" for bit in range(15, -1, -1))
    top = strip_includes(ROOT / "spice" / "bogbean_latch.spice")
    supplies = ""
    if split:
        top = split_supplies(top)
        supplies = " " + " ".join(net.lower() for net in SUPPLIES.values())
    lines = [top]
    lines += stimulus.sources(waves)
    lines.append(f"XDUT vdd 0 clk we rf a3 a2 a1 a0 {d} trim3 trim2 trim1 trim0 {q}{supplies} bogbean_latch")
    for bit in range(16):
        lines += q_load(f"q{bit}", f"q{bit}")
    return lines


def column_top(waves):
    lines = [strip_includes(ROOT / "benches" / "column_top.spice")]
    lines += stimulus.sources(waves)
    lines.append("XDUT vdd 0 clk we rf a3 a2 a1 a0 d0 trim3 trim2 trim1 trim0 q0 column_top")
    lines += q_load("q0", "q0")
    return lines


def cell_node(top, row, bit):
    if top == "macro":
        return probes.node(f"xdut.xcol{bit}", f"xc{row}.sn")
    return probes.node("xdut.xcol", f"xc{row}.sn")


def step_guard(program, spacing=GUARD_STEP):
    """A source with a corner every GUARD_STEP through each clock cycle.

    ngspice must land on every corner, so a step taken at the end of a long hold can not
    carry over a clock edge and the self-timed sequence behind it. Without it, holds
    stepped at TMAX = 12.5 us lost some of the reads that followed. Back-to-back cycles
    overlap in their lead-in, so the corners are merged into one increasing list.
    """
    points = []
    for cycle in program.clocked():
        time = max(cycle.start - 2e-9, points[-1] + spacing if points else 0.0)
        while time < cycle.start + stimulus.PERIOD:
            points.append(time)
            time += spacing
    text = " ".join(f"{time:.9g} {index % 2}" for index, time in enumerate(points))
    return [f"V_STEP_GUARD step_guard 0 pwl(0 0 {text})", "R_STEP_GUARD step_guard 0 1meg"]


def deck(title, top_lines, program, vdd, temp, extra=(), nominal=False, save=(), tmax=HOLD_STEP, trtol=7,
         ramp=True):
    """A transient deck from power-up, or with the supply on from the start when ramp is False."""
    end = program.place()
    head = stimulus.header(vdd=vdd, temp=temp)
    lines = [title, head]
    if nominal:
        lines.append(".param MC_MM_SWITCH=0")
    lines += [f".option gmin=1e-15 klu trtol={trtol}", stimulus.netlist()]
    lines.append(f"VDD vdd 0 {supply(vdd) if ramp else vdd}")
    lines += top_lines
    lines += list(extra)
    lines += step_guard(program)
    vectors = sorted(set(re.findall(r"(?:\b[vi]\([^()]+\)|@[\w.]+\[\w+\])", "\n".join(list(extra) + list(save)))))
    if vectors:
        lines.append(".save " + " ".join(vectors))
    # start from power-up, so VBREF and every latch begin empty as on silicon
    lines.append(f".tran 0.1n {end:.6g} 0 {tmax:.3g} uic")
    lines += [".control", "set num_threads=1", "run"]
    lines += list(save)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck_text, name, folder):
    """Run a deck in folder; a deck without mismatch runs once for all samples of a bench.

    The samples of a bench at one corner repeat the same nominal decks (the trim search and the
    corner's aged levels of sense_margin), whose outputs were byte for byte the same from sample
    to sample, because their only differences are the sample's comment and seed, and the seed
    draws nothing with MC_MM_SWITCH=0. Such a deck runs once in a folder beside the samples,
    named by a hash of its text without those lines, and every sample copies its outputs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shared = shared_folder(deck_text)
    if shared is None:
        return run_here(deck_text, name, folder)
    shared.parent.mkdir(parents=True, exist_ok=True)
    with open(shared.parent / f"{shared.name}.lock", "w") as lock:
        # the first sample runs the deck while the others wait, so it runs once
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = shared / "done"
        if not done.is_file():
            if shared.exists():
                shutil.rmtree(shared)
            run_here(deck_text, name, shared)
            done.write_text(name + "\n")
        ran = done.read_text().strip()
    for item in shared.iterdir():
        if item.name not in ("done", ".spiceinit"):
            shutil.copyfile(item, folder / item.name)
    stimulus.spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    output = NGSPICE_CPU.sub("", (shared / f"{ran}.log").read_text())
    (folder / f"{name}.log").write_text(output + f"\nngspice CPU time 0.00 s; outputs copied from {shared.name}\n")
    return output


NGSPICE_CPU = re.compile(r"\nngspice CPU time [0-9.]+ s\n$")
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE | re.IGNORECASE)
SAMPLE_LINES = re.compile(r"^\*.* sample \d+$|(?<=\s)seed=\d+(?=\s|$)", re.MULTILINE)


def shared_folder(deck_text):
    """The folder shared by every sample for a deck with mismatch off, or None to run it in place."""
    bench = os.environ.get("SIGNOFF_DIR")
    # the last assignment holds, as where a nominal deck switches the sample header's mismatch off
    switches = MISMATCH_SWITCH.findall(deck_text)
    if not bench or not switches or float(switches[-1]) != 0:
        return None
    key = hashlib.sha256(SAMPLE_LINES.sub("", deck_text).encode()).hexdigest()[:16]
    return Path(bench).parent / "nominal_decks" / key


def run_here(deck_text, name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    stimulus.spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = measure.run_ngspice(path.name, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / f"{name}.log").write_text(output + f"\nngspice CPU time {cpu:.2f} s\n")
    return output


def saved(vectors, file):
    """Control lines that write the vectors to a file; ngspice's .meas is far too slow for hundreds of samples."""
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {file} " + " ".join(vectors)]


def bits_after(data, program, nets, vdd, delay=15e-9):
    """Bits on the nets after each read or refresh; an undecided level is None, which callers count as wrong."""
    time = data["time"]
    bits = {}
    for index, cycle in enumerate(program.cycles):
        if cycle.kind not in ("read", "refresh"):
            continue
        for net in nets:
            level = measure.level_at(time, data[f"v({net})"], cycle.start + delay)
            try:
                bits[(index, net)] = measure.logic_bit(level, vdd)
            except measure.MeasureError:
                bits[(index, net)] = None
    return bits


def trim_search(folder):
    """Trim window of one column at 1.62 V and 27 C, mismatch off, and its midpoint code.

    A '1' in row 0 and a '0' in row 1 are held 25 us with the write bitline at 0 V,
    then both are read at every code from 0 to 15 in one run. A read leaves the cells intact.
    """
    program = stimulus.Program(code=0)
    program.write(0, 1)
    program.write(1, 0)
    for _ in range(PRIMING_READS):
        program.read(2)
    program.hold(TRIM_HOLD)
    for code in range(16):
        program.read(0, code=code)
        program.read(1, code=code)
    program.place()
    waves = stimulus.pins(program, TRIM_VDD, data_bits=1)
    text = deck("trim search", column_top(waves), program, TRIM_VDD, TRIM_TEMP, nominal=True,
                save=saved(["v(q0)"], "search.txt"))
    run(text, "trim_search", folder)
    bits = bits_after(measure.read_wrdata(Path(folder) / "search.txt"), program, ["q0"], TRIM_VDD)
    reads = [(index, cycle) for index, cycle in enumerate(program.cycles) if cycle.kind == "read" and cycle.code is not None]
    passes = []
    for code in range(16):
        one = [bits[(index, "q0")] for index, cycle in reads if cycle.code == code and cycle.row == 0]
        zero = [bits[(index, "q0")] for index, cycle in reads if cycle.code == code and cycle.row == 1]
        passes.append(one == [1] and zero == [0])
    low, high, middle = measure.trim_window(passes)
    return {"low": low, "high": high, "code": middle, "passes": passes}
