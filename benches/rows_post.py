import argparse
import sys

from tables import Table, Unreadable, finite, report

NEEDED = ("bright_dark", "dark_dark", "dark_bright")


def read_cases(text):
    cases = {}
    for item in text.split(","):
        fields = item.split(":")
        if len(fields) != 3 or fields[1] not in ("0", "1") or fields[2] not in ("0", "1"):
            raise Unreadable(f"case {item} is not NAME:BRIGHT0:BRIGHT1")
        cases[fields[0]] = (fields[1] == "1", fields[2] == "1")
    for name in NEEDED:
        if name not in cases:
            raise Unreadable(f"the cases hold no {name}")
    return cases


def rows(arguments):
    table = Table(arguments.data)
    cases = read_cases(arguments.cases)
    for row in (0, 1):
        if not arguments.reads[row] < arguments.crowbar_reads[row]:
            raise Unreadable(f"the crowbar read of row {row} at {arguments.crowbar_reads[row]:g} s does not follow "
                             f"its first read at {arguments.reads[row]:g} s")
    if not arguments.crowbar_reads[0] < arguments.reads[1]:
        raise Unreadable("the crowbar read of row 0 does not come before the first read of row 1")

    # The column's output is the first read less the crowbar read.
    def output(case, row):
        reads = [table.at(f"outr_{case}", time) - table.at(f"outs_{case}", time)
                 for time in (arguments.reads[row], arguments.crowbar_reads[row])]
        return reads[0] - reads[1]

    dark = output("dark_dark", 1)
    forced = [abs(output(case, 1) - dark) for case in cases if case.startswith("forced_")]

    # FD of the selected row at its own reset sample, every case and row
    resets = [table.at(f"fd{row}_{case}", arguments.reset_samples[row]) for case in cases for row in (0, 1)]

    # PD of the row that is not selected, across each VDDPIX pulse of the
    # other row, where that photodiode has no light at the time. Its leakage
    # drift, at the rate of a quiet window before the pulse, is taken off,
    # because at 85 C it moves the photodiode by about 0.9 mV/us.
    shifts = []
    for pulsed, before, after, quiet_start, quiet_stop in arguments.pulse:
        if pulsed not in (0, 1):
            raise Unreadable(f"a pulse of row {pulsed:g} is not in row 0 or 1")
        if not quiet_start < quiet_stop <= before < after:
            raise Unreadable(f"the quiet window {quiet_start:g} to {quiet_stop:g} s does not come before the pulse at {before:g} s")
        pulsed = int(pulsed)
        other = 1 - pulsed
        for case, bright in cases.items():
            if bright[other] and other > pulsed:
                continue
            node = f"pd{other}_{case}"
            rate = (table.at(node, quiet_stop) - table.at(node, quiet_start)) / (quiet_stop - quiet_start)
            shifts.append(abs(table.at(node, after) - table.at(node, before) - rate * (after - before)))

    figures = {
        "dark_after_bright_mv": abs(output("bright_dark", 1) - dark) * 1e3,
        "first_row_full_scale_mv": (output("bright_dark", 0) - output("dark_dark", 0)) * 1e3,
        "full_scale_mv": (output("dark_bright", 1) - dark) * 1e3,
        "dark_mv": dark * 1e3,
        "fd_reset_spread_mv": (max(resets) - min(resets)) * 1e3,
        "unselected_pd_shift_mv": max(shifts) * 1e3,
    }
    if forced:
        figures["forced_line_mv"] = max(forced) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description="two rows on one column: figures of the row sequence")
    parser.add_argument("--data", required=True)
    parser.add_argument("--cases", required=True, help="NAME:BRIGHT0:BRIGHT1, comma separated")
    parser.add_argument("--reads", type=finite, nargs=2, required=True, help="first read times of rows 0 and 1, s")
    parser.add_argument("--crowbar-reads", type=finite, nargs=2, required=True, help="crowbar read times of rows 0 and 1, s")
    parser.add_argument("--reset-samples", type=finite, nargs=2, required=True, help="ends of the reset samples, s")
    parser.add_argument("--pulse", type=finite, nargs=5, action="append", required=True,
                        help="row, the times before and after one of its VDDPIX pulses, and a quiet window before it, s")
    return report("rows_post.py", rows, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
