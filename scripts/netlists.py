"""Types out the regular netlists: row_driver, trim_dac, column, the top and the column bench top."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
STAMP = "written by scripts/netlists.py"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
# the DAC unit, 0.42/1, and the ref_column diode repeats it
UNIT_W = 0.42
UNIT_L = 1.0


def number(value):
    return f"{round(value, 2):.2f}".rstrip("0").rstrip(".")


def device(name, drain, gate, source, model, width, reason, length=0.15, body=None):
    if body is None:
        body = "VDD" if model == PFET else "VSS"
    area = number(width * 0.29)
    perimeter = number(2 * (width + 0.29))
    return (
        f"{name} {drain} {gate} {source} {body} {model} w={number(width)} l={number(length)} "
        f"ad={area} as={area} pd={perimeter} ps={perimeter} $ {reason}"
    )


def bus(name, width=16):
    return " ".join(f"{name}{index}" for index in range(width - 1, -1, -1))


# row driver

ROW_SIZES = {
    "address": (0.84, 0.42),
    "high": (1.26, 0.42),
    "read_low": (0.84, 1.26),
    "read_low_inverter": (2.0, 0.84),
    "write_low": (1.26, 1.5),
    "write_low_inverter": (3.0, 1.26),
    "read_row": (0.84, 0.64),
    "read_driver": (1.5, 0.84),
    "write_row": (1.26, 1.26),
    "write_driver": (4.2, 2.1),
}


def row_driver():
    out = [f"* row decoder and wordline drivers, {STAMP}"]
    out += [".subckt row_driver A3 A2 A1 A0 RWLEN WWLEN", f"+ {bus('RWL')}", f"+ {bus('WWL')}", "+ VDD VSS", ""]

    out.append("* address complements")
    p, n = ROW_SIZES["address"]
    for bit in range(4):
        out.append(device(f"XMPA{bit}", f"A{bit}B", f"A{bit}", "VDD", PFET, p, "2:1 p/n"))
        out.append(device(f"XMNA{bit}", f"A{bit}B", f"A{bit}", "VSS", NFET, n, "minimum width"))
    out.append("")

    out.append("* A3 A2 predecode")
    p, n = ROW_SIZES["high"]
    for group in range(4):
        a3 = "A3B" if (group >> 1) & 1 else "A3"
        a2 = "A2B" if group & 1 else "A2"
        out.append(device(f"XMPH{group}A", f"HIGH{group}_X", a3, "VDD", PFET, p, "two in series"))
        out.append(device(f"XMPH{group}B", f"HIGH{group}", a2, f"HIGH{group}_X", PFET, p, "two in series"))
        out.append(device(f"XMNH{group}A", f"HIGH{group}", a3, "VSS", NFET, n, "minimum width"))
        out.append(device(f"XMNH{group}B", f"HIGH{group}", a2, "VSS", NFET, n, "minimum width"))
        out.append(f"CH{group} HIGH{group} VSS 5f $ wire estimate")
    out.append("")

    for enable, tag, gate, inverter in (("RWLEN", "R", "read_low", "read_low_inverter"),
                                        ("WWLEN", "W", "write_low", "write_low_inverter")):
        out.append(f"* A1 A0 predecode with {enable}")
        p, n = ROW_SIZES[gate]
        ip, inn = ROW_SIZES[inverter]
        net = f"{tag}LOW"
        for group in range(4):
            a1 = "A1" if (group >> 1) & 1 else "A1B"
            a0 = "A0" if group & 1 else "A0B"
            out.append(device(f"XMP{tag}L{group}A", f"{net}B{group}", enable, "VDD", PFET, p, "sets the release edge"))
            out.append(device(f"XMP{tag}L{group}B", f"{net}B{group}", a1, "VDD", PFET, 0.42, "minimum width, static input"))
            out.append(device(f"XMP{tag}L{group}C", f"{net}B{group}", a0, "VDD", PFET, 0.42, "minimum width, static input"))
            out.append(device(f"XMN{tag}L{group}A", f"{net}B{group}", enable, f"{net}{group}_X1", NFET, n,
                              "enable on top, it arrives last"))
            out.append(device(f"XMN{tag}L{group}B", f"{net}{group}_X1", a1, f"{net}{group}_X2", NFET, n, "three in series"))
            out.append(device(f"XMN{tag}L{group}C", f"{net}{group}_X2", a0, "VSS", NFET, n, "three in series"))
            out.append(device(f"XMP{tag}L{group}", f"{net}{group}", f"{net}B{group}", "VDD", PFET, ip,
                              "drives 4 row gates and the wire"))
            out.append(device(f"XMN{tag}L{group}", f"{net}{group}", f"{net}B{group}", "VSS", NFET, inn, "release edge"))
            out.append(f"C{tag}L{group} {net}{group} VSS 5f $ wire estimate")
        out.append("")

    for row in range(16):
        low, high = row & 3, row >> 2
        out.append(f"* row {row}")
        for tag, line, gate, driver, load in (("R", "RWL", "read_row", "read_driver", "read"),
                                              ("W", "WWL", "write_row", "write_driver", "write")):
            p, n = ROW_SIZES[gate]
            dp, dn = ROW_SIZES[driver]
            select = f"{tag}LOW{low}"
            inverted = f"{line}B{row}"
            out.append(device(f"XMP{tag}{row}A", inverted, select, "VDD", PFET, p, "sets the release edge"))
            out.append(device(f"XMP{tag}{row}B", inverted, f"HIGH{high}", "VDD", PFET, 0.42, "minimum width, static input"))
            out.append(device(f"XMN{tag}{row}A", inverted, select, f"{inverted}_X", NFET, n, "predecode on top, it arrives last"))
            out.append(device(f"XMN{tag}{row}B", f"{inverted}_X", f"HIGH{high}", "VSS", NFET, n, "two in series"))
            out.append(device(f"XMP{tag}{row}", f"{line}{row}", inverted, "VDD", PFET, dp,
                              f"drives 16 {load} gates and the row wire"))
            out.append(device(f"XMN{tag}{row}", f"{line}{row}", inverted, "VSS", NFET, dn, "holds the idle line at 0 V"))
        out.append("")
    out.append(".ends row_driver")
    return out


# trim dac

def trim_dac():
    out = [f"* reference trim dac, slave legs of the reference mirror, {STAMP}"]
    out.append("* a leg of n units is one device n units wide, whose random mismatch equals that of n repeated units")
    out.append(".subckt trim_dac BL BLR VBREF REN TRIM3 TRIM2 TRIM1 TRIM0 VSS")
    out += [
        "",
        "* data-side leg, 2 units",
        "* two units on the data bitline make codes 0 and 1 fail on a '0', so both edges of the trim",
        "* window lie inside the code range and the search finds the window's centre",
    ]
    out.append(device("XMRD", "BL", "REN", "N2_D", NFET, 0.42, "minimal read switch"))
    out.append(device("XMCD", "N2_D", "VBREF", "VSS", NFET, 2 * UNIT_W,
                      "two units, 0.3 of the replica current", length=UNIT_L))
    legs = [(str(bit), f"TRIM{bit}", 1 << bit, f"trim bit {bit}") for bit in range(4)]
    for name, select, units, label in legs:
        width = UNIT_W * units
        out += ["", f"* {label}, {units} unit{'s' if units > 1 else ''}"]
        out.append(device(f"XMS{name}", "BLR", select, f"N1_{name}", NFET, 0.42,
                          "minimum trim switch on top, so an unused leg adds no charge sharing"))
        out.append(device(f"XMR{name}", f"N1_{name}", "REN", f"N2_{name}", NFET, 0.42,
                          "minimal read switch, drops a few mV at the full leg current and keeps the REN charge small"))
        out.append(device(f"XMC{name}", f"N2_{name}", "VBREF", "VSS", NFET, width,
                          "0.42/1 a unit, the ref_column diode unit; the long unit's current moves less with its "
                          "threshold draw, and it brings near 4 fF of VBREF load", length=UNIT_L))
    out.append(".ends trim_dac")
    return out


# column

COLUMN_PORTS = f"CLK {bus('RWL')} {bus('WWL')} PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF D Q TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS"


def column():
    out = [f"* one bit column, the drawn core, {STAMP}"]
    out += [f".include {name}.spice" for name in ("gc3t", "precharge", "sense_amp", "trim_dac", "write_driver")]
    out += [f".subckt column {COLUMN_PORTS}", "", "* cells"]
    out += [f"XC{row} WWL{row} WBL RWL{row} RBL VSS gc3t" for row in range(16)]
    out += ["", "* reference bitline dummy"]
    out.append("XMY RBLR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.92 as=1.92 pd=22.72 ps=22.72 "
               "$ the 16 cell read devices in one, same junction area, perimeter and off leakage on both bitlines")
    out += [
        "",
        "* bitline precharge, the bitline wires come from the drawn column",
        "XPB PRE_N RBL VDD VSS precharge",
        "XPR PRE_N RBLR VDD VSS precharge",
        "",
        "* sensing",
        "XSA RBL RBLR PD EQ SAE ISO QLE Q VBREF VDD VSS sense_amp",
        "XDAC RBL RBLR VBREF REN TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_dac",
        "XWD CLK D Q WBEN WBSEL WBL VDD VSS write_driver",
        ".ends column",
    ]
    return out


# top

# feed from the timing block or the row driver to the first column, about 10 um of metal 3
FEED_FF = 2
CONTROL_FEEDS = [
    ("PRE_N", FEED_FF, "timing block to the first column"),
    ("PD", FEED_FF, "same"),
    ("EQ", FEED_FF, "same"),
    ("SAE", FEED_FF, "same"),
    ("ISO", FEED_FF, "same"),
    ("REN", FEED_FF + 3, "timing block to the first column and the reference column"),
    ("QLE", FEED_FF, "timing block to the first column"),
    ("WBEN", FEED_FF, "same"),
    ("WBSEL", FEED_FF, "same"),
    ("VBREF", FEED_FF + 3, "reference column to the first column"),
    ("RWW", 5, "timing block to the reference column"),
    ("WCLK", FEED_FF, "timing block to the first column"),
    ("CLK", 5, "pin to the timing block"),
]

# wire that one drawn column adds to each control and word line, read from the extraction of
# layout/column.tcl (build/extracted/column.spice); column_top adds it for the 15 columns it
# stands in for, and the 16 columns of the top carry their own
DRAWN_FF = {
    "PRE_N": 2.74, "PD": 3.41, "EQ": 3.32, "SAE": 2.5, "ISO": 5.12, "REN": 4.57, "QLE": 5.19,
    "WBEN": 4.01, "WBSEL": 4.31, "VBREF": 13.39, "WCLK": 3.78, "RWL": 2.84, "WWL": 2.94,
}

PERIPHERY = [
    "XTIM CLK WE RF A3 A2 A1 A0 AREG3 AREG2 AREG1 AREG0 PRE_N PD EQ SAE ISO REN RWW RWLEN WWLEN WBEN WBSEL QLE WCLK VDD VSS timing",
    f"XROW AREG3 AREG2 AREG1 AREG0 RWLEN WWLEN {bus('RWL')} {bus('WWL')} VDD VSS row_driver",
    "XREF RWW REN VBREF VDD VSS ref_column",
]


def wires(others=0):
    """Wire estimates of the feeds, and the drawn wire of the columns a netlist leaves out."""
    def load(net, pitch_net, feed, why):
        farads = feed + others * DRAWN_FF.get(pitch_net, 0)
        if others and pitch_net in DRAWN_FF:
            why = f"{why}, and the drawn wire of {others} columns"
        return f"C_{net} {net} VSS {farads:.6g}f $ wire estimate, {why}"

    out = ["* control wires"]
    out += [load(net, net, farads, why) for net, farads, why in CONTROL_FEEDS]
    out += ["", "* row wires"]
    for row in range(16):
        out.append(load(f"RWL{row}", "RWL", FEED_FF, "row driver to the first column"))
        out.append(load(f"WWL{row}", "WWL", FEED_FF, "same"))
    return out


def column_instance(name, data, output):
    return (f"{name} WCLK {bus('RWL')} {bus('WWL')} PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL VBREF {data} {output} "
            "TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS column")


def top():
    out = [f"* bogbean-latch, 16 words of 16 bits, {STAMP}"]
    out += [f".include {name}.spice" for name in ("timing", "row_driver", "ref_column", "column")]
    out += [f".subckt bogbean_latch VDD VSS CLK WE RF A3 A2 A1 A0 {bus('D')} TRIM3 TRIM2 TRIM1 TRIM0 {bus('Q')}", ""]
    out += PERIPHERY
    out += ["", "* columns"]
    out += [column_instance(f"XCOL{bit}", f"D{bit}", f"Q{bit}") for bit in range(16)]
    out.append("")
    out += wires()
    out.append(".ends bogbean_latch")
    return out


# column bench top

COLUMN_LOADS = [
    ("CLKP", PFET, "WCLK", 0.84, 0.15, "15 write-driver clock inverters"),
    ("CLKN", NFET, "WCLK", 0.42, 0.15, "same"),
    ("WBENP", PFET, "WBEN", 0.84, 0.15, "15 write-driver enables"),
    ("WBENN", NFET, "WBEN", 0.84, 0.15, "same"),
    ("WBSELP", PFET, "WBSEL", 0.84 + 1.26, 0.15, "15 write-driver selects"),
    ("WBSELN", NFET, "WBSEL", 0.42 + 0.84, 0.15, "same"),
    ("PREP", PFET, "PRE_N", 1.68, 0.15, "15 columns of bitline precharge"),
    ("PDN", NFET, "PD", 2.52, 0.15, "15 pre-discharge pairs"),
    ("EQN", NFET, "EQ", 1.26, 0.15, "15 equalizers and their inverters"),
    ("SAEN", LVT, "SAE", 0.42, 0.15, "15 tail switches"),
    ("ISON", NFET, "ISO", 2.1, 0.15, "15 column paths and their inverters"),
    ("ISOP", PFET, "ISO", 0.42, 0.15, "same"),
    ("QLEN", NFET, "QLE", 0.84, 0.15, "15 output latches"),
    ("QLET", LVT, "QLE", 0.84, 0.15, "15 regeneration tails"),
    ("QLEP", PFET, "QLE", 0.84, 0.15, "same"),
    ("RENN", NFET, "REN", 0.42 * 5, 0.15, "15 dacs of 5 read switches"),
    ("VBN", NFET, "VBREF", UNIT_W * 21, UNIT_L, "15 dacs of 17 units and tails of 4 units"),
]


def column_top():
    out = [f"* one column of the macro with the gate load of the other fifteen, {STAMP}"]
    out += [f".include ../spice/{name}.spice" for name in ("timing", "row_driver", "ref_column", "column")]
    ports = f"WCLK WBEN WBSEL PRE_N PD EQ SAE ISO QLE REN VBREF {bus('RWL')} {bus('WWL')} VDD VSS"
    out += ["", f".subckt column_load {ports}"]

    def load(name, model, gate, width, length, reason):
        rail = "VDD" if model == PFET else "VSS"
        return device(f"XL{name}", rail, gate, rail, model, width * 15, reason, length=length, body=rail)

    out += [load(*entry) for entry in COLUMN_LOADS]
    for row in range(16):
        out.append(load(f"RWL{row}", NFET, f"RWL{row}", 0.42, 0.15, "15 read devices"))
        out.append(load(f"WWL{row}", NFET, f"WWL{row}", 0.42, 0.5, "15 write devices"))
    out += [".ends column_load", "", ".subckt column_top VDD VSS CLK WE RF A3 A2 A1 A0 D0 TRIM3 TRIM2 TRIM1 TRIM0 Q0"]
    out += PERIPHERY
    out.append(column_instance("XCOL", "D0", "Q0"))
    out.append(f"XLOAD {ports} column_load")
    out.append("")
    out += wires(others=15)
    out.append(".ends column_top")
    return out


def main():
    files = {
        SPICE / "row_driver.spice": row_driver(),
        SPICE / "trim_dac.spice": trim_dac(),
        SPICE / "column.spice": column(),
        SPICE / "bogbean_latch.spice": top(),
        ROOT / "benches" / "column_top.spice": column_top(),
    }
    for path, lines in files.items():
        path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
