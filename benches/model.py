"""Parameters of the real-number model from block simulations at the corner, then the model's own figures."""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from benches import decks, measure, probes, stimulus
from benches.read_energy import cycle_energy
from benches.stimulus import ROOT

# a code inside the trim window of every corner's process, as in sense_checks
CODE = 7
COLUMNS = 16
IDLE = 1.2e-6
LEAK_WINDOW = 0.5e-6
BEFORE_EQ = 50e-12
SWEEP_STEP = 0.01
AC_FREQUENCY = 100e6
MISMATCH_DEVICES = 32
# the bench's own draw of column offsets for the model, fixed
OFFSET_SEED = 11
BOLTZMANN_OVER_CHARGE = 8.617333e-5

TOP = "xdut"
COLUMN = "xdut.xcol"
LATCH = {"mn1": "xsa.xmn1", "mn2": "xsa.xmn2", "mp1": "xsa.xmp1", "mp2": "xsa.xmp2"}
LEG = "xdac.xmcd"
LEG_UNITS = 2
REPLICA = "@m.xdut.xref.xmr.msky130_fd_pr__nfet_01v8[id]"
SPLIT = {"XTIM": "VDD_TIMING", "XROW": "VDD_ROW", "XREF": "VDD_REF", "XCOL": "VDD_COLUMNS"}
PORTS = (["CLK"] + [f"RWL{row}" for row in range(15, -1, -1)] + [f"WWL{row}" for row in range(15, -1, -1)]
         + ["PRE_N", "PD", "EQ", "SAE", "ISO", "REN", "QLE", "WBEN", "WBSEL", "VBREF", "D", "Q",
            "TRIM3", "TRIM2", "TRIM1", "TRIM0"])


def column_top_split(waves):
    text = decks.strip_includes(ROOT / "benches" / "column_top.spice")
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and tokens[1] == "column_top":
            line += " " + " ".join(SPLIT.values())
        elif tokens and tokens[0] in SPLIT:
            line = " ".join(SPLIT[tokens[0]] if token == "VDD" else token for token in tokens)
        lines.append(line)
    supplies = " ".join(net.lower() for net in SPLIT.values())
    return ["\n".join(lines)] + stimulus.sources(waves) + [
        f"XDUT vdd 0 clk we rf a3 a2 a1 a0 d0 trim3 trim2 trim1 trim0 q0 {supplies} column_top"
    ] + decks.q_load("q0", "q0")


def transient(corner):
    """Reads, refreshes and writes of both data on column_top, then an idle period for leakage."""
    vdd = corner["vdd"]
    program = stimulus.Program(code=CODE)
    for _ in range(decks.PRIMING_READS):
        program.read(2)
    program.write(0, 1)
    program.write(1, 0)
    program.read(0)
    program.read(1)
    program.read(0)
    program.read(1)
    program.refresh(0)
    program.refresh(1)
    program.hold(IDLE)
    end = program.place()
    cycles = {name: program.cycles[decks.PRIMING_READS + index] for index, name in enumerate(
        ("write_one", "write_zero", "read_first", "read_zero_first", "read_one", "read_zero", "refresh_one",
         "refresh_zero"))}

    sources = {net.lower(): f"v_{net.lower()}" for net in SPLIT.values()}
    supplies = {net: f"i({name})" for net, name in sources.items()}
    nodes = {
        "clk": "v(clk)", "rwl0": f"v({TOP}.rwl0)", "rwl1": f"v({TOP}.rwl1)", "eq": f"v({TOP}.eq)",
        "iso": f"v({TOP}.iso)", "qle": f"v({TOP}.qle)", "q": "v(q0)",
        "sn": f"v({probes.node(COLUMN, 'xc0.sn')})", "sn_zero": f"v({probes.node(COLUMN, 'xc1.sn')})",
        "rbl": f"v({probes.node(COLUMN, 'rbl')})",
        "x": f"v({probes.node(COLUMN, 'xsa.x')})", "xb": f"v({probes.node(COLUMN, 'xsa.xb')})",
        "replica_level": f"v({TOP}.xref.rsn)", "replica": REPLICA,
    }
    groups = {"leg": probes.currents(COLUMN, LEG)}
    for name, path in LATCH.items():
        groups[f"{name}_id"] = probes.currents(COLUMN, path)
        groups[f"{name}_gm"] = probes.currents(COLUMN, path, "gm")
    vectors = list(nodes.values()) + list(supplies.values()) + [v for found in groups.values() for v in found]
    extra = [f"{name} {net} 0 {decks.supply(vdd)}" for net, name in sources.items()]
    waves = stimulus.pins(program, vdd, data_bits=1)
    text = decks.deck("model, column cycles", column_top_split(waves), program, vdd, corner["temp"], extra=extra,
                      save=decks.saved(vectors, "cycles.txt"))
    decks.run(text, "cycles", corner["dir"])
    data = measure.read_wrdata(corner["dir"] / "cycles.txt")
    time = data["time"]
    signals = {name: data[vector] for name, vector in nodes.items()}
    for name, found in groups.items():
        signals[name] = probes.current(data, found)

    def edge(name, kind, cycle, level=vdd / 2):
        return measure.crossing(time, signals[name], level, kind, after=cycle.start - 1e-9)

    def at_decision(name, cycle):
        fall = edge("eq", "fall", cycle)
        if fall > cycle.start + stimulus.PERIOD:
            raise measure.MeasureError("EQ did not fall within its cycle")
        return measure.level_at(time, signals[name], fall - BEFORE_EQ)

    one, zero = cycles["read_one"], cycles["read_zero"]
    clock = edge("clk", "rise", one)
    result = {
        "t_rwl": edge("rwl0", "rise", one) - clock,
        "t_eq": edge("eq", "fall", one) - clock,
        "t_iso": edge("iso", "fall", one) - clock,
        "t_qle": edge("qle", "rise", one) - clock,
        "v_one": measure.level_at(time, signals["sn"], cycles["read_first"].start),
        "v_boost_one": at_decision("sn", one) - measure.level_at(time, signals["sn"], one.start),
        "v_boost_zero": at_decision("sn_zero", zero) - measure.level_at(time, signals["sn_zero"], zero.start),
        "v_replica": at_decision("replica_level", one),
        "v_trip": (at_decision("x", one) + at_decision("xb", one)) / 2,
        "v_rbl_read": at_decision("rbl", one),
        "v_rbl_rest": measure.level_at(time, signals["rbl"], end),
        "i_replica": abs(at_decision("replica", one)),
        "i_unit": abs(at_decision("leg", one)) / LEG_UNITS,
        "i_latch": (abs(at_decision("mn1_id", one)) + abs(at_decision("mn2_id", one))) / 2,
        "g_mn": (abs(at_decision("mn1_gm", one)) + abs(at_decision("mn2_gm", one))) / 2,
        "g_mp": (abs(at_decision("mp1_gm", one)) + abs(at_decision("mp2_gm", one))) / 2,
    }

    # transistors' read access, RWL 50% at the cell to Q 50%, each read after the other data; a
    # read that does not settle in its cycle leaves the access unmeasured, which fails model_access
    try:
        q_rise = measure.crossing(time, signals["q"], vdd / 2, "rise", after=one.start)
        q_fall = measure.crossing(time, signals["q"], vdd / 2, "fall", after=zero.start)
        if q_rise > zero.start or q_fall > zero.start + stimulus.PERIOD:
            raise measure.MeasureError("Q did not settle within its own cycle")
        result["access_one"] = q_rise - (edge("rwl0", "rise", one))
        result["access_zero"] = q_fall - (edge("rwl1", "rise", zero))
    except measure.MeasureError as error:
        print(f"model: column_top's reads at code {CODE} give no access time: {error}", file=sys.stderr)
        result["access_one"] = result["access_zero"] = None

    # cycle energies: the timing block, row driver and reference once, the column once a bit
    energies = {name: cycle_energy(data, supplies, cycle.start, vdd) for name, cycle in cycles.items()}

    def shares(name):
        blocks = energies[name]
        return sum(value for net, value in blocks.items() if net != "vdd_columns"), blocks["vdd_columns"]

    for kind in ("read", "refresh", "write"):
        base_one, column_one = shares(f"{kind}_one")
        base_zero, column_zero = shares(f"{kind}_zero")
        result[f"e_{kind}"] = (base_one + base_zero) / 2
        result[f"e_{kind}_one"] = column_one
        result[f"e_{kind}_zero"] = column_zero

    idle = time >= end - LEAK_WINDOW
    if idle.sum() < 3:
        raise measure.MeasureError("too few points in the idle window")
    drawn = {net: -float(np.mean(data[vector][idle])) for net, vector in supplies.items()}
    result["p_leak"] = vdd * (sum(value for net, value in drawn.items() if net != "vdd_columns")
                              + COLUMNS * drawn["vdd_columns"])
    return result


def static_column(levels, vdd, extra):
    """The column alone with every port held by a source, and the extra lines that probe it."""
    lines = []
    for port in PORTS:
        if port == "Q":
            continue
        level = levels.get(port, 0.0)
        lines.append(f"V_{port} {port.lower()} 0 {level:.6g}")
    lines.append("V_SUPPLY vdd 0 {:.6g}".format(vdd))
    lines.append("XCOL " + " ".join(port.lower() for port in PORTS) + " vdd 0 column")
    return lines + extra


def static_deck(title, lines, vdd, temp, analysis, vectors, file, mismatch=False):
    text = [title, stimulus.header(vdd=vdd, temp=temp)]
    if mismatch:
        # the corner header holds mismatch off; this deck asks for it to measure the spread
        text.append(".param MC_MM_SWITCH=1")
    text += [".option gmin=1e-15", stimulus.netlist()] + lines
    text += [".control", "set num_threads=1", analysis]
    text += decks.saved(vectors, file)
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def sweep(folder, name, vdd, temp, levels, probe, source, vectors):
    sn = probes.node("xcol", "xc0.sn")
    extra = [f"V_SN {sn} 0 0"] + probe
    text = static_deck(f"model, {name}", static_column(levels, vdd, extra), vdd, temp,
                       f"dc V_SN 0 {vdd:.6g} {SWEEP_STEP}", vectors, f"{name}.txt")
    decks.run(text, name, folder)
    data = measure.read_wrdata(folder / f"{name}.txt", scale="v-sweep")
    return data["v-sweep"], -data[source]


def capacitance(folder, name, vdd, temp, levels, node, bias, others):
    """Capacitance at a node held at its bias, from the imaginary part of its source's current."""
    extra = [f"V_NODE {node} 0 dc {bias:.6g} ac 1"] + [f"V_HOLD{index} {net} 0 {level:.6g}"
                                                       for index, (net, level) in enumerate(others.items())]
    text = static_deck(f"model, {name}", static_column(levels, vdd, extra), vdd, temp,
                       f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", ["imag(i(v_node))"], f"{name}.txt")
    decks.run(text, name, folder)
    data = measure.read_wrdata(folder / f"{name}.txt", scale="frequency")
    return abs(float(data["imag(i(v_node))"][0])) / (2 * math.pi * AC_FREQUENCY)


def ekv(level, i_spec, v_th, slope, thermal):
    return i_spec * np.log1p(np.exp((level - v_th) / (2 * slope * thermal))) ** 2


def fit_read_current(level, current, thermal, floor):
    keep = current > floor
    if keep.sum() < 10:
        raise measure.MeasureError("read current sweep has too few points above its floor")
    level, current = level[keep], current[keep]

    def residual(p):
        return np.log(ekv(level, math.exp(p[0]), p[1], p[2], thermal)) - np.log(current)

    fit = optimize.least_squares(residual, [math.log(2e-7), 0.45, 1.4], bounds=([-30, -0.5, 1.0], [-5, 1.5, 3.0]))
    error = float(np.max(np.abs(fit.fun)))
    return {"i_spec": math.exp(fit.x[0]), "v_th": fit.x[1], "n_slope": fit.x[2], "fit_error": error}


def fit_leakage(level, current, low, high):
    keep = (level >= low) & (level <= high)
    if np.any(current[keep] <= 0):
        raise measure.MeasureError("storage node leakage is not a current out of the node over the fit range")
    slope, intercept = np.polyfit(level[keep], np.log(current[keep]), 1)
    if slope <= 0:
        raise measure.MeasureError(f"storage node leakage falls with level (slope {slope:.3g} per volt)")
    predicted = np.exp(intercept + slope * level[keep])
    return {"i_leak0": math.exp(intercept), "v_leak": 1 / slope,
            "fit_error": float(np.max(np.abs(np.log(predicted / current[keep]))))}


def spread(folder, vdd, temp, current):
    """Threshold spread of the latch devices: repeated diode-connected instances at the latch current."""
    lines = []
    vectors = []
    devices = {
        "n": ("sky130_fd_pr__nfet_01v8_lvt", "w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58", False),
        "p": ("sky130_fd_pr__pfet_01v8", "w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58", True),
    }
    for kind, (model, size, pmos) in devices.items():
        for index in range(MISMATCH_DEVICES):
            gate = f"g{kind}{index}"
            if pmos:
                lines.append(f"X{kind.upper()}{index} {gate} {gate} vdd vdd {model} {size}")
                lines.append(f"I{kind.upper()}{index} {gate} 0 {current:.6g}")
            else:
                lines.append(f"X{kind.upper()}{index} {gate} {gate} 0 0 {model} {size}")
                lines.append(f"I{kind.upper()}{index} vdd {gate} {current:.6g}")
            vectors.append(f"v({gate})")
    lines.append(f"V_SUPPLY vdd 0 {vdd:.6g}")
    text = static_deck("model, latch device spread", lines, vdd, temp, "op", vectors, "spread.txt", mismatch=True)
    decks.run(text, "spread", folder)
    data = read_operating_point(folder / "spread.txt")
    sigma = {}
    for kind in devices:
        levels = np.array([data[f"v(g{kind}{index})"] for index in range(MISMATCH_DEVICES)])
        sigma[kind] = float(np.std(levels, ddof=1))
        if not sigma[kind] > 0:
            raise measure.MeasureError(f"no threshold spread among the {kind} devices: mismatch was not sampled")
    return sigma


def read_operating_point(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[0]) != len(lines[1]):
        raise measure.MeasureError(f"{path}: no operating point written")
    try:
        return {name: float(value) for name, value in zip(lines[0], lines[1])}
    except ValueError:
        raise measure.MeasureError(f"{path}: no operating point written") from None


def offset_sigma(g_mn, sigma_n, g_mp, sigma_p):
    """Sigma of the latch's offset current g_mn v_osn + g_mp v_osp, the two pairs drawn independently."""
    return math.hypot(g_mn * sigma_n, g_mp * sigma_p)


def parse_records(text):
    """(interval, first misread or '') of each 'record' line the model printed."""
    records = []
    for line in text.splitlines():
        if not line.startswith("record "):
            continue
        found = re.fullmatch(r"record (\d+\.\d+) (none|\d+\.\d+)", line.strip())
        if not found:
            raise measure.MeasureError(f"unparsed record line {line.strip()!r}")
        records.append((found.group(1), "" if found.group(2) == "none" else found.group(2)))
    return records


def write_records(path, records):
    Path(path).write_text("interval_us,first_misread_us\n" + "".join(f"{interval},{misread}\n"
                                                                      for interval, misread in records))


def output_stage(folder, vdd, temp):
    """QLE to Q of the output latch and Q buffer, with the latch nodes already split, under the pin load.

    The drawn column is flat, so the stage is the schematic sense amplifier under a name of its own.
    Three reads: a '1' that sets Q, then a '0' and a '1' that are measured.
    """
    text = (ROOT / "spice" / "sense_amp.spice").read_text().replace(".subckt sense_amp ", ".subckt sense_amp_out ")
    cell = [line for line in text.splitlines() if line.strip()]
    phases = (0.0, 5e-9, 10e-9)
    levels = (0.0, vdd, 0.0)
    bl, blr, iso, qle = stimulus.Pwl(levels[0]), stimulus.Pwl(vdd - levels[0]), stimulus.Pwl(vdd), stimulus.Pwl(0.0)
    for start, level in zip(phases, levels):
        if start > 0:
            bl.set(start, level)
            blr.set(start, vdd - level)
            iso.set(start + 0.2e-9, vdd)
        iso.set(start + 1.5e-9, 0.0)
        qle.set(start + 2.5e-9, vdd)
        qle.set(start + 4.0e-9, 0.0)
    lines = cell + [
        "XSO bl blr 0 0 0 iso qle q 0 vdd 0 sense_amp_out",
        f"V_SUPPLY vdd 0 {vdd:.6g}",
    ]
    for name, wave in (("BL", bl), ("BLR", blr), ("ISO", iso), ("QLE", qle)):
        lines += [f"V_{name} {name.lower()}_src 0 pwl({wave.text()})", f"R_{name} {name.lower()}_src {name.lower()} "
                  f"{stimulus.SOURCE_OHMS}"]
    # the pin's next stage and the write driver's two gates on Q
    lines += decks.q_load("q", "q")
    lines += ["XWDN 0 q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
              "XWDP vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1"]
    end = phases[-1] + 5e-9
    body = [f"model, output stage", stimulus.header(vdd=vdd, temp=temp), ".option gmin=1e-15", stimulus.netlist()]
    body += lines + [f".tran 5p {end:.6g}", ".control", "set num_threads=1", "run"]
    body += decks.saved(["v(qle)", "v(q)"], "output.txt") + [".endc", ".end"]
    decks.run("\n".join(body) + "\n", "output", folder)
    data = measure.read_wrdata(folder / "output.txt")
    time, q, enable = data["time"], data["v(q)"], data["v(qle)"]
    delays = []
    for start, kind in zip(phases[1:], ("fall", "rise")):
        opened = measure.crossing(time, enable, vdd / 2, "rise", after=start)
        delays.append(measure.crossing(time, q, vdd / 2, kind, after=opened) - opened)
    return {"t_out_zero": delays[0], "t_out_one": delays[1]}


def run_model(folder, parameters, code, sigma_n, sigma_p):
    lines = ["module model_params;"]
    lines += [f"    defparam model_tb.macro.{name} = {float(value):.9e};" for name, value in parameters.items()]
    lines += ["endmodule", ""]
    (folder / "model_params.sv").write_text("\n".join(lines))
    image = folder / "model.vvp"
    sources = [ROOT / "rtl" / "bogbean_latch_model.sv", ROOT / "rtl" / "trim_search.sv",
               ROOT / "benches" / "model" / "model_tb.sv", folder / "model_params.sv"]
    settings = [f"-Pmodel_tb.CODE={code}", f"-Pmodel_tb.SIGMA_VOSN={sigma_n:.9e}",
                f"-Pmodel_tb.SIGMA_VOSP={sigma_p:.9e}", f"-Pmodel_tb.SEED={OFFSET_SEED}"]
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-s", "model_params", "-o", str(image)]
                           + settings + [str(path) for path in sources], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise measure.MeasureError(f"iverilog exited with {build.returncode}: {build.stderr.strip()}")
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0 or "$finish called" not in simulation.stdout + simulation.stderr:
        raise measure.MeasureError(f"the model's run did not finish: {simulation.stdout[-400:]}")
    return simulation.stdout


def main():
    corner = stimulus.corner()
    vdd, temp, folder = corner["vdd"], corner["temp"], corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)

    cycles = transient(corner)

    # read current and leakage against the stored level, the cell in place in the column
    rbl = probes.node("xcol", "rbl")
    level, current = sweep(folder, "read_current", vdd, temp, {"PRE_N": vdd, "RWL0": vdd},
                           [f"V_RBL {rbl} 0 {cycles['v_rbl_read']:.6g}"], "i(v_rbl)", ["i(v_rbl)"])
    floor = max(float(current[0]) * 3, 1e-12)
    cell = fit_read_current(level, current, thermal, floor)
    (folder / "cell_curve.csv").write_text("level_v,current_ua\n" + "".join(
        f"{v:.4f},{i * 1e6:.6g}\n" for v, i in zip(level, current)))
    level, leakage = sweep(folder, "leakage", vdd, temp, {"PRE_N": 0.0}, [], "i(v_sn)", ["i(v_sn)"])
    leak = fit_leakage(level, leakage, 0.2, max(cycles["v_one"], 0.3) + 0.1)

    # node capacitances at their bias: the storage node at the written level, the latch node at
    # the trip level alone and with the bitline through the column path
    c_sn = capacitance(folder, "c_storage", vdd, temp, {"PRE_N": 0.0}, probes.node("xcol", "xc0.sn"),
                       cycles["v_one"], {})
    x, xb = probes.node("xcol", "xsa.x"), probes.node("xcol", "xsa.xb")
    c_x = capacitance(folder, "c_latch", vdd, temp, {"PRE_N": vdd}, x, cycles["v_trip"], {xb: cycles["v_trip"]})
    c_attached = capacitance(folder, "c_attached", vdd, temp, {"PRE_N": vdd, "ISO": vdd}, x, cycles["v_trip"],
                             {xb: cycles["v_trip"]})

    sigma = spread(folder, vdd, temp, cycles["i_latch"])
    output = output_stage(folder, vdd, temp)

    # the pair's offset is the difference of two devices' thresholds
    sigma_n, sigma_p = math.sqrt(2) * sigma["n"], math.sqrt(2) * sigma["p"]
    parameters = {
        "VDD": vdd, "V_ONE": cycles["v_one"], "V_REPLICA": cycles["v_replica"], "C_SN": c_sn,
        "I_LEAK0": leak["i_leak0"], "V_LEAK": leak["v_leak"],
        "V_BOOST_ZERO": cycles["v_boost_zero"], "V_BOOST_ONE": cycles["v_boost_one"],
        "I_SPEC": cell["i_spec"], "V_TH": cell["v_th"], "N_SLOPE": cell["n_slope"], "U_T": thermal,
        "UNIT_RATIO": cycles["i_unit"] / cycles["i_replica"],
        "G_MN": cycles["g_mn"], "G_MP": cycles["g_mp"], "G_M": cycles["g_mn"] + cycles["g_mp"],
        "C_X": c_x, "C_BL": c_attached - c_x, "V_SWING": vdd / 2,
        "T_RWL": cycles["t_rwl"], "T_EQ": cycles["t_eq"], "T_ISO": cycles["t_iso"], "T_QLE": cycles["t_qle"],
        "T_OUT_ONE": output["t_out_one"], "T_OUT_ZERO": output["t_out_zero"],
        "E_READ": cycles["e_read"], "E_READ_ONE": cycles["e_read_one"], "E_READ_ZERO": cycles["e_read_zero"],
        "E_REFRESH": cycles["e_refresh"], "E_REFRESH_ONE": cycles["e_refresh_one"],
        "E_REFRESH_ZERO": cycles["e_refresh_zero"], "E_WRITE": cycles["e_write"],
        "E_WRITE_ONE": cycles["e_write_one"], "E_WRITE_ZERO": cycles["e_write_zero"], "P_LEAK": cycles["p_leak"],
    }
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"model parameter {name} is not finite")
    output_text = run_model(folder, parameters, CODE, sigma_n, sigma_p)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output_text, flags=re.M))
    records = parse_records(output_text)
    wanted = ("model_access_ns", "model_access_one_ns", "model_access_zero_ns", "trim_code", "trim_window_low",
              "trim_window_high", "trim_fail", "trim_edge", "trim_converged", "run_code",
              "model_retention_us", "retention_power_ones_uw", "retention_power_checkerboard_uw",
              "retention_misreads", "retention_power_uw", "refresh_records")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise measure.MeasureError(f"the model printed no {', '.join(missing)}")
    if int(figures["refresh_records"]) != len(records):
        raise measure.MeasureError("the model's record count differs from its records")
    write_records(folder / "records.csv", records)

    transistor = None
    if cycles["access_one"] is not None:
        transistor = max(cycles["access_one"], cycles["access_zero"]) * 1e9
    model = float(figures["model_access_ns"])
    if float(figures["model_access_one_ns"]) < 0 or float(figures["model_access_zero_ns"]) < 0:
        print(f"model: the model misread a fresh word at code {CODE}, so it gives no access time", file=sys.stderr)
        model = None

    print(f"code = {CODE}")
    for name in ("v_one", "v_replica", "v_trip", "v_rbl_read"):
        print(f"{name}_v = {cycles[name]:.4f}")
    print(f"i_replica_ua = {cycles['i_replica'] * 1e6:.4f}")
    print(f"i_unit_ua = {cycles['i_unit'] * 1e6:.4f}")
    print(f"v_boost_one_v = {cycles['v_boost_one']:.4f}")
    print(f"v_boost_zero_v = {cycles['v_boost_zero']:.4f}")
    fresh = ekv(cycles["v_one"] + cycles["v_boost_one"], cell["i_spec"], cell["v_th"], cell["n_slope"], thermal)
    print(f"i_one_fresh_ua = {fresh * 1e6:.4f}")
    print(f"read_fit_error = {cell['fit_error']:.4f}")
    print(f"leak_at_one_fa = {leak['i_leak0'] * math.exp(cycles['v_one'] / leak['v_leak']) * 1e15:.4f}")
    print(f"leak_fit_error = {leak['fit_error']:.4f}")
    print(f"c_sn_ff = {c_sn * 1e15:.4f}")
    print(f"c_x_ff = {c_x * 1e15:.4f}")
    print(f"c_bl_ff = {(c_attached - c_x) * 1e15:.4f}")
    print(f"g_mn_us = {cycles['g_mn'] * 1e6:.4f}")
    print(f"g_mp_us = {cycles['g_mp'] * 1e6:.4f}")
    print(f"sigma_vosn_mv = {sigma_n * 1e3:.4f}")
    print(f"sigma_vosp_mv = {sigma_p * 1e3:.4f}")
    offset = offset_sigma(cycles["g_mn"], sigma_n, cycles["g_mp"], sigma_p)
    print(f"sigma_offset_ua = {offset * 1e6:.4f}")
    for name in ("t_rwl", "t_eq", "t_iso", "t_qle"):
        print(f"{name}_ns = {cycles[name] * 1e9:.4f}")
    print(f"t_out_one_ns = {output['t_out_one'] * 1e9:.4f}")
    print(f"t_out_zero_ns = {output['t_out_zero'] * 1e9:.4f}")
    for kind in ("read", "refresh", "write"):
        word = cycles[f"e_{kind}"] + COLUMNS * max(cycles[f"e_{kind}_one"], cycles[f"e_{kind}_zero"])
        print(f"e_{kind}_word_pj = {word * 1e12:.4f}")
    print(f"p_leak_uw = {cycles['p_leak'] * 1e6:.4f}")
    print(f"transistor_reads_settled = {int(transistor is not None)}")
    print(f"model_reads_settled = {int(model is not None)}")
    if transistor is not None:
        print(f"transistor_access_ns = {transistor:.4f}")
    if model is not None:
        print(f"model_access_ns = {model:.4f}")
    if transistor is not None and model is not None:
        print(f"access_error_pct = {abs(model - transistor) / transistor * 100:.4f}")
    for name in wanted[3:]:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    decks.bench_main(main, "model")
