import os
from dataclasses import dataclass, field
from pathlib import Path

from benches import measure

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 20e-9
EDGE = 150e-12
SETTLE = 0.5e-9
SOURCE_OHMS = 150
FIRST_EDGE = 12e-9
ROWS = 16
BITS = 16


@dataclass
class Cycle:
    kind: str
    row: int = 0
    word: int = 0
    code: int | None = None
    hold: float = 0.0
    start: float = 0.0


@dataclass
class Program:
    cycles: list = field(default_factory=list)
    code: int = 0

    def write(self, row, word):
        self.cycles.append(Cycle("write", row, word))

    def read(self, row, code=None):
        self.cycles.append(Cycle("read", row, code=code))

    def refresh(self, row):
        self.cycles.append(Cycle("refresh", row))

    def hold(self, seconds):
        self.cycles.append(Cycle("hold", hold=seconds))

    def place(self):
        """Give each clocked cycle its rising-edge time and return the end time."""
        time = FIRST_EDGE
        for cycle in self.cycles:
            cycle.start = time
            time += cycle.hold if cycle.kind == "hold" else PERIOD
        return time

    def clocked(self):
        return [cycle for cycle in self.cycles if cycle.kind != "hold"]


class Pwl:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time <= last_time:
            raise measure.MeasureError(f"stimulus step at {time} is not after {last_time}")
        self.points += [(time, last_level), (time + EDGE, level)]

    def text(self):
        return " ".join(f"{time:.6g} {level:.6g}" for time, level in self.points)


def pins(program, vdd, address_bits=4, data_bits=BITS):
    """PWL levels of CLK, WE, RF, A, D and TRIM for a placed program."""
    waves = {"CLK": Pwl(0.0), "WE": Pwl(0.0), "RF": Pwl(0.0)}
    for bit in range(address_bits):
        waves[f"A{bit}"] = Pwl(0.0)
    for bit in range(data_bits):
        waves[f"D{bit}"] = Pwl(0.0)
    for bit in range(4):
        waves[f"TRIM{bit}"] = Pwl(vdd if (program.code >> bit) & 1 else 0.0)

    code = program.code
    clocked = program.clocked()
    if not clocked:
        raise measure.MeasureError("program has no clocked cycle")

    # inputs of the first cycle ahead of its edge
    def apply(cycle, time):
        nonlocal code
        waves["WE"].set(time, vdd if cycle.kind == "write" else 0.0)
        waves["RF"].set(time, vdd if cycle.kind == "refresh" else 0.0)
        for bit in range(address_bits):
            waves[f"A{bit}"].set(time, vdd if (cycle.row >> bit) & 1 else 0.0)
        if cycle.kind == "write":
            for bit in range(data_bits):
                waves[f"D{bit}"].set(time, vdd if (cycle.word >> bit) & 1 else 0.0)
        if cycle.code is not None and cycle.code != code:
            code = cycle.code
            for bit in range(4):
                waves[f"TRIM{bit}"].set(time, vdd if (code >> bit) & 1 else 0.0)

    apply(clocked[0], FIRST_EDGE - PERIOD / 2)
    for index, cycle in enumerate(clocked):
        waves["CLK"].set(cycle.start - EDGE / 2, vdd)
        waves["CLK"].set(cycle.start + PERIOD / 2 - EDGE / 2, 0.0)
        if index + 1 < len(clocked):
            apply(clocked[index + 1], cycle.start + SETTLE)
    return waves


def sources(waves, nets=None):
    """Voltage sources with their series resistance, one per pin."""
    lines = []
    for name, wave in waves.items():
        net = (nets or {}).get(name, name.lower())
        lines.append(f"V_{name} {net}_src 0 pwl({wave.text()})")
        lines.append(f"R_{name} {net}_src {net} {SOURCE_OHMS}")
    return lines


def spiceinit(folder):
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=15\nset ngbehavior=hsa\n"
    )


def header(vdd=None, temp=None):
    """The corner's model header, with its supply and temperature replaced where asked."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise measure.MeasureError("SIGNOFF_HEADER is not set or missing; run under signoff")
    lines = []
    for line in Path(path).read_text().splitlines():
        low = line.strip().lower()
        if temp is not None and low.startswith(".temp"):
            line = f".temp {temp}"
        if vdd is not None and low.startswith(".param vdd"):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines)


# blocks that the configuration does not list, taken as their schematics from spice/
SCHEMATIC_BLOCKS = []


def netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise measure.MeasureError("SIGNOFF_NETLIST is not set or missing; run under signoff")
    text = Path(path).read_text()
    for name in SCHEMATIC_BLOCKS:
        lines = (ROOT / "spice" / f"{name}.spice").read_text().splitlines()
        text += "\n" + "\n".join(line for line in lines if not line.strip().lower().startswith(".include")) + "\n"
    return text


def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise measure.MeasureError(f"{missing} is not set; run under signoff") from None
    except ValueError as bad:
        raise measure.MeasureError(f"corner setting is not a number: {bad}") from None
