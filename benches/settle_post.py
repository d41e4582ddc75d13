import argparse
import sys

import numpy as np

from tables import Table, Unreadable, finite, positive, report


def held_error(table, node, start, held, fit, error):
    """The held value at start + held against the straight line fitted to
    it from start + fit[0] to start + fit[1], extrapolated back, in V, and
    the time from the start after which it stays within error of that line."""
    first, last = start + fit[0], start + fit[1]
    table.at(node, first)
    table.at(node, last)
    inside = (table.time >= first) & (table.time <= last)
    if np.count_nonzero(inside) < 3:
        raise Unreadable(f"{table.path} holds fewer than three points of {node} between {first:g} and {last:g} s")
    slope, offset = np.polyfit(table.time[inside], table.column(node)[inside], 1)
    moment = start + held
    sample = (table.time >= start) & (table.time <= first)
    away = np.abs(table.column(node)[sample] - (slope * table.time[sample] + offset)) > error
    settled = table.time[sample][away][-1] - start if away.any() else 0.0
    return abs(table.at(node, moment) - (slope * moment + offset)), settled


def settle(arguments):
    table = Table(arguments.data)
    if not arguments.held < arguments.fit[0] < arguments.fit[1]:
        raise Unreadable("the fit must start after the held moment and end after it starts")
    pairs, times = [], []
    for sample, node, start in (("reset", "hr", arguments.reset), ("signal", "hs", arguments.signal)):
        for column in range(arguments.columns):
            error, settled = held_error(table, f"xcol{column}_{node}", start, arguments.held, arguments.fit, 1e-3)
            pairs.append((f"{sample}_error_mv", error * 1e3))
            times.append((f"{sample}_settle_us", settled * 1e6))
    pairs.extend(times)

    # Each column's current, at the end of both long samples, with the line
    # at its reset and at its full-scale level
    for column in range(arguments.columns):
        for start in (arguments.reset, arguments.signal):
            moment = start + arguments.fit[1]
            current = table.at(f"i(vload{column})", moment) + table.at(f"i(vstand{column})", moment)
            pairs.append(("bias_current_ua", current * 1e6))
    return pairs


def main():
    parser = argparse.ArgumentParser(description="settling error of the held samples and the column currents")
    parser.add_argument("--data", required=True)
    parser.add_argument("--columns", type=int, required=True)
    parser.add_argument("--held", type=positive, required=True, help="moment of the held value into the sample, us")
    parser.add_argument("--fit", type=positive, nargs=2, required=True, help="fitted part of the long sample, us")
    parser.add_argument("--reset", type=finite, required=True, help="start of the long reset sample, s")
    parser.add_argument("--signal", type=finite, required=True, help="start of the long signal sample, s")
    arguments = parser.parse_args()
    if arguments.columns < 1:
        parser.error("at least one column")
    arguments.held *= 1e-6
    arguments.fit = [value * 1e-6 for value in arguments.fit]
    return report("settle_post.py", settle, arguments)


if __name__ == "__main__":
    sys.exit(main())
