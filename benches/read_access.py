"""Read access of the column farthest from the row driver, RWL 50% at the cell to Q 50%.

Rows 15 and 14 are the cells farthest from the sense amplifier in the drawn column.
"""
from benches import decks, measure, stimulus

BIT = 15
ONE_ROW = 15
ZERO_ROW = 14


def main():
    corner = stimulus.corner()
    vdd = corner["vdd"]
    search = decks.trim_search(corner["dir"] / "search")

    program = decks.opposite_reads(search["code"], one=ONE_ROW, zero=ZERO_ROW)
    program.place()
    one_read, zero_read = program.cycles[-2], program.cycles[-1]

    waves = stimulus.pins(program, vdd)
    save = [f"wrdata access.txt v(xdut.rwl{ONE_ROW}) v(xdut.rwl{ZERO_ROW}) v(q{BIT})"]
    text = decks.deck(
        "read access", decks.macro_top(waves), program, vdd, corner["temp"],
        save=["set wr_singlescale", "set wr_vecnames"] + save,
    )
    decks.run(text, "read_access", corner["dir"])
    data = measure.read_wrdata(corner["dir"] / "access.txt")
    time = data["time"]
    q = data[f"v(q{BIT})"]

    rise_start = measure.crossing(time, data[f"v(xdut.rwl{ONE_ROW})"], vdd / 2, "rise", after=one_read.start)
    rise_end = measure.crossing(time, q, vdd / 2, "rise", after=rise_start)
    fall_start = measure.crossing(time, data[f"v(xdut.rwl{ZERO_ROW})"], vdd / 2, "rise", after=zero_read.start)
    fall_end = measure.crossing(time, q, vdd / 2, "fall", after=fall_start)
    if rise_end > zero_read.start or fall_end > zero_read.start + stimulus.PERIOD:
        raise measure.MeasureError("Q did not settle within its own cycle")

    one_ns = (rise_end - rise_start) * 1e9
    zero_ns = (fall_end - fall_start) * 1e9
    print(f"trim_code = {search['code']}")
    print(f"t_access_one_ns = {one_ns:.4f}")
    print(f"t_access_zero_ns = {zero_ns:.4f}")
    print(f"t_access_ns = {max(one_ns, zero_ns):.4f}")


if __name__ == "__main__":
    decks.bench_main(main, "read_access")
