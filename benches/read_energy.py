"""Supply energy of a 16-bit read, each block from its own supply, and of a refresh."""

from benches import decks, measure, stimulus


def cycle_energy(data, names, start, vdd):
    time = data["time"]
    window = (time >= start) & (time <= start + stimulus.PERIOD)
    if window.sum() < 10:
        raise measure.MeasureError(f"too few points in the cycle at {start}")
    shares = {}
    for block, vector in names.items():
        # ngspice gives a source's current into its positive node, so a drawn current is negative
        shares[block] = measure.supply_energy(time[window], -data[vector][window], vdd)
    return shares


def main():
    corner = stimulus.corner()
    vdd = corner["vdd"]
    search = decks.trim_search(corner["dir"] / "search")

    program = decks.opposite_reads(search["code"])
    program.refresh(1)
    program.read(2)
    program.place()
    ones_read, zeros_read, refresh = program.cycles[-4], program.cycles[-3], program.cycles[-2]

    sources = {net.lower(): f"v_{net.lower()}" for net in decks.SUPPLIES.values()}
    extra = [f"{name} {net} 0 {decks.supply(vdd)}" for net, name in sources.items()]
    vectors = {net: f"i({name})" for net, name in sources.items()}
    save = ["set wr_singlescale", "set wr_vecnames", "wrdata energy.txt " + " ".join(vectors.values())]
    waves = stimulus.pins(program, vdd)
    text = decks.deck(
        "read energy", decks.macro_top(waves, split=True), program, vdd, corner["temp"], extra=extra, save=save
    )
    decks.run(text, "read_energy", corner["dir"])
    data = measure.read_wrdata(corner["dir"] / "energy.txt")
    names = {net: vector for net, vector in vectors.items()}

    ones = cycle_energy(data, names, ones_read.start, vdd)
    zeros = cycle_energy(data, names, zeros_read.start, vdd)
    writeback = cycle_energy(data, names, refresh.start, vdd)
    index, word = measure.worst([sum(ones.values()), sum(zeros.values())], "max")
    worst = (ones, zeros)[index]

    print(f"trim_code = {search['code']}")
    for net, energy in worst.items():
        print(f"e_{net.replace('vdd_', '')}_pj = {energy * 1e12:.4f}")
    print(f"e_refresh_pj = {sum(writeback.values()) * 1e12:.4f}")
    print(f"e_word_pj = {word * 1e12:.4f}")


if __name__ == "__main__":
    decks.bench_main(main, "read_energy")
