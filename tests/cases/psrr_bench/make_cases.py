# Writes the cases of tests/psrr_bench.test: run python3 make_cases.py in this
# folder. Every other file here is its output, and says nothing of it because
# neither a wrdata table nor a reads file has room for a comment line.
import numpy as np

FREQUENCY = 10e3
OUTS = 4.3                              # V, the sample channel of every bus
BUSES = ("b", "t")

# Quiet dark outputs in mV, columns 0 to 3 by rows 0 to 3
LEVELS = np.array([[1.10, 1.40, 0.90, 1.20],
                   [2.00, 2.30, 1.80, 2.10],
                   [0.50, 0.80, 0.30, 0.60],
                   [1.60, 1.90, 1.40, 1.70]])

# Extra levels in mV of the row offset case, each row its own
OFFSETS = np.array([[3.0, -2.0, 5.0, 0.5],
                    [-1.0, 4.0, -3.5, 2.0],
                    [6.0, 1.0, -2.5, -4.0],
                    [0.0, 2.5, 3.0, -1.5]])


def moment(time):
    return float(f"{time:.7e}")


# READS
# Three frames of four rows as the bench reads them, columns 2 and 3 1.2 us
# after 0 and 1, which spans 114 us, more than the 100 us period.
def bench_reads():
    reads = []
    for frame in range(3):
        for row in range(4):
            start = 12e-6 + frame * 42e-6 + row * 10e-6
            for column in range(4):
                reads.append((column, row, moment(start + (10.05e-6 if column < 2 else 11.25e-6))))
    return reads


def spanning_reads(span):
    reads = []
    for index, time in enumerate(22.05e-6 + np.linspace(0, span, 12)):
        for column in range(4):
            reads.append((column, index % 4, moment(time + (0 if column < 2 else 1.2e-6))))
    return reads


def write_reads(name, reads):
    with open(name, "w") as handle:
        handle.write("".join(f"{column} {row} {time:.7e}\n" for column, row, time in reads))


# TABLES
# Every read moment is a time point of the table, so the interpolation of the
# script returns the model's value exactly. A bus carries two columns, read at
# different moments.
def write_table(name, readings, output, drop=()):
    points = {}
    for reads in readings:
        for column, row, time in reads:
            key = (BUSES[column % 2], time)
            value = output(column, row, time)
            assert points.get(key, value) == value
            points[key] = value
    times = sorted({time for bus, time in points})
    grid = np.array([0.0] + times + [times[-1] + 5e-6])
    columns = {"time": grid}
    for bus in BUSES:
        known = sorted((time, value) for (name_bus, time), value in points.items() if name_bus == bus)
        difference = np.interp(grid, [time for time, value in known], [value for time, value in known])
        columns[f"v(outr_{bus})"] = OUTS + difference
        columns[f"v(outs_{bus})"] = np.full(len(grid), OUTS)
    names = [name for name in ("time", "v(outr_b)", "v(outs_b)", "v(outr_t)", "v(outs_t)") if name not in drop]

    # The layout of ngspice's wrdata with wr_singlescale and wr_vecnames
    with open(name, "w") as handle:
        handle.write("".join(f" {vector:<16} " for vector in names) + "\n")
        for index in range(len(grid)):
            handle.write("".join(f"{columns[vector][index]: .10e} " for vector in names) + "\n")


def quiet(column, row, time):
    return LEVELS[column, row] * 1e-3


def ripple(amplitudes, offsets=None):
    def output(column, row, time):
        offset = 0.0 if offsets is None else offsets[column, row] * 1e-3
        return quiet(column, row, time) + offset + amplitudes[column] * np.sin(2 * np.pi * FREQUENCY * time)
    return output


reads = bench_reads()
write_reads("reads.txt", reads)
write_table("quiet.txt", [reads], quiet)
write_table("ripple_2mv.txt", [reads], ripple([2e-3] * 4))
write_table("ripple_500uv.txt", [reads], ripple([0.5e-3] * 4))
write_table("column0_3mv.txt", [reads], ripple([3e-3, 2e-3, 2e-3, 2e-3]))
write_table("column3_3mv.txt", [reads], ripple([2e-3, 2e-3, 2e-3, 3e-3]))
write_table("row_offsets.txt", [reads], ripple([2e-3] * 4, OFFSETS))
write_table("row_offsets_flat.txt", [reads], ripple([0.0] * 4, OFFSETS))
write_table("no_outs_t.txt", [reads], quiet, drop=("v(outs_t)",))

# SPAN LIMIT
# The reads of each column span just under and just over one period. The
# levels here hang on the bus alone, so both spans share the tables.
short = spanning_reads(99.9e-6)
long = spanning_reads(100.1e-6)
write_reads("short_reads.txt", short)
write_reads("long_reads.txt", long)
write_table("span_quiet.txt", [short, long], lambda column, row, time: 1e-3 * (1 + column % 2))
write_table("span_ripple.txt", [short, long],
            lambda column, row, time: 1e-3 * (1 + column % 2) + 2e-3 * np.sin(2 * np.pi * FREQUENCY * time))

# CONDITION LIMIT
# Each row is read once a frame, and the frames come one period and DELTA
# apart, so the ripple's phase hardly moves within a row and the fit can
# barely tell it from the row levels. The condition number of the fit is
# about 56 us / DELTA: 111.4 at 0.5 us and 92.8 at 0.6 us, against the
# script's limit of 100.
def periodic_reads(delta):
    reads = []
    for frame in range(3):
        for row in range(4):
            start = 22.05e-6 + row * 10e-6 + frame * (100e-6 + delta)
            for column in range(4):
                reads.append((column, row, moment(start + (0 if column < 2 else 1.2e-6))))
    return reads


steady = periodic_reads(0.6e-6)
drifting = periodic_reads(0.5e-6)
write_reads("steady_reads.txt", steady)
write_reads("drifting_reads.txt", drifting)
write_table("periodic_quiet.txt", [steady, drifting], quiet)
write_table("periodic_ripple.txt", [steady, drifting], ripple([2e-3] * 4))

# BAD READS
lines = [f"{column} {row} {time:.7e}\n" for column, row, time in reads]
with open("garbled_reads.txt", "w") as handle:
    handle.write("".join(lines[:5] + ["1 1 3.2O50000e-05\n"] + lines[6:]))
with open("two_field_reads.txt", "w") as handle:
    handle.write("".join(lines[:5] + ["1 3.2050000e-05\n"] + lines[6:]))
with open("empty_reads.txt", "w") as handle:
    handle.write("")
with open("outside_column_reads.txt", "w") as handle:
    handle.write("".join(lines[:5] + ["4 1 3.2050000e-05\n"] + lines[6:]))
with open("outside_row_reads.txt", "w") as handle:
    handle.write("".join(lines[:5] + ["1 4 3.2050000e-05\n"] + lines[6:]))
with open("duplicate_reads.txt", "w") as handle:
    handle.write("".join(lines[:6] + [lines[5]] + lines[6:]))
with open("negative_time_reads.txt", "w") as handle:
    handle.write("".join(lines[:5] + ["1 1 -3.2050000e-05\n"] + lines[6:]))
