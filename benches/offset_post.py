import argparse
import math
import sys

import numpy as np

from tables import COLUMNS, ROWS, Table, Unreadable, bus_output, read_column_reads, report


def read_reads(path):
    reads = {}
    for number, (column, row, time) in enumerate(read_column_reads(path), 1):
        if (column, row) in reads:
            raise Unreadable(f"{path} reads column {column}, row {row} twice")
        reads[(column, row)] = time
    if len(reads) != COLUMNS * ROWS:
        raise Unreadable(f"{path} holds {len(reads)} reads, not one for each of the {COLUMNS * ROWS} pixels")
    return reads


def offset(arguments):
    table = Table(arguments.data)
    reads = read_reads(arguments.reads)
    dark = np.zeros((COLUMNS, ROWS))
    for (column, row), time in reads.items():
        dark[column, row] = bus_output(table, column, time) * 1e3
    means = dark.mean(axis=1)
    pairs = [("dark_offset_bottom_mv", (means[0] - means[2]) / math.sqrt(2)),
             ("dark_offset_top_mv", (means[1] - means[3]) / math.sqrt(2)),
             ("dark_offset_01_mv", (means[0] - means[1]) / math.sqrt(2)),
             ("dark_offset_23_mv", (means[2] - means[3]) / math.sqrt(2))]
    pairs.extend(("dark_output_mv", value) for value in means)

    # Two pixels of one column share its chain, so their difference over the
    # square root of 2 has one pixel's pedestal sigma. The rows' systematic
    # offsets stay in its mean, which a sigma does not see.
    pairs.append(("pixel_pedestal_mv", (dark[0, 0] - dark[0, 1]) / math.sqrt(2)))
    return pairs


def main():
    parser = argparse.ArgumentParser(description="dark output offsets of the four columns")
    parser.add_argument("--data", required=True)
    parser.add_argument("--reads", required=True, help="one read a line: column, row, moment")
    return report("offset_post.py", offset, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
