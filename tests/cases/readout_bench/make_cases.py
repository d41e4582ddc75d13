"""Writes the readout post-processing cases of tests/readout_bench.test.
Run from this folder: python3 make_cases.py. Every .txt file here is its output."""
import numpy as np

FRACTIONS = [0.0, 0.15, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2]


def fit_gain(values, count):
    return np.polyfit(FRACTIONS[:count], values[:count], 1)[0]


def compressed_top(ratio):
    """Straight sweep whose last step has exactly ratio times the gain fitted to all eight points."""
    values = [fraction + 0.1 for fraction in FRACTIONS]
    for _ in range(200):
        values[-1] = values[-2] + 0.2 * ratio * fit_gain(values, 8)
    return values


def bowed(percent):
    """Sweep bowed upwards until the largest deviation from the fit is percent of the span."""
    low, high = 0.0, 0.2
    for _ in range(200):
        bow = (low + high) / 2
        values = [fraction + 0.1 + bow * fraction * (1.2 - fraction) for fraction in FRACTIONS]
        gain, offset = np.polyfit(FRACTIONS, values, 1)
        deviation = np.abs(np.array(values) - (gain * np.array(FRACTIONS) + offset)).max()
        if deviation / (values[-1] - values[0]) * 100 < percent:
            low = bow
        else:
            high = bow
    return values


LIT = ("sweep", "first_row", "later_row", "over", "over_reference")
DARK = 0.05     # output of every dark read that a lit read is taken against

# The crowbar read of each column, and what a dark read's crowbar read and
# a read beside bright columns add to it. Every first read sits its output
# above its own crowbar read, so the output is the first read less the
# crowbar read, and the first read alone differs from it.
CROWBAR = [0.020, -0.010, 0.012, -0.004]
DARK_CROWBAR = 0.003
BESIDE_CROWBAR = {1: 0.001, 3: -0.0005}


def write(name, columns, cases, crowbars=CROWBAR, beside=BESIDE_CROWBAR):
    """columns: four sweeps of eight outputs. cases: (column, role, fraction, output).
    A lit read sits DARK above its output, with its own dark read at DARK."""
    reads = []
    for column, values in enumerate(columns):
        for fraction, value in zip(FRACTIONS, values):
            reads.append((column, "sweep", fraction, value))
    reads.extend(cases)
    slots = 2 * len(reads) + 2 * sum(role in LIT for column, role, fraction, value in reads)
    times = np.arange(slots + 2) * 1e-6
    table = np.zeros((len(times), 5))
    table[:, 0] = times
    table[:, 1:] = 3.0
    lines = []
    slot = 1
    for column, role, fraction, value in reads:
        bus = 1 if column % 2 == 0 else 3
        crowbar = crowbars[column] + (beside.get(column, 0.0) if role == "beside_bright" else 0.0)
        pairs = [(crowbar + value + (DARK if role in LIT else 0.0), crowbar)]
        if role in LIT:
            pairs.append((crowbars[column] + DARK_CROWBAR + DARK, crowbars[column] + DARK_CROWBAR))
        line = f"{column} {role} {fraction}"
        for first, crowbar in pairs:
            table[slot, bus] = 3.0 + first
            table[slot + 1, bus] = 3.0 + crowbar
            line += f" {times[slot]:.6e} {times[slot + 1]:.6e}"
            slot += 2
        lines.append(line)
    with open(f"{name}.txt", "w") as handle:
        handle.write(" time v(outr_b) v(outs_b) v(outr_t) v(outs_t)\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(f"{name}_reads.txt", "w") as handle:
        handle.write("\n".join(lines) + "\n")


straight = [fraction + 0.1 for fraction in FRACTIONS]
columns = [straight, compressed_top(0.899), compressed_top(0.901), bowed(1.51)]
cases = [
    (0, "first_row", 1.0, 1.1), (0, "later_row", 1.0, 1.1055),
    (2, "first_row", 1.0, 1.1), (2, "later_row", 1.0, 1.0989),
    (0, "lag_before", 0.0, 0.1), (0, "lag_bright", 1.0, 1.1), (0, "lag_after", 0.0, 0.105),
    (2, "lag_before", 0.0, 0.1), (2, "lag_bright", 1.0, 1.1), (2, "lag_after", 0.0, 0.0995),
    (0, "over", 3, 1.5), (2, "over", 10, 1.0), (3, "over", 100, 1.2),
    (0, "over_reference", 1.0, 1.1), (2, "over_reference", 1.0, 1.1), (3, "over_reference", 1.0, 1.0),
    (1, "after_bright", 0.0, 0.103001), (3, "after_dark", 0.0, 0.1),
    (1, "compare", 0.0, 0.102), (3, "compare", 0.0, 0.1),
    (3, "beside_bright", 0.0, 0.0985), (3, "beside_dark", 0.0, 0.1),
    (1, "beside_bright", 0.0, 0.1030), (1, "beside_dark", 0.0, 0.1),
]
write("basic", columns, cases)

# The same with the columns in the opposite order: 0 and 3, 1 and 2 swapped
swap = {0: 3, 1: 2, 2: 1, 3: 0}
write("swapped", [columns[3], columns[2], columns[1], columns[0]],
      [(swap[column], role, fraction, value) for column, role, fraction, value in cases],
      [CROWBAR[swap[column]] for column in range(4)], {swap[column]: value for column, value in BESIDE_CROWBAR.items()})

# Dark read above the first lit point: the first step already fails the gain rule
write("dark_high", [[0.3] + straight[1:]] + columns[1:], cases)
