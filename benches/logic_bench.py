"""Self-checking bench of the trim-search logic around the real-number model."""
import sys

from benches import icarus


def main():
    values = icarus.run("logic_bench", ["rtl/bogbean_latch_model.sv", "rtl/trim_search.sv",
                                        "benches/logic/logic_bench_tb.sv"], ["checks", "failures"])
    if values["checks"] == 0:
        sys.exit("logic_bench failed: no case was checked")


if __name__ == "__main__":
    main()
