import argparse
import math
import sys

import numpy as np

from tables import Table, Unreadable, bus_output, positive, read_fields, read_moments, report

ROLES = ("sweep", "first_row", "later_row", "lag_before", "lag_bright", "lag_after", "over", "over_reference",
         "after_bright", "after_dark", "compare", "beside_bright", "beside_dark")
LIT = ("sweep", "first_row", "later_row", "over", "over_reference")     # taken against a dark read
GAIN_RULE = 0.9


def read_reads(path):
    """Lines of COLUMN ROLE FRACTION FIRST CROWBAR, and DARK_FIRST DARK_CROWBAR
    for a lit role."""
    reads = []
    for number, fields in enumerate(read_fields(path), 1):
        if len(fields) not in (5, 7) or fields[1] not in ROLES:
            raise Unreadable(f"{path} line {number} is not COLUMN ROLE FRACTION FIRST CROWBAR [DARK_FIRST DARK_CROWBAR]")
        if (len(fields) == 7) != (fields[1] in LIT):
            raise Unreadable(f"{path} line {number}: a {fields[1]} read {'needs' if fields[1] in LIT else 'takes no'} dark read")
        try:
            column, fraction = int(fields[0]), float(fields[2])
        except ValueError:
            raise Unreadable(f"{path} line {number} holds a field that is not a number") from None
        moments = [read_moments(path, number, fields[index:index + 2]) for index in range(3, len(fields), 2)]
        reads.append((column, fields[1], fraction, moments))
    return reads


def read_outputs(table, reads):
    """Each read as COLUMN ROLE FRACTION OUTPUT FIRST: the output is the
    first read less the crowbar read, and FIRST the first read alone. A lit
    read is taken less its dark read in both."""
    found = []
    for column, role, fraction, moments in reads:
        buses = [(bus_output(table, column, first), bus_output(table, column, crowbar)) for first, crowbar in moments]
        output = buses[0][0] - buses[0][1]
        alone = buses[0][0]
        if len(buses) == 2:
            output -= buses[1][0] - buses[1][1]
            alone -= buses[1][0]
        found.append((column, role, fraction, output, alone))
    return found


def linear_span(electrons, outputs):
    """Points from dark up to the last one before the incremental gain falls
    under 90 % of the gain fitted to the points kept, fitted again until
    the kept points no longer change. Returns the count kept and the fit."""
    count = len(electrons)
    while True:
        if count < 3:
            raise Unreadable("fewer than three sweep points lie on the linear span")
        gain, offset = np.polyfit(electrons[:count], outputs[:count], 1)
        steps = np.diff(outputs[:count]) / np.diff(electrons[:count])
        low = np.nonzero(steps < GAIN_RULE * gain)[0]
        kept = int(low[0]) + 1 if len(low) else count
        if kept == count:
            return count, gain, offset
        count = kept


def readout(arguments):
    reads = read_outputs(Table(arguments.data), read_reads(arguments.reads))
    columns = sorted({column for column, role, fraction, value, alone in reads if role == "sweep"})
    if not columns:
        raise Unreadable(f"{arguments.reads} holds no sweep read")
    pairs, rest = [], {}
    for column in columns:
        points = sorted((fraction, value)
                        for item_column, role, fraction, value, alone in reads if item_column == column and role == "sweep")
        if len(points) < 8:
            raise Unreadable(f"column {column} has {len(points)} sweep points, not at least 8")
        electrons = np.array([fraction for fraction, value in points]) * arguments.electrons
        outputs = np.array([value for fraction, value in points])
        if len(set(electrons)) != len(electrons):
            raise Unreadable(f"column {column} reads one photocurrent twice")
        count, gain, offset = linear_span(electrons, outputs)
        swing = outputs[count - 1] - outputs[0]
        if swing <= 0:
            raise Unreadable(f"column {column} gives no positive swing")
        deviation = np.abs(outputs[:count] - (gain * electrons[:count] + offset)).max()
        cg = gain * 1e6
        noise = math.hypot(arguments.chain_noise, arguments.pd_noise_e * cg)
        expected = 160.2176634 / arguments.fd_cap_ff * arguments.chain_gain
        for name, value in (("swing_v", swing), ("nonlinearity_pct", deviation / swing * 100),
                            ("conversion_gain_uv_per_e", cg), ("photodiode_noise_uv", arguments.pd_noise_e * cg),
                            ("read_noise_uv", noise), ("dynamic_range_db", 20 * math.log10(swing / (noise * 1e-6))),
                            ("cg_check_ratio", cg / expected), ("swing_check_ratio", swing / arguments.column_span)):
            rest.setdefault(name, []).append(value)

    def role(name, first_alone=False):
        found = {}
        for column, item, fraction, value, alone in reads:
            if item == name:
                if column in found:
                    raise Unreadable(f"column {column} has two {name} reads")
                found[column] = alone if first_alone else value
        return found

    firsts, laters = role("first_row"), role("later_row")
    for column in sorted(firsts):
        if column not in laters:
            raise Unreadable(f"column {column} has a first-row read but no later-row read")
        rest.setdefault("first_row_error_pct", []).append(abs(firsts[column] / laters[column] - 1) * 100)

    before, bright, after = role("lag_before"), role("lag_bright"), role("lag_after")
    for column in sorted(before):
        if column not in bright or column not in after:
            raise Unreadable(f"column {column} lacks one of its three lag reads")
        signal = bright[column] - before[column]
        if signal <= 0:
            raise Unreadable(f"column {column} gives no positive signal for its lag")
        rest.setdefault("image_lag_pct", []).append(abs(after[column] - before[column]) / signal * 100)

    references = role("over_reference")
    for column, item, fraction, value, alone in reads:
        if item == "over":
            if column not in references:
                raise Unreadable(f"column {column} has an overexposed read but no full-scale reference")
            rest.setdefault("overexposed_ratio", []).append(value / references[column])

    compares = role("compare")
    if len(compares) != 2:
        raise Unreadable(f"the compare role holds {len(compares)} columns, not two")
    first, second = sorted(compares)
    rest["column31_mv"] = [abs(compares[second] - compares[first]) * 1e3]
    compares_first = role("compare", first_alone=True)
    rest["column31_first_mv"] = [abs(compares_first[second] - compares_first[first]) * 1e3]

    # The compare pair is read one row later with both rows dark, so the
    # difference of the two columns' own reads cancels.
    bright_after, dark_after = role("after_bright"), role("after_dark")
    if len(bright_after) != 1 or len(dark_after) != 1:
        raise Unreadable("a dark row after a bright row needs one read after a bright row and one after a dark row")
    (bright_column, bright_value), = bright_after.items()
    (dark_column, dark_value), = dark_after.items()
    if {bright_column, dark_column} != set(compares):
        raise Unreadable("the reads after a bright and a dark row are not in the compare columns")
    rest["dark_after_bright_mv"] = [abs((bright_value - dark_value)
                                        - (compares[bright_column] - compares[dark_column])) * 1e3]

    bright_beside, dark_beside = role("beside_bright"), role("beside_dark")
    if set(bright_beside) != set(dark_beside):
        raise Unreadable("every column read beside bright columns needs its read beside dark ones")
    for column in sorted(bright_beside):
        rest.setdefault("crosstalk_mv", []).append(abs(bright_beside[column] - dark_beside[column]) * 1e3)
    bright_first, dark_first = role("beside_bright", first_alone=True), role("beside_dark", first_alone=True)
    for column in sorted(bright_first):
        rest.setdefault("crosstalk_first_mv", []).append(abs(bright_first[column] - dark_first[column]) * 1e3)

    for name, values in rest.items():
        pairs.extend((name, value) for value in values)
    return pairs


def main():
    parser = argparse.ArgumentParser(description="swing, nonlinearity, noise and checks of the readout")
    parser.add_argument("--data", required=True)
    parser.add_argument("--reads", required=True,
                        help="one read a line: column, role, fraction, first and crowbar moments and, for a lit read, those of its dark read")
    parser.add_argument("--electrons", type=positive, required=True, help="electrons at full scale")
    parser.add_argument("--chain-noise", type=positive, required=True, help="column chain read noise, uV rms")
    parser.add_argument("--pd-noise-e", type=positive, required=True, help="photodiode reset noise, electrons rms")
    parser.add_argument("--fd-cap-ff", type=positive, required=True)
    parser.add_argument("--chain-gain", type=positive, required=True, help="column dOUT/dFD")
    parser.add_argument("--column-span", type=positive, required=True, help="the column bench's output span, V")
    return report("readout_post.py", readout, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
