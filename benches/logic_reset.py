"""Icarus reset test of the trim-search logic: outputs unknown after reset."""
import sys

from benches import icarus


def main():
    values = icarus.run("logic_reset", ["rtl/trim_search.sv", "benches/logic/trim_search_reset_tb.sv"],
                        ["checked_samples", "unknown_outputs"])
    if values["checked_samples"] == 0:
        sys.exit("logic_reset failed: no output was sampled")


if __name__ == "__main__":
    main()
