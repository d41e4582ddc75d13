import argparse
import math
import sys

import numpy as np

from tables import Table, Unreadable, finite, positive, report

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


def capacitances(arguments):
    table = Table(arguments.data)
    before, after = arguments.before, arguments.after
    figures = {}
    for node, member in (("fd", "fdcap"), ("pd", "pdcap")):
        drift = table.at(f"{node}_ref", after) - table.at(f"{node}_ref", before)
        moved = table.at(f"{node}_{member}", after) - table.at(f"{node}_{member}", before)
        fall = drift - moved
        if fall <= 0:
            raise Unreadable(f"{node.upper()} did not fall when charge was taken from it ({fall * 1e3:.4g} mV)")
        figures[f"{node}_cap_ff"] = arguments.charge / fall * 1e15
    return figures


def sweep(arguments):
    table = Table(arguments.data)
    currents = np.array(arguments.currents)
    reset_time, signal_time = arguments.samples
    tx_rise, tx_fall = arguments.tx_high
    step_start, step_stop = arguments.step
    first, last = arguments.fit
    names = [f"s{index}" for index in range(len(currents))]

    # SWEEP
    margins, flushed, fd_drops, cds = [], [], [], []
    for name in names:
        margins.append(table.lowest(f"fd_{name}", tx_rise, tx_fall) - table.at(f"pd_{name}", tx_fall))
        flushed.append(table.at(f"pd_{name}", arguments.flush_end))
        fd_drops.append(table.at(f"fd_{name}", reset_time) - table.at(f"fd_{name}", signal_time))
        cds.append(table.at(f"col_{name}", reset_time) - table.at(f"col_{name}", signal_time))
    electrons = currents * arguments.integration / ELECTRON

    # FD STEP AGAINST THE DARK POINT
    dark_move = table.at("fd_s0", step_stop) - table.at("fd_s0", step_start)
    step_move = table.at("fd_step", step_stop) - table.at("fd_step", step_start)
    step_cds = table.at("col_step", reset_time) - table.at("col_step", signal_time)

    fit = slice(first, last + 1)
    low = slice(arguments.low_fit[0], arguments.low_fit[1] + 1)
    cg_col = np.polyfit(electrons[fit], cds[fit], 1)[0] * 1e6
    pd_noise = math.sqrt(BOLTZMANN * (arguments.temp + 273.15) * arguments.pd_cap_ff * 1e-15) / ELECTRON
    return {
        "barrier_margin_v": min(margins),
        "flush_spread_mv": (max(flushed) - min(flushed)) * 1e3,
        "cg_fd_uv_per_e": np.polyfit(electrons[fit], fd_drops[fit], 1)[0] * 1e6,
        "cg_fd_low_uv_per_e": np.polyfit(electrons[low], fd_drops[low], 1)[0] * 1e6,
        "cg_col_uv_per_e": cg_col,
        "fd_step_mv": abs(step_cds - cds[0]) * 1e3,
        "fd_step_seen_mv": (dark_move - step_move) * 1e3,
        "pd_noise_e": pd_noise,
        "pd_noise_col_uv": pd_noise * cg_col,
    }


def currents(text):
    values = [finite(word) for word in text.split(",")]
    if values[0] != 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise argparse.ArgumentTypeError("currents must start with 0 (the dark point) and rise")
    return values


def main():
    parser = argparse.ArgumentParser(prog="pixel_post.py")
    modes = parser.add_subparsers(dest="mode", required=True)

    caps = modes.add_parser("caps")
    caps.add_argument("--data", required=True)
    caps.add_argument("--charge", type=positive, required=True)
    caps.add_argument("--before", type=finite, required=True)
    caps.add_argument("--after", type=finite, required=True)

    run = modes.add_parser("sweep")
    run.add_argument("--data", required=True)
    run.add_argument("--currents", type=currents, required=True)
    run.add_argument("--integration", type=positive, required=True)
    run.add_argument("--flush-end", type=finite, required=True)
    run.add_argument("--tx-high", type=finite, nargs=2, required=True)
    run.add_argument("--samples", type=finite, nargs=2, required=True)
    run.add_argument("--step", type=finite, nargs=2, required=True)
    run.add_argument("--fit", type=int, nargs=2, required=True)
    run.add_argument("--low-fit", type=int, nargs=2, required=True)
    run.add_argument("--pd-cap-ff", type=positive, required=True)
    run.add_argument("--temp", type=finite, required=True)
    arguments = parser.parse_args()

    if arguments.mode == "caps":
        ordered = {"before and after": (arguments.before, arguments.after)}
    else:
        ordered = {"tx-high": arguments.tx_high, "samples": arguments.samples, "step": arguments.step}
    for name, (first, second) in ordered.items():
        if second <= first:
            parser.error(f"{name} must be given in time order")
    if arguments.mode == "sweep":
        for name in ("fit", "low_fit"):
            first, last = getattr(arguments, name)
            if not 0 <= first < last < len(arguments.currents):
                parser.error(f"{name.replace('_', '-')} must name two points of the sweep in order")
        if arguments.temp <= -273.15:
            parser.error("temp is below absolute zero")

    return report("pixel_post.py", capacitances if arguments.mode == "caps" else sweep, arguments)


if __name__ == "__main__":
    sys.exit(main())
