import argparse
import math
import sys

import numpy as np

from tables import Table, Unreadable, column_output, positive, read_column_reads, report

SUPPLIES = ("vdd", "vddpix")
FLOOR = 1e-9                            # V, ten steps of wrdata's last digit at 5 V
CONDITION = 100                         # the most that the fit may amplify the tables' rounding


def ripple(table, quiet, reads, column, frequency):
    """Amplitude of the ripple in one column's dark outputs less those of the
    quiet run, fitted as a sine and cosine at the ripple frequency over a
    level for each array row, and the largest residual of the fit, both in V.
    The phase is taken at the first read, which the crowbar read follows by
    the same time in every row."""
    picked = [(row, first, crowbar) for item_column, row, first, crowbar in reads if item_column == column]
    times = np.array([first for row, first, crowbar in picked])
    if times.max() - times.min() < 1 / frequency:
        raise Unreadable(f"the reads of column {column} span {(times.max() - times.min()) * 1e6:.4g} us, "
                         f"less than one period of {1e6 / frequency:.4g} us")
    rows = sorted({row for row, first, crowbar in picked})
    levels = np.array([[1.0 if row == level else 0.0 for level in rows] for row, first, crowbar in picked])
    phase = 2 * math.pi * frequency * times
    design = np.column_stack([levels, np.sin(phase), np.cos(phase)])
    if len(picked) <= design.shape[1]:
        raise Unreadable(f"column {column} has {len(picked)} reads for {design.shape[1]} unknowns")
    # Reads that keep the ripple's phase within each row make the fit
    # ill-conditioned long before they make it singular.
    condition = np.linalg.cond(design)
    if not condition <= CONDITION:
        raise Unreadable(f"the reads of column {column} cannot tell the ripple from the row levels: "
                         f"condition number {condition:.4g}, more than {CONDITION}")
    outputs = np.array([column_output(table, column, first, crowbar) - column_output(quiet, column, first, crowbar)
                        for row, first, crowbar in picked])
    solution = np.linalg.lstsq(design, outputs, rcond=None)[0]
    residual = np.abs(outputs - design @ solution).max()
    return math.hypot(solution[-2], solution[-1]), residual


def psrr(arguments):
    reads = read_column_reads(arguments.reads)
    columns = sorted({column for column, row, first, crowbar in reads})
    quiet = Table(arguments.quiet)
    pairs, worst, residual = [], {}, 0.0
    for supply in SUPPLIES:
        table = Table(getattr(arguments, supply))
        amplitudes = []
        for column in columns:
            amplitude, error = ripple(table, quiet, reads, column, arguments.frequency)
            amplitudes.append(amplitude)
            residual = max(residual, error)
        pairs.extend((f"{supply}_output_uv", amplitude * 1e6) for amplitude in amplitudes)
        # Rounding leaves a run without ripple a fitted amplitude of up to about
        # 1e-10 V, which a test for zero would pass at 200 dB or more.
        if max(amplitudes) < FLOOR:
            raise Unreadable(f"the {supply} run shows no ripple at all in its outputs")
        worst[supply] = 20 * math.log10(arguments.amplitude / max(amplitudes))
    pairs.extend((f"psrr_{supply}_db", worst[supply]) for supply in SUPPLIES)
    pairs.append(("psrr_db", min(worst.values())))
    pairs.append(("fit_residual_uv", residual * 1e6))
    return pairs


def main():
    parser = argparse.ArgumentParser(description="differential supply rejection from dark rows under supply ripple")
    parser.add_argument("--reads", required=True, help="one read a line: column, array row, first and crowbar moments")
    parser.add_argument("--amplitude", type=positive, required=True, help="ripple amplitude, V")
    parser.add_argument("--frequency", type=positive, required=True, help="ripple frequency, Hz")
    parser.add_argument("--quiet", required=True, help="wrdata table of the run without ripple")
    for supply in SUPPLIES:
        parser.add_argument(f"--{supply}", required=True, help=f"wrdata table of the run with ripple on {supply.upper()}")
    return report("psrr_post.py", psrr, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
