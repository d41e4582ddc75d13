import argparse
import math
import sys

import numpy as np

from tables import COLUMNS, ROWS, Table, Unreadable, bus_output, read_column_reads, report

PAIRS = (("bottom", 0, 2), ("top", 1, 3), ("01", 0, 1), ("23", 2, 3))


def read_reads(path):
    reads = {}
    for column, row, first, crowbar in read_column_reads(path):
        if (column, row) in reads:
            raise Unreadable(f"{path} reads column {column}, row {row} twice")
        reads[(column, row)] = (first, crowbar)
    if len(reads) != COLUMNS * ROWS:
        raise Unreadable(f"{path} holds {len(reads)} reads, not one for each of the {COLUMNS * ROWS} pixels")
    return reads


def pair_offsets(dark, suffix):
    means = dark.mean(axis=1)
    return [(f"dark_offset_{name}{suffix}_mv", (means[one] - means[other]) / math.sqrt(2))
            for name, one, other in PAIRS]


def offset(arguments):
    table = Table(arguments.data)
    reads = read_reads(arguments.reads)
    first = np.zeros((COLUMNS, ROWS))
    crowbar = np.zeros((COLUMNS, ROWS))
    for (column, row), (first_time, crowbar_time) in reads.items():
        first[column, row] = bus_output(table, column, first_time) * 1e3
        crowbar[column, row] = bus_output(table, column, crowbar_time) * 1e3
    dark = first - crowbar
    pairs = pair_offsets(dark, "")
    pairs.extend(("dark_output_mv", value) for value in dark.mean(axis=1))

    # The specification's column-to-column offset counts every difference
    # between the four columns, the part that every chip shares included:
    # the variance of this run's column dark outputs about their own mean,
    # with n - 1 = 3, whose mean over the runs is the pooled sigma squared.
    pairs.append(("column_variance_mv2", float(np.var(dark.mean(axis=1), ddof=1))))

    # Two pixels of one column share its chain, so their difference over the
    # square root of 2 has one pixel's pedestal sigma. The rows' systematic
    # offsets stay in its mean, which a sigma does not see.
    pairs.append(("pixel_pedestal_mv", (dark[0, 0] - dark[0, 1]) / math.sqrt(2)))

    # The same pairs from the first read alone and from the crowbar read
    # alone, whose difference is the output
    pairs.extend(pair_offsets(first, "_first"))
    pairs.extend(pair_offsets(crowbar, "_crowbar"))
    return pairs


def main():
    parser = argparse.ArgumentParser(description="dark output offsets of the four columns")
    parser.add_argument("--data", required=True)
    parser.add_argument("--reads", required=True, help="one read a line: column, row, first and crowbar moments")
    return report("offset_post.py", offset, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
