"""Latch bias, equalizer hold, VBREF hold, priming and replica erase of one column."""

from benches import decks, measure, probes, stimulus

INJECT = 1e-6
GAPS = (1.56e-6, 25e-6)
SETTLE_READS = 4
ERASE_READS = 20
BEFORE_EQ = 50e-12

COLUMN = "xdut.xcol"
LATCH = {"mn1": "xsa.xmn1", "mn2": "xsa.xmn2", "mp1": "xsa.xmp1", "mp2": "xsa.xmp2", "tail": "xsa.xmt"}
LEG = "xdac.xmcd"
# the checks concern the latch bias and the reference, not the decision, so they read at a
# fixed code inside the trim window of every corner's process rather than search for one
CODE = 7


def main():
    corner = stimulus.corner()
    vdd = corner["vdd"]
    program = stimulus.Program(code=CODE)
    for _ in range(decks.PRIMING_READS):
        program.read(2)
    program.write(0, 1)
    program.write(1, 0)
    one = len(program.cycles)
    program.read(0)
    zero = len(program.cycles)
    program.read(1)
    injected = len(program.cycles)
    program.read(1)
    train = []
    for _ in range(SETTLE_READS):
        train.append(len(program.cycles))
        program.read(1)
    gapped = []
    for gap in GAPS:
        program.hold(gap - stimulus.PERIOD)
        gapped.append(len(program.cycles))
        program.read(1)

    # a train after the longest gap, its first read being gapped[-1]
    for _ in range(ERASE_READS - 1):
        program.read(1)
    erased = len(program.cycles) - 1
    program.place()

    x = f"v({probes.node(COLUMN, 'xsa.x')})"
    xb = f"v({probes.node(COLUMN, 'xsa.xb')})"
    latch_probes = {name: probes.currents(COLUMN, path) for name, path in LATCH.items()}
    leg_probes = probes.currents(COLUMN, LEG)

    # 1 uA out of the data-side latch node while the latch is biased, EQ still high
    start = program.cycles[injected].start
    inject = [
        f"I_inject {x[2:-1]} 0 pwl(0 0 {start + 1.2e-9:.6g} 0 {start + 1.3e-9:.6g} {INJECT:g} "
        f"{start + 6e-9:.6g} {INJECT:g} {start + 6.1e-9:.6g} 0)"
    ]
    vectors = ["v(xdut.eq)", x, xb, "v(xdut.vbref)"]
    vectors += [vector for found in latch_probes.values() for vector in found]
    vectors += leg_probes
    save = ["set wr_singlescale", "set wr_vecnames", "wrdata checks.txt " + " ".join(vectors)]
    waves = stimulus.pins(program, vdd, data_bits=1)
    text = decks.deck(
        "sense checks", decks.column_top(waves), program, vdd, corner["temp"],
        extra=inject + [".save " + " ".join(vectors)], save=save, trtol=1,
    )
    decks.run(text, "sense_checks", corner["dir"])
    data = measure.read_wrdata(corner["dir"] / "checks.txt")
    time = data["time"]
    for name, found in latch_probes.items():
        data[name] = probes.current(data, found)
    data["leg"] = probes.current(data, leg_probes)

    def at_decision(index, vector):
        cycle = program.cycles[index]
        fall = measure.crossing(time, data["v(xdut.eq)"], vdd / 2, "fall", after=cycle.start)
        if fall > cycle.start + stimulus.PERIOD:
            raise measure.MeasureError(f"EQ did not fall in cycle {index}")
        return measure.level_at(time, data[vector], fall - BEFORE_EQ)

    latch = []
    pmos = []
    for index in (one, zero):
        currents = {name: abs(at_decision(index, name)) for name in LATCH}
        latch.append(min(currents.values()))
        pmos.append(max(currents["mp1"], currents["mp2"]))

    split = at_decision(zero, x) - at_decision(zero, xb)
    pushed = at_decision(injected, x) - at_decision(injected, xb)

    settled = at_decision(train[-2], "leg")
    errors = [at_decision(train[-1], "leg")] + [at_decision(index, "leg") for index in gapped]
    errors = [abs(value / settled - 1) * 100 for value in errors]

    # first valid read after exactly the stated priming reads, against the settled train
    primed = abs(at_decision(one, "v(xdut.vbref)") / at_decision(train[-1], "v(xdut.vbref)") - 1) * 100
    primed_leg = abs(at_decision(one, "leg") / settled - 1) * 100
    erase = abs(at_decision(erased, "leg") / at_decision(gapped[-1], "leg") - 1) * 100

    print(f"trim_code = {CODE}")
    print(f"latch_min_one_ua = {latch[0] * 1e6:.4f}")
    print(f"latch_min_zero_ua = {latch[1] * 1e6:.4f}")
    print(f"latch_min_ua = {min(latch) * 1e6:.4f}")
    print(f"pmos_decision_ua = {max(pmos) * 1e6:.4f}")
    print(f"eq_hold_mv = {abs(pushed - split) * 1e3:.3f}")
    for label, error in zip(("20ns", "1u56", "25us"), errors):
        print(f"vbref_gap_{label}_pct = {error:.4f}")
    print(f"vbref_gap_pct = {max(errors):.4f}")
    print(f"priming_reads = {decks.PRIMING_READS}")
    print(f"priming_leg_pct = {primed_leg:.4f}")
    print(f"priming_pct = {primed:.4f}")
    print(f"replica_erase_pct = {erase:.4f}")


if __name__ == "__main__":
    decks.bench_main(main, "sense_checks")
