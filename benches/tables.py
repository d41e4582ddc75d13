import argparse
import math
import sys

import numpy as np


COLUMNS = 4                             # columns and rows of the array
ROWS = 4


class Unreadable(Exception):
    pass


class Table:
    def __init__(self, path, scale="time", unit="s"):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise Unreadable(f"{path}: {error.strerror}") from None
        lines = [line for line in text.split("\n") if line.strip()]
        if not lines:
            raise Unreadable(f"{path} is empty")

        header = lines[0].split()
        if header[0] != scale:
            raise Unreadable(f"{path} does not start with a header line naming {scale}")
        self.names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
        if len(set(self.names)) != len(self.names):
            raise Unreadable(f"{path} names a column twice")

        rows = []
        for number, line in enumerate(lines[1:], 2):
            fields = line.split()
            if len(fields) != len(header):
                raise Unreadable(f"{path} line {number} has {len(fields)} fields against {len(header)} names")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise Unreadable(f"{path} line {number} holds a field that is not a number") from None
        if len(rows) < 2:
            raise Unreadable(f"{path} holds fewer than two {scale} points")
        self.data = np.array(rows)
        if not np.all(np.isfinite(self.data)):
            raise Unreadable(f"{path} holds NaN or an infinite value")
        self.time = self.data[:, 0]
        if np.any(np.diff(self.time) < 0):
            raise Unreadable(f"{path} has {scale} running backwards")
        self.path = path
        self.unit = unit

    def column(self, name):
        if name not in self.names:
            raise Unreadable(f"{self.path} has no column {name}")
        return self.data[:, self.names.index(name)]

    def _inside(self, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise Unreadable(f"{self.path} covers {self.time[0]:g} to {self.time[-1]:g} {self.unit}, not {time:g} {self.unit}")

    def at(self, name, time):
        self._inside(time)
        return float(np.interp(time, self.time, self.column(name)))

    def lowest(self, name, start, stop):
        self._inside(start)
        self._inside(stop)
        values = self.column(name)
        inside = values[(self.time >= start) & (self.time <= stop)]
        return float(min(inside.min(initial=math.inf), self.at(name, start), self.at(name, stop)))


def read_fields(path):
    """The whitespace-separated fields of each line that is not blank."""
    try:
        with open(path) as handle:
            return [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None


def read_moments(path, number, fields):
    """The moments of a first read and of its crowbar read, which must come later."""
    try:
        first, crowbar = float(fields[0]), float(fields[1])
    except ValueError:
        raise Unreadable(f"{path} line {number} holds a field that is not a number") from None
    if not (math.isfinite(first) and first >= 0):
        raise Unreadable(f"{path} line {number} reads at {fields[0]} s")
    if not crowbar > first:
        raise Unreadable(f"{path} line {number} has its crowbar read at {fields[1]} s, "
                         f"not after its first read at {fields[0]} s")
    return first, crowbar


def read_column_reads(path):
    """Lines of COLUMN ROW FIRST CROWBAR, ROW being the array row, each a
    pixel of the 4x4 array read at moments of its own."""
    reads = []
    for number, fields in enumerate(read_fields(path), 1):
        if len(fields) != 4:
            raise Unreadable(f"{path} line {number} is not COLUMN ROW FIRST CROWBAR")
        try:
            column, row = int(fields[0]), int(fields[1])
        except ValueError:
            raise Unreadable(f"{path} line {number} holds a field that is not a number") from None
        first, crowbar = read_moments(path, number, fields[2:])
        if not (0 <= column < COLUMNS and 0 <= row < ROWS):
            raise Unreadable(f"{path} line {number} names column {column}, row {row}")
        if any((column, row, first) == read[:3] for read in reads):
            raise Unreadable(f"{path} line {number} repeats the read of column {column}, row {row} at {first * 1e6:.4g} us")
        reads.append((column, row, first, crowbar))
    if not reads:
        raise Unreadable(f"{path} lists no read")
    return reads


def bus_output(table, column, time):
    """OUTR less OUTS of the bus that the column drives, columns 0 and 2 on the bottom one."""
    bus = "b" if column % 2 == 0 else "t"
    return table.at(f"outr_{bus}", time) - table.at(f"outs_{bus}", time)


def column_output(table, column, first, crowbar):
    """The column's output: the bus at its first read less the bus at its
    crowbar read, which carries the buffer pair's and the bus loads' offsets."""
    return bus_output(table, column, first) - bus_output(table, column, crowbar)


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def report(program, compute, arguments):
    """Print each figure as name = value, or fail without printing any. The
    figures are a dict, or a list of (name, value) pairs where a name may
    come once for each column."""
    try:
        figures = compute(arguments)
    except Unreadable as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    pairs = list(figures.items()) if isinstance(figures, dict) else list(figures)
    for name, value in pairs:
        if not math.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    return 0

