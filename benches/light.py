"""A column and the reference column driven by sources shaped like the timing block's outputs.

It runs about six times faster than column_top, for the benches that repeat a column
read in every mismatch sample. Edges follow the timing block at tt, 1.8 V and 27 C.
"""
from benches import decks, measure, stimulus

# edge times from the rising CLK edge, in ns, as the timing block gives them at tt
READ_EDGES = {
    "PRE_N": (0.3, 12.0),
    "RWW": (0.3, 3.0),
    "RWL": (0.75, 6.25),
    "REN": (0.5, 6.0),
    "PD": (0.6, 1.1),
    "EQ": (3.5, 12.0),
    "ISO": (4.5, 12.0),
    "QLE": (6.0, 8.0),
}
WRITE_EDGES = {"WBEN": (0.5, 5.0), "WWL": (1.25, 3.75)}
SAE_START = 1.0
SAE_RAMP = 6.0
IDLE_HIGH = ("EQ", "ISO")
EDGE = 0.15e-9


class Wave:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def ramp(self, time, level, duration=EDGE):
        last_time, last_level = self.points[-1]
        if time <= last_time:
            raise measure.MeasureError(f"control step at {time} is not after {last_time}")
        self.points += [(time, last_level), (time + duration, level)]

    def text(self):
        return " ".join(f"{time:.6g} {level:.6g}" for time, level in self.points)


def controls(program, vdd):
    names = ["PRE_N", "RWW", "REN", "PD", "EQ", "ISO", "QLE", "SAE", "WBEN", "WBSEL", "D", "CLK"]
    names += [f"RWL{row}" for row in range(16)] + [f"WWL{row}" for row in range(16)]
    waves = {name: Wave(vdd if name in IDLE_HIGH else 0.0) for name in names}
    waves.update({f"TRIM{bit}": Wave(vdd if (program.code >> bit) & 1 else 0.0) for bit in range(4)})
    code = program.code
    for cycle in program.clocked():
        start = cycle.start
        waves["CLK"].ramp(start - EDGE / 2, vdd)
        waves["CLK"].ramp(start + stimulus.PERIOD / 2, 0.0)
        if cycle.code is not None and cycle.code != code:
            code = cycle.code
            for bit in range(4):
                level = vdd if (code >> bit) & 1 else 0.0
                if waves[f"TRIM{bit}"].points[-1][1] != level:
                    waves[f"TRIM{bit}"].ramp(start - 10e-9, level)
        if cycle.kind == "write":
            level = vdd if cycle.word & 1 else 0.0
            if waves["D"].points[-1][1] != level:
                waves["D"].ramp(start - 10e-9, level)
            for name, (rise, fall) in WRITE_EDGES.items():
                net = f"WWL{cycle.row}" if name == "WWL" else name
                waves[net].ramp(start + rise * 1e-9, vdd)
                waves[net].ramp(start + fall * 1e-9, 0.0)
            continue
        if cycle.kind != "read":
            raise measure.MeasureError(f"light deck has no {cycle.kind} cycle")
        for name, (assert_at, release_at) in READ_EDGES.items():
            net = f"RWL{cycle.row}" if name == "RWL" else name
            active = 0.0 if name in IDLE_HIGH else vdd
            idle = vdd - active
            waves[net].ramp(start + assert_at * 1e-9, active)
            waves[net].ramp(start + release_at * 1e-9, idle)
        waves["SAE"].ramp(start + SAE_START * 1e-9, vdd, SAE_RAMP * 1e-9)
        waves["SAE"].ramp(start + READ_EDGES["EQ"][1] * 1e-9, 0.0)
    return waves


def top(program, vdd, nominal_reference=False):
    waves = controls(program, vdd)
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
    lines += decks.q_load("q0", "q0")
    return lines
