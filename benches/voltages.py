import argparse
import sys

import numpy as np

from tables import Table, Unreadable, finite, report

KINDS = {"nfet": ("drain", "gate", "source", "bulk"), "pfet": ("drain", "gate", "source", "bulk"),
         "diode": ("anode", "cathode")}


def read_devices(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None
    devices = []
    for number, fields in enumerate(lines, 1):
        if len(fields) < 2 or fields[1] not in KINDS:
            raise Unreadable(f"{path} line {number} names no device kind of {', '.join(KINDS)}")
        if len(fields) != 2 + len(KINDS[fields[1]]):
            raise Unreadable(f"{path} line {number} gives {len(fields) - 2} nodes to a {fields[1]}")
        devices.append((fields[0], fields[1], dict(zip(KINDS[fields[1]], fields[2:]))))
    if not devices:
        raise Unreadable(f"{path} lists no device")
    return devices


def highest(arguments):
    """The highest gate-to-source, gate-to-drain or gate-to-bulk voltage of
    any transistor, or reverse voltage of any diode, over the whole table."""
    table = Table(arguments.data)
    devices = read_devices(arguments.devices)
    if not table.time[0] <= arguments.start < table.time[-1]:
        raise Unreadable(f"{arguments.data} covers {table.time[0]:g} to {table.time[-1]:g} s, so it cannot start at {arguments.start:g} s")
    kept = table.time >= arguments.start

    def node(name):
        values = np.zeros_like(table.time) if name == "0" else table.column(name)
        return values[kept]

    worst = None
    for name, kind, terminals in devices:
        if kind == "diode":
            pairs = [("cathode to anode", node(terminals["cathode"]) - node(terminals["anode"]))]
        else:
            gate = node(terminals["gate"])
            pairs = [(f"gate to {other}", np.abs(gate - node(terminals[other])))
                     for other in ("source", "drain", "bulk")]
        for pair, values in pairs:
            index = int(np.argmax(values))
            if worst is None or values[index] > worst[0]:
                worst = (float(values[index]), pair, name, kind, float(table.time[kept][index]))

    value, pair, name, kind, time = worst
    if arguments.report:
        with open(arguments.report, "w") as handle:
            handle.write(f"highest device voltage {value:.4f} V, {pair} of {name} ({kind}) at {time:.4e} s\n")
    return {"device_voltage_v": value}


def main():
    parser = argparse.ArgumentParser(description="highest voltage across any 5 V device in a transient")
    parser.add_argument("--data", required=True, help="wrdata table of the transient")
    parser.add_argument("--devices", required=True, help="one device a line: name, kind, nodes")
    parser.add_argument("--report", help="file that names the device and the moment")
    parser.add_argument("--start", type=finite, default=0.0,
                        help="first moment judged, s; the state before the first frame flush comes from a DC solution")
    return report("voltages.py", highest, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
