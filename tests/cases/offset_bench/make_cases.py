"""Writes the offset post-processing cases of tests/offset_bench.test.
Run from this folder: python3 make_cases.py. Every .txt file here is its output."""
import numpy as np

# Dark outputs in mV, columns 0 to 3 by rows 0 to 3
DARK = np.array([[110.0, 111.0, 112.0, 113.0],     # mean 111.5
                 [112.0, 112.0, 112.0, 112.0],     # mean 112.0
                 [109.0, 108.0, 110.0, 111.0],     # mean 109.5
                 [111.0, 111.0, 111.0, 117.0]])    # mean 112.5

# Crowbar reads in mV, columns 0 to 3 by rows 0 to 3
CROWBAR = np.array([[5.0, 5.0, 5.0, 5.0],          # mean 5.0
                    [-2.0, -2.0, -2.0, -2.0],      # mean -2.0
                    [1.0, 1.5, 0.5, 1.0],          # mean 1.0
                    [3.0, 3.0, 3.0, 3.0]])         # mean 3.0


def write(name, dark, crowbar):
    """Each pixel is read first at its dark output above its crowbar read,
    and then at its crowbar read."""
    reads = [(column, row) for row in range(4) for column in range(4)]
    times = np.arange(2 * len(reads) + 2) * 1e-6
    table = np.full((len(times), 5), 3.0)
    table[:, 0] = times
    lines = []
    for index, (column, row) in enumerate(reads):
        slot = 2 * index + 1
        bus = 1 if column % 2 == 0 else 3
        table[slot, bus] = 3.0 + (dark[column, row] + crowbar[column, row]) * 1e-3
        table[slot + 1, bus] = 3.0 + crowbar[column, row] * 1e-3
        lines.append(f"{column} {row} {times[slot]:.6e} {times[slot + 1]:.6e}")
    with open(f"{name}.txt", "w") as handle:
        handle.write(" time v(outr_b) v(outs_b) v(outr_t) v(outs_t)\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(f"{name}_reads.txt", "w") as handle:
        handle.write("\n".join(lines) + "\n")


write("basic", DARK, CROWBAR)
# Columns 0 and 2, 1 and 3 swapped
write("swapped", DARK[[2, 3, 0, 1]], CROWBAR[[2, 3, 0, 1]])

# Column 0 dark 2 mV above the other three: its deviation is 1.5 mV and
# theirs -0.5 mV, so the variance with n - 1 = 3 is (2.25 + 3 * 0.25) / 3
# = 1.0 mV2, at the limit. Column 3 2.01 mV above the rest: 2.01 ** 2 / 4
# = 1.010025 mV2, just past it.
LEVEL = np.full((4, 4), 110.0)
write("column0_high", LEVEL + np.array([[2.0], [0.0], [0.0], [0.0]]), CROWBAR)
write("column3_past", LEVEL + np.array([[0.0], [0.0], [0.0], [2.01]]), CROWBAR)
