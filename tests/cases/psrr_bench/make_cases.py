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

# Crowbar reads in mV, one level for each column in every run, which the
# first reads carry on top of their outputs
CROWBAR = np.array([4.0, -3.0, 2.5, -1.0])

# Extra levels in mV of the row offset case, each row its own
OFFSETS = np.array([[3.0, -2.0, 5.0, 0.5],
                    [-1.0, 4.0, -3.5, 2.0],
                    [6.0, 1.0, -2.5, -4.0],
                    [0.0, 2.5, 3.0, -1.5]])


def moment(time):
    return float(f"{time:.7e}")


# READS
# Three frames of four rows as the bench reads them: rows 11 us apart,
# frames 46 us apart, first reads 9.7 us (columns 0 and 1) and 10.55 us
# (columns 2 and 3) after the row's start and the crowbar reads 1.7 us
# later. The first reads span 125 us, more than the 100 us period.
FIRST = (9.7e-6, 10.55e-6)
CROWBAR_AFTER = 1.7e-6


def with_crowbar(column, row, first):
    return (column, row, moment(first), moment(first + CROWBAR_AFTER))


def bench_reads():
    reads = []
    for frame in range(3):
        for row in range(4):
            start = 13e-6 + frame * 46e-6 + row * 11e-6
            for column in range(4):
                reads.append(with_crowbar(column, row, start + FIRST[column // 2]))
    return reads


def spanning_reads(span):
    reads = []
    for index, time in enumerate(22.05e-6 + np.linspace(0, span, 12)):
        for column in range(4):
            reads.append(with_crowbar(column, index % 4, time + (0 if column < 2 else 0.85e-6)))
    return reads


def write_reads(name, reads):
    with open(name, "w") as handle:
        handle.write("".join(f"{column} {row} {first:.7e} {crowbar:.7e}\n" for column, row, first, crowbar in reads))


# TABLES
# Every read moment is a time point of the table, so the interpolation of the
# script returns the model's value exactly. A bus carries two columns, read at
# different moments. The bus sits at the crowbar read at the crowbar moment
# and at the output above it at the first moment.
def steady_crowbar(column, row, first):
    return CROWBAR[column] * 1e-3


def write_table(name, readings, output, crowbar=steady_crowbar, drop=()):
    points = {}
    for reads in readings:
        for column, row, first, second in reads:
            level = crowbar(column, row, first)
            for time, value in ((first, output(column, row, first) + level), (second, level)):
                key = (BUSES[column % 2], time)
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

# The crowbar reads of the ripple run carry 1 mV of the ripple's phase at
# the first read, and the first reads 2 mV more, 3 mV in all.
write_table("crowbar_ripple.txt", [reads], ripple([2e-3] * 4),
            lambda column, row, first: CROWBAR[column] * 1e-3 + 1e-3 * np.sin(2 * np.pi * FREQUENCY * first))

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
                reads.append(with_crowbar(column, row, start + (0 if column < 2 else 0.85e-6)))
    return reads


steady = periodic_reads(0.6e-6)
drifting = periodic_reads(0.5e-6)
write_reads("steady_reads.txt", steady)
write_reads("drifting_reads.txt", drifting)
write_table("periodic_quiet.txt", [steady, drifting], quiet)
write_table("periodic_ripple.txt", [steady, drifting], ripple([2e-3] * 4))

# BAD READS
# Each changes line 6, column 1 of row 1 in the first frame.
lines = [f"{column} {row} {first:.7e} {crowbar:.7e}\n" for column, row, first, crowbar in reads]
column, row, first, crowbar = reads[5]
bad = {
    "garbled_reads.txt": f"1 1 {first:.7e}".replace("0", "O", 1) + f" {crowbar:.7e}\n",
    "two_field_reads.txt": f"1 {first:.7e}\n",
    "no_crowbar_reads.txt": f"1 1 {first:.7e}\n",
    "crowbar_first_reads.txt": f"1 1 {crowbar:.7e} {first:.7e}\n",
    "crowbar_same_reads.txt": f"1 1 {first:.7e} {first:.7e}\n",
    "outside_column_reads.txt": f"4 1 {first:.7e} {crowbar:.7e}\n",
    "outside_row_reads.txt": f"1 4 {first:.7e} {crowbar:.7e}\n",
    "negative_time_reads.txt": f"1 1 {-first:.7e} {crowbar:.7e}\n",
}
for name, line in bad.items():
    with open(name, "w") as handle:
        handle.write("".join(lines[:5] + [line] + lines[6:]))
with open("empty_reads.txt", "w") as handle:
    handle.write("")
with open("duplicate_reads.txt", "w") as handle:
    handle.write("".join(lines[:6] + [lines[5]] + lines[6:]))
