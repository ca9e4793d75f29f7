"""Largest voltage between any two terminals of each device of a subcircuit over a transient."""

import argparse
import itertools
import os
import re
import sys
import warnings
from collections import namedtuple

import numpy as np

from waveform import MeasurementError

TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2}
GROUND = "0"
REPORTED = 3

Subcircuit = namedtuple("Subcircuit", "path line pins body")
Device = namedtuple("Device", "name nets")
Stress = namedtuple("Stress", "device volts low high time")


def statements(path):
    """Lines of a SPICE file as (line number, text), with comments dropped and continuations joined."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    joined = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"{path}:{number}: continuation line with nothing before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", text)) for number, text in joined]


def subcircuits(path):
    """Every .subckt of a file, by its name in lower case."""
    found = {}
    name = None
    for number, text in statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MeasurementError(f"{path}:{number}: .subckt inside .subckt {name}")
            if len(words) < 2:
                raise MeasurementError(f"{path}:{number}: .subckt with no name")
            name = words[1].lower()
            pins = list(itertools.takewhile(lambda word: "=" not in word and word.lower() != "params:", words[2:]))
            start, body = number, []
        elif keyword == ".ends":
            if name is None:
                raise MeasurementError(f"{path}:{number}: .ends with no .subckt")
            found[name] = Subcircuit(path, start, pins, body)
            name = None
        elif name is not None:
            body.append((number, text))
    if name is not None:
        raise MeasurementError(f"{path}: .subckt {name} has no .ends")
    return found


def flatten(definitions, name, outer, prefix, label, within):
    """Devices of a subcircuit with their nets. outer maps its pins to the nets they meet, its own nets are named
    prefix plus the net, and its devices label plus the instance."""
    subcircuit = definitions[name]
    devices = []
    for number, text in subcircuit.body:
        where = f"{subcircuit.path}:{number}"
        words = text.split()
        kind = words[0][0].lower()
        if kind == "c":
            continue
        if kind != "x":
            raise MeasurementError(f"{where}: {words[0]} is neither a kit device nor a wire load")
        positional = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
        if len(positional) < 2 or any("=" not in word for word in words[1 + len(positional):]):
            raise MeasurementError(f"{where}: cannot read '{text}'")
        *nodes, model = positional
        model = model.lower()
        nets = [GROUND if node == GROUND else outer.get(node.lower(), prefix + node.lower()) for node in nodes]

        if model in TERMINALS:
            if len(nodes) != TERMINALS[model]:
                raise MeasurementError(f"{where}: {words[0]} has {len(nodes)} nodes, {model} has {TERMINALS[model]}")
            devices.append(Device(label + words[0], nets))
        elif model in definitions:
            inner = definitions[model]
            if model in within:
                raise MeasurementError(f"{where}: {model} contains itself")
            if len(nodes) != len(inner.pins):
                raise MeasurementError(f"{where}: {words[0]} has {len(nodes)} nodes, {model} has {len(inner.pins)} pins")
            pins = dict(zip((pin.lower() for pin in inner.pins), nets))
            devices += flatten(definitions, model, pins, f"{prefix}{words[0].lower()}.", f"{label}{words[0]}.",
                               within + (model,))
        else:
            raise MeasurementError(f"{where}: unknown model {model}")
    return devices


def cell_devices(cell, subckt, libraries):
    """Pins of the subcircuit and its devices, standard cells expanded into theirs."""
    definitions = {}
    for library in libraries:
        definitions.update(subcircuits(library))
    own = subcircuits(cell)
    definitions.update(own)
    name = subckt.lower()
    if name not in own:
        raise MeasurementError(f"{cell} has no .subckt {subckt}")
    pins = own[name].pins
    devices = flatten(definitions, name, {pin.lower(): pin.lower() for pin in pins}, "", "", (name,))
    if not devices:
        raise MeasurementError(f".subckt {subckt} has no devices")
    return pins, devices


def port_nets(specifications, pins):
    """Top-level net of each pin, by the pin's name in lower case."""
    known = {pin.lower() for pin in pins}
    ports = {}
    for specification in specifications:
        pin, _, net = specification.partition("=")
        if not pin or not net:
            raise MeasurementError(f"--port {specification} is not PIN=NET")
        if pin.lower() not in known:
            raise MeasurementError(f"--port {specification}: the subcircuit has no pin {pin}")
        if pin.lower() in ports:
            raise MeasurementError(f"--port {pin} is given twice")
        ports[pin.lower()] = net.lower()
    return ports


def load_table(path):
    """Vector names and rows of a wrdata file written under wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        # loadtxt only warns on a file with no rows; the row count is checked below
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    names = [name.lower() for name in header]
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: the header does not start with time")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: the header names a vector twice")
    if table.shape[0] < 2:
        raise MeasurementError(f"{path}: {table.shape[0]} rows, at least 2 are needed")
    if table.shape[1] != len(names):
        raise MeasurementError(f"{path}: the header names {len(names)} vectors, the rows hold {table.shape[1]}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values are not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return names, table


def net_columns(devices, pins, ports, path, names, data):
    """Column of each net in the table; ground is the column past the last."""
    spelling = {pin.lower(): pin for pin in pins}
    index = {name: column for column, name in enumerate(names)}
    columns = {GROUND: len(names)}
    for net in itertools.chain.from_iterable(device.nets for device in devices):
        if net in columns:
            continue
        if net in spelling:
            if net not in ports:
                raise MeasurementError(f"pin {spelling[net]} has no --port")
            if ports[net] == GROUND:
                columns[net] = len(names)
                continue
            vector = f"v({ports[net]})"
        else:
            vector = f"v({path}.{net})"
        if vector not in index:
            raise MeasurementError(f"{data}: no column {vector} for net {spelling.get(net, net)}")
        columns[net] = index[vector]
    return columns


def measure(cell, subckt, path, ports, libraries, data):
    """Each device's largest voltage between two terminals, with the nets and the time, largest first."""
    pins, devices = cell_devices(cell, subckt, libraries)
    ports = port_nets(ports, pins)
    names, table = load_table(data)
    columns = net_columns(devices, pins, ports, path.lower(), names, data)
    spelling = {pin.lower(): pin for pin in pins}
    voltages = np.column_stack([table, np.zeros(len(table))])
    time = table[:, 0]

    stresses = []
    for device in devices:
        nets = list(dict.fromkeys(device.nets))
        block = voltages[:, [columns[net] for net in nets]]
        spread = block.max(axis=1) - block.min(axis=1)
        row = int(np.argmax(spread))
        low = nets[int(np.argmin(block[row]))]
        high = nets[int(np.argmax(block[row]))]
        stresses.append(Stress(device.name, float(spread[row]), spelling.get(low, low), spelling.get(high, high),
                               float(time[row])))
    return sorted(stresses, key=lambda stress: -stress.volts)


def expand(path):
    expanded = os.path.expandvars(path)
    unset = re.search(r"\$\{?(\w+)", expanded)
    if unset:
        raise MeasurementError(f"{path}: {unset.group(1)} is not set")
    return expanded


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", required=True, help="netlist holding the subcircuit")
    parser.add_argument("--subckt", required=True, help="subcircuit whose devices are measured")
    parser.add_argument("--path", required=True, help="instance path of the subcircuit in the deck, e.g. xcp.xpreset")
    parser.add_argument("--port", action="append", default=[], metavar="PIN=NET",
                        help="deck net on a pin of the subcircuit, 0 for ground (repeat for each pin)")
    parser.add_argument("--library", action="append", default=[],
                        help="netlist of the standard cells that the subcircuit uses (may repeat)")
    parser.add_argument("--data", help="wrdata file (default: preset_nets.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    data = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "preset_nets.txt")
    try:
        libraries = [expand(library) for library in arguments.library]
        stresses = measure(arguments.cell, arguments.subckt, arguments.path, arguments.port, libraries, data)
    except MeasurementError as error:
        print(f"device_stress: {error}", file=sys.stderr)
        return 1

    print(f"largest_v = {stresses[0].volts:.6g}")
    for stress in stresses[:REPORTED]:
        print(f"worst: {stress.device} {stress.volts:.5g} V between {stress.low} and {stress.high} "
              f"at {stress.time * 1e6:.5g} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
