import argparse
import math
import re
import sys

import numpy as np

from tables import Table, Unreadable, finite, positive, report

BOLTZMANN = 1.380649e-23
SUM_TOLERANCE = 1e-6        # device spectra against onoise_spectrum, relative
DENSE_PER_PERIOD = 64       # grid points per period of the CDS weight
WEIGHTED_PERIODS = 1000     # above this many periods the weight is taken as its mean, 2
LOG_POINTS = 20001


class Spectra:
    """The noise1 plot of one .noise run, written by ngspice as an ASCII raw file with sqrnoise set."""

    def __init__(self, path):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise Unreadable(f"{path}: {error.strerror}") from None
        head, marker, values = text.partition("\nValues:\n")
        if not marker:
            raise Unreadable(f"{path} has no Values section")
        lines = head.split("\n")
        fields = {}
        for number, line in enumerate(lines, 1):
            if line.strip() == "Variables:":
                variables = lines[number:]
                break
            name, colon, value = line.partition(":")
            if not colon:
                raise Unreadable(f"{path} line {number} is not a header field")
            fields[name.strip()] = value.strip()
        else:
            raise Unreadable(f"{path} has no Variables section")

        if "V^2" not in fields.get("Plotname", "") or "Noise Spectral Density" not in fields.get("Plotname", ""):
            raise Unreadable(f"{path} is not a squared noise spectrum (plot {fields.get('Plotname', 'unnamed')!r})")
        if fields.get("Flags") != "real":
            raise Unreadable(f"{path} is not a real plot")
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise Unreadable(f"{path} does not give its numbers of variables and points") from None

        self.names = []
        for index, line in enumerate(variables):
            words = line.split()
            if len(words) < 3 or words[0] != str(index):
                raise Unreadable(f"{path} variable {index} is unreadable: {line.strip()!r}")
            if index > 0 and words[2] != "voltage^2-density":
                raise Unreadable(f"{path} variable {words[1]} is {words[2]}, not a voltage^2-density")
            self.names.append(words[1])
        if len(self.names) != count or not self.names or self.names[0] != "frequency":
            raise Unreadable(f"{path} lists {len(self.names)} variables against {count}, starting with frequency")
        if len(set(self.names)) != count:
            raise Unreadable(f"{path} names a variable twice")

        words = values.split()
        if len(words) != points * (count + 1):
            raise Unreadable(f"{path} holds {len(words)} values against {points} points of {count} variables")
        table = np.array(words, dtype=object).reshape(points, count + 1)
        if any(table[index, 0] != str(index) for index in range(points)):
            raise Unreadable(f"{path} has its points out of order")
        try:
            self.data = table[:, 1:].astype(float)
        except ValueError:
            raise Unreadable(f"{path} holds a value that is not a number") from None
        if not np.all(np.isfinite(self.data)):
            raise Unreadable(f"{path} holds NaN or an infinite value")
        if points < 2:
            raise Unreadable(f"{path} holds fewer than two frequencies")
        self.frequency = self.data[:, 0]
        if self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0):
            raise Unreadable(f"{path} has frequencies that are not positive and rising")
        self.path = path

        # DEVICE TOTALS
        noise = [name for name in self.names if name.startswith("onoise") and name != "onoise_spectrum"]
        if "onoise_spectrum" not in self.names:
            raise Unreadable(f"{path} has no onoise_spectrum")
        for name in noise + ["onoise_spectrum"]:
            if np.any(self.column(name) < 0):
                raise Unreadable(f"{path} gives {name} a negative density; a switch left as a device can do that")
        self.devices = {}
        for name in noise:
            if not any(name.startswith(other + "_") or name.startswith(other + ".") for other in noise if other != name):
                self.devices[name[len("onoise") + 1:]] = name
        if not self.devices:
            raise Unreadable(f"{path} lists no device's noise; the run needs a points-per-summary value")
        total = self.column("onoise_spectrum")
        summed = sum(self.column(name) for name in self.devices.values())
        if np.any(np.abs(summed - total) > SUM_TOLERANCE * total):
            raise Unreadable(f"{path} has device spectra that do not add up to onoise_spectrum")

    def column(self, name):
        if name not in self.names:
            raise Unreadable(f"{self.path} has no variable {name}")
        return self.data[:, self.names.index(name)]

    def device(self, name):
        if name not in self.devices:
            raise Unreadable(f"{self.path} has no noise of device {name}")
        return self.column(self.devices[name])


def density_on(frequency, density, grid):
    """Straight lines in log-log between positive points, which suits white, 1/f and pole slopes; linear next to a zero."""
    logs = np.log(frequency)
    right = np.clip(np.searchsorted(logs, np.log(grid)), 1, len(logs) - 1)
    left = right - 1
    share = (np.log(grid) - logs[left]) / (logs[right] - logs[left])
    low, high = density[left], density[right]
    positive = (low > 0) & (high > 0)
    safe_low, safe_high = np.where(positive, low, 1.0), np.where(positive, high, 1.0)
    logarithmic = np.exp(np.log(safe_low) * (1 - share) + np.log(safe_high) * share)
    return np.where(positive, logarithmic, low * (1 - share) + high * share)


def integral(frequency, density, band, period=None):
    start, stop = band
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise Unreadable(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {start:g} to {stop:g} Hz")
    if period is None:
        grid = np.geomspace(start, stop, LOG_POINTS)
        return float(np.trapezoid(density_on(frequency, density, grid), grid))

    # Up to the cutoff the CDS weight is resolved point by point; above it
    # the weight swings faster than the spectrum changes, so its mean is used.
    cutoff = min(stop, WEIGHTED_PERIODS / period)
    grid = np.union1d(np.geomspace(start, cutoff, LOG_POINTS), np.arange(start, cutoff, 1 / (DENSE_PER_PERIOD * period)))
    weight = 4 * np.sin(np.pi * grid * period) ** 2
    power = float(np.trapezoid(weight * density_on(frequency, density, grid), grid))
    if cutoff < stop:
        grid = np.geomspace(cutoff, stop, LOG_POINTS)
        power += float(np.trapezoid(2 * density_on(frequency, density, grid), grid))
    return power


def sweep(arguments):
    table = Table(arguments.data, scale="v-sweep", unit="V")
    fd_reset = Table(arguments.reset).at("fd", arguments.reset_time)
    if fd_reset <= arguments.floor:
        raise Unreadable(f"FD resets to {fd_reset:.4g} V, not above the floor of {arguments.floor:g} V")
    line_floor = table.at("col", arguments.floor)
    top = table.at("outr", fd_reset)

    fd = table.time
    inside = np.flatnonzero((fd >= arguments.floor) & (fd <= fd_reset))
    if len(inside) < 2:
        raise Unreadable(f"{arguments.data} has fewer than two FD points from {arguments.floor:g} to {fd_reset:.4g} V")
    output = table.column("outr")
    gains = np.diff(output[inside]) / np.diff(fd[inside])
    return {
        "fd_reset_v": fd_reset,
        "dout_dfd": float(gains.min()),
        "line_min_v": line_floor,
        "out_span_v": top - table.at("outr", arguments.floor),
    }


def noise(arguments):
    # The read phase is counted twice: under the weight of the first read
    # less the crowbar read, which pass through the same buffers, selects
    # and bus loads, and plain, as one read without the crowbar (single).
    spectra = {"track": Spectra(arguments.track), "read": Spectra(arguments.read)}
    crowbar_period = max(arguments.read_periods)
    weightings = (("track", arguments.period, ""), ("read", crowbar_period, ""), ("read", None, "_single"))
    figures, totals = {}, {}
    for phase, period, suffix in weightings:
        found = spectra[phase]
        groups = arguments.groups.get(phase, {})
        claimed = set()
        for name, devices in groups.items():
            density = sum(found.device(device) for device in devices)
            power = integral(found.frequency, density, arguments.band, period)
            figures[f"noise_{name}{suffix}_uv"] = math.sqrt(power) * 1e6
            totals[name + suffix] = power
            claimed.update(devices)
        rest = [name for name in found.devices if name not in claimed]
        other = sum((found.device(name) for name in rest), np.zeros_like(found.frequency))
        figures[f"noise_{phase}_other{suffix}_uv"] = math.sqrt(integral(found.frequency, other, arguments.band, period)) * 1e6
        totals[phase + suffix] = integral(found.frequency, found.column("onoise_spectrum"), arguments.band, period)
        figures[f"noise_{phase}{suffix}_uv"] = math.sqrt(totals[phase + suffix]) * 1e6
    figures["crowbar_period_us"] = crowbar_period * 1e6

    # The crowbar switch is on in the crowbar read alone, so its noise in
    # that run is taken without weight.
    crowbar = Spectra(arguments.crowbar)
    density = sum(crowbar.device(device) for device in arguments.crowbar_switch)
    totals["crowbar"] = integral(crowbar.frequency, density, arguments.band)
    figures["noise_crowbar_uv"] = math.sqrt(totals["crowbar"]) * 1e6

    # The rest of that run, one read's worth, for comparison with the
    # plain read phase that the weight assumes it repeats
    rest = [name for name in crowbar.devices if name not in arguments.crowbar_switch]
    density = sum((crowbar.device(name) for name in rest), np.zeros_like(crowbar.frequency))
    figures["noise_crowbar_rest_uv"] = math.sqrt(integral(crowbar.frequency, density, arguments.band)) * 1e6

    # The buffer's noise against its gate when a sample opens is frozen into
    # the floating hold node's charge, through the buffer's gate capacitance
    # over the hold capacitance (k). Both channels freeze their own sample,
    # and the signal side is the mirror image of the reset side.
    frozen = Spectra(arguments.frozen)
    power = integral(frozen.frequency, frozen.column("onoise_spectrum"), arguments.band)
    totals["frozen"] = 2 * arguments.coupling ** 2 * power
    figures["noise_frozen_uv"] = math.sqrt(totals["frozen"]) * 1e6
    figures["buffer_coupling"] = arguments.coupling

    figures["read_noise_uv"] = math.sqrt(totals["track"] + totals["read"] + totals["crowbar"] + totals["frozen"]) * 1e6
    figures["read_noise_single_uv"] = math.sqrt(totals["track"] + totals["read_single"] + totals["frozen"]) * 1e6

    # The CDS weight counts the sampled kT/C of both hold capacitors, since
    # the weight averages 2 where the switch noise lies. Half is one capacitor.
    figures["ktc_switch_uv"] = math.sqrt(totals["switch"] / 2) * 1e6
    thermal = BOLTZMANN * (arguments.temp + 273.15)
    figures["ktc_hand_uv"] = math.sqrt(thermal / arguments.hold_cap) * 1e6

    # The switch sits between the held node and the line, so its noise
    # divides between their capacitances, as the run measured them. The held
    # node keeps this share.
    share = arguments.line_node_cap / (arguments.hold_node_cap + arguments.line_node_cap)
    figures["ktc_line_uv"] = math.sqrt(thermal / arguments.hold_node_cap * share) * 1e6
    figures["hold_node_cap_pf"] = arguments.hold_node_cap * 1e12
    figures["line_node_cap_pf"] = arguments.line_node_cap * 1e12
    return figures


def weighted(arguments):
    """Total output noise of one .noise run, plain and under the weight of two reads a period apart."""
    found = Spectra(arguments.data)
    total = found.column("onoise_spectrum")
    return {
        "plain_uv": math.sqrt(integral(found.frequency, total, arguments.band)) * 1e6,
        "weighted_uv": math.sqrt(integral(found.frequency, total, arguments.band, arguments.period)) * 1e6,
    }


GROUP = re.compile(r"(track|read):(\w+)=([^,\s]+(?:,[^,\s]+)*)")


def main():
    parser = argparse.ArgumentParser(prog="column_post.py")
    modes = parser.add_subparsers(dest="mode", required=True)

    run = modes.add_parser("sweep")
    run.add_argument("--data", required=True)
    run.add_argument("--reset", required=True)
    run.add_argument("--reset-time", type=finite, required=True)
    run.add_argument("--floor", type=positive, required=True)

    spectra = modes.add_parser("noise")
    spectra.add_argument("--track", required=True)
    spectra.add_argument("--read", required=True)
    spectra.add_argument("--crowbar", required=True, help="spectra of the crowbar read, with the crowbar switch as a resistor")
    spectra.add_argument("--crowbar-switch", required=True, help="the crowbar switch's devices in that run, comma separated")
    spectra.add_argument("--period", type=positive, required=True)
    spectra.add_argument("--read-periods", type=positive, nargs="+", required=True,
                         help="s from the first read to the crowbar read, one for each bus slot; the greatest is used")
    spectra.add_argument("--band", type=positive, nargs=2, required=True)
    spectra.add_argument("--temp", type=finite, required=True)
    spectra.add_argument("--hold-cap", type=positive, required=True)
    spectra.add_argument("--hold-node-cap", type=positive, required=True, help="held node capacitance in the run, F")
    spectra.add_argument("--line-node-cap", type=positive, required=True, help="line capacitance in the run, F")
    spectra.add_argument("--frozen", required=True, help="track-phase spectrum of the follower output against the held node")
    spectra.add_argument("--coupling", type=positive, required=True, help="buffer gate capacitance over hold capacitance")
    spectra.add_argument("--group", action="append", default=[])
    single = modes.add_parser("weighted")
    single.add_argument("--data", required=True)
    single.add_argument("--period", type=positive, required=True)
    single.add_argument("--band", type=positive, nargs=2, required=True)
    arguments = parser.parse_args()

    if arguments.mode in ("noise", "weighted") and arguments.band[1] <= arguments.band[0]:
        parser.error("band must be given as start and stop")
    if arguments.mode == "noise":
        if arguments.temp <= -273.15:
            parser.error("temp is below absolute zero")
        groups, seen = {}, set()
        for text in arguments.group:
            match = GROUP.fullmatch(text)
            if not match:
                parser.error(f"group {text!r} is not PHASE:NAME=DEVICE,DEVICE")
            phase, name, devices = match[1], match[2], match[3].split(",")
            if name in groups.get(phase, {}) or name in ("track", "read", "other", "crowbar") or name.endswith("_single") \
                    or name in seen:
                parser.error(f"group {name} is given twice or takes a reserved name")
            if any(device in group for group in groups.get(phase, {}).values() for device in devices):
                parser.error(f"a device of group {name} is in another group of the {phase} phase")
            groups.setdefault(phase, {})[name] = devices
            seen.add(name)
        if "switch" not in groups.get("track", {}):
            parser.error("the track phase needs a switch group, for the kT/C comparison")
        arguments.groups = groups
        arguments.crowbar_switch = arguments.crowbar_switch.split(",")
        if "" in arguments.crowbar_switch:
            parser.error(f"crowbar switch {','.join(arguments.crowbar_switch)!r} is not DEVICE,DEVICE")

    modes = {"sweep": sweep, "noise": noise, "weighted": weighted}
    return report("column_post.py", modes[arguments.mode], arguments)


if __name__ == "__main__":
    sys.exit(main())
