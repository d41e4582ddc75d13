import argparse
import math
import re
import sys

from tables import Table, Unreadable, finite, positive, report

LEVELS = ("dark", "full")
STANDING = (("", "on"), ("_off", "off"))    # case suffix, and what the standing sources do
LEAST_STEP = 1e-3       # V, of the follower's source and of its source-to-gate voltage, for k
LEAST_GAIN = 0.9        # follower gain at the probe frequency, below which 1 - gain is no small correction
HELD_NAMES = ("gate_cap", "node_cap", "follower_gain")


def read_row(path, names):
    """One row of numbers under a row of names, as wrdata writes a single
    point, holding at least the given names."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None
    if len(lines) != 2:
        raise Unreadable(f"{path} holds {len(lines)} lines, not a header and one row")
    header, fields = lines
    if len(header) != len(fields):
        raise Unreadable(f"{path} has {len(fields)} values against {len(header)} names")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise Unreadable(f"{path} holds a value that is not a number") from None
    row = dict(zip(header, values))
    for name in names:
        if name not in row:
            raise Unreadable(f"{path} has no {name}")
        if not math.isfinite(row[name]):
            raise Unreadable(f"{path} holds {row[name]} for {name}")
    return row


def pfet_mismatch(path):
    """The pfet's A (mV um) from the sizing report's mismatch table."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines):
        columns = re.split(r"\s{2,}", line.strip())
        if "A (mV um)" not in columns:
            continue
        index = columns.index("A (mV um)")
        for row in lines[number + 1:]:
            fields = row.split()
            if not fields:
                break
            if fields[0] == "pfet_g5v0d10v5":
                try:
                    value = float(fields[index])
                except (IndexError, ValueError):
                    raise Unreadable(f"{path} gives no number for the pfet's A") from None
                if not math.isfinite(value) or value <= 0:
                    raise Unreadable(f"{path} gives the pfet an A of {fields[index]}")
                return value
        raise Unreadable(f"{path} has no pfet_g5v0d10v5 row in its mismatch table")
    raise Unreadable(f"{path} has no mismatch table with a column A (mV um)")


def coupling(table, gate, source, start, stop):
    """The held node's step over the source's step, and over the change of
    source to gate, across one edge."""
    gate_step = table.at(gate, stop) - table.at(gate, start)
    source_step = table.at(source, stop) - table.at(source, start)
    if abs(source_step) < LEAST_STEP or abs(source_step - gate_step) < LEAST_STEP:
        raise Unreadable(f"{source} moves by {source_step * 1e3:.3g} mV and {gate} by {gate_step * 1e3:.3g} mV "
                         f"across the read's start, too little to give k")
    return gate_step / source_step, gate_step / (source_step - gate_step)


def figures(arguments):
    table = Table(arguments.data)
    held = read_row(arguments.held, HELD_NAMES)
    if not arguments.before < arguments.read < arguments.after:
        raise Unreadable("the moments must run before, read, after")
    if not arguments.read < arguments.crowbar_before < arguments.crowbar_after < arguments.crowbar_read:
        raise Unreadable("the crowbar moments must run after the read: before and after CB closes, then the crowbar read")
    edges = {"close": (arguments.before, arguments.read), "open": (arguments.read, arguments.after)}
    pairs = []

    # HOLD STEPS
    worst = {}
    for suffix, standing in STANDING:
        for level in LEVELS:
            case = level + suffix
            for edge, (start, stop) in edges.items():
                steps = {node: (table.at(f"{node}_{case}", stop) - table.at(f"{node}_{case}", start)) * 1e3
                         for node in ("hr", "hs")}
                steps["diff"] = steps["hr"] - steps["hs"]
                for name, value in steps.items():
                    pairs.append((f"hold_{edge}{suffix}_{level}_{name}_mv", value))
                key = (edge, standing)
                worst[key] = max(worst.get(key, 0.0), abs(steps["hr"]), abs(steps["hs"]))
                if edge == "close":
                    worst[("diff", standing)] = max(worst.get(("diff", standing), 0.0), abs(steps["diff"]))
    for suffix, standing in STANDING:
        pairs.append((f"hold_step_close{suffix}_mv", worst[("close", standing)]))
        pairs.append((f"hold_step_open{suffix}_mv", worst[("open", standing)]))
        pairs.append((f"hold_step_diff{suffix}_mv", worst[("diff", standing)]))

    # COUPLING
    ratio, k = coupling(table, "hr_dark", "fr_dark", arguments.before, arguments.read)
    pairs.append(("coupling_source_ratio", ratio))
    pairs.append(("coupling_k", k))
    pairs.append(("coupling_k_full", coupling(table, "hs_full", "fs_full", arguments.before, arguments.read)[1]))

    gate, total, gain = (held[name] for name in HELD_NAMES)
    if gate <= 0 or total <= 0:
        raise Unreadable(f"{arguments.held} gives a gate capacitance of {gate:g} F and a node capacitance of {total:g} F")
    if not LEAST_GAIN <= gain <= 1.0:
        raise Unreadable(f"{arguments.held} gives a follower gain of {gain:g}, outside {LEAST_GAIN} to 1")
    node = total - gate * (1.0 - gain)
    if node <= 0:
        raise Unreadable(f"{arguments.held} leaves the hold node {node:g} F once the gate's share is taken off")
    pairs.append(("gate_cap_pf", gate * 1e12))
    pairs.append(("hold_node_cap_pf", node * 1e12))
    pairs.append(("follower_gain", gain))
    pairs.append(("coupling_gate_ratio", gate / node))

    # CROWBAR SWITCH
    # Closing CB shorts the pair, so the difference of HR and HS it leaves
    # should be nil. Its charge moves both nodes alike, which the mean of
    # the two shows across the edge, before CSEL closes again. The crowbar
    # read is set against the same case with an ideal short in place of the
    # switch.
    def difference(case, time):
        return (table.at(f"outr_{case}", time) - table.at(f"outs_{case}", time)) * 1e3

    worst = {"common": 0.0, "diff": 0.0, "short": 0.0}
    for level in LEVELS:
        case = f"{level}_crowbar"
        means = [(table.at(f"hr_{case}", time) + table.at(f"hs_{case}", time)) / 2
                 for time in (arguments.crowbar_before, arguments.crowbar_after)]
        values = {
            "common": (means[1] - means[0]) * 1e3,
            "diff": (table.at(f"hr_{case}", arguments.crowbar_read) - table.at(f"hs_{case}", arguments.crowbar_read)) * 1e3,
            "short": difference(case, arguments.crowbar_read) - difference(f"{level}_short", arguments.crowbar_read),
        }
        for name, value in values.items():
            pairs.append((f"crowbar_{name}_{level}_mv", value))
            worst[name] = max(worst[name], abs(value))
    pairs.append(("crowbar_step_common_mv", worst["common"]))
    pairs.append(("crowbar_hold_diff_mv", worst["diff"]))
    pairs.append(("crowbar_short_output_mv", worst["short"]))

    # OUTPUT AND STANDING SOURCE
    # The column's output is the first read less the crowbar read. The
    # cases that read once give the first read alone.
    def output(case):
        return difference(case, arguments.read) - difference(case, arguments.crowbar_read)

    dark = output("dark_crowbar")
    shifted = output("dark_shift") - dark
    sensitivity = abs(shifted) / (arguments.shift * 1e3)
    sigma = pfet_mismatch(arguments.mismatch_report) / math.sqrt(arguments.standing_area)
    pairs.append(("output_dark_mv", dark))
    pairs.append(("crowbar_read_dark_mv", difference("dark_crowbar", arguments.crowbar_read)))
    pairs.append(("full_scale_mv", output("full_crowbar") - dark))
    pairs.append(("standing_off_first_read_mv", difference("dark_off", arguments.read) - difference("dark", arguments.read)))
    pairs.append(("standing_shift_output_mv", shifted))
    pairs.append(("standing_sensitivity", sensitivity))
    pairs.append(("standing_area_um2", arguments.standing_area))
    pairs.append(("standing_vth_sigma_mv", sigma))
    # both channels' standing sources, independent
    pairs.append(("standing_offset_mv", math.sqrt(2.0) * sensitivity * sigma))
    return pairs


def level(arguments):
    table = Table(arguments.data)
    return {"level_v": table.at(arguments.node, arguments.at)}


def main():
    parser = argparse.ArgumentParser(description="hold node steps, buffer coupling and standing source sensitivity")
    modes = parser.add_subparsers(dest="mode", required=True)

    run = modes.add_parser("figures")
    run.add_argument("--data", required=True, help="the row transient of every case")
    run.add_argument("--held", required=True, help="gate and node capacitance and follower gain in the held state")
    run.add_argument("--before", type=finite, required=True, help="s, before HOLD and CSEL rise")
    run.add_argument("--read", type=finite, required=True, help="s, at the end of the read window")
    run.add_argument("--after", type=finite, required=True, help="s, after CSEL falls")
    run.add_argument("--crowbar-before", type=finite, required=True, help="s, before CB closes")
    run.add_argument("--crowbar-after", type=finite, required=True, help="s, after CB closes and before CSEL does")
    run.add_argument("--crowbar-read", type=finite, required=True, help="s, at the end of the crowbar read window")
    run.add_argument("--shift", type=positive, required=True, help="V on the reset channel's standing source gate")
    run.add_argument("--standing-area", type=positive, required=True, help="um2 of standing source gate per channel")
    run.add_argument("--mismatch-report", required=True, help="the sizing report")

    point = modes.add_parser("level")
    point.add_argument("--data", required=True)
    point.add_argument("--node", required=True)
    point.add_argument("--at", type=finite, required=True, help="s")

    arguments = parser.parse_args()
    compute = figures if arguments.mode == "figures" else level
    return report("coupling_post.py", compute, arguments)


if __name__ == "__main__":
    sys.exit(main())
