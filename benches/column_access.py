"""Read access of the drawn column, with the schematic timing block, row driver and reference column.

The column's configuration lists the drawn column alone, so the blocks around it come from
their schematics, as in read_access.
"""
from benches import decks, read_access, stimulus


def main():
    stimulus.SCHEMATIC_BLOCKS[:] = ["dff", "timing", "row_driver", "ref_column"]
    read_access.main()


if __name__ == "__main__":
    decks.bench_main(main, "column_access")
