"""Terminal stress on the 1.8 V devices."""

import argparse
import os
import pathlib
import sys

import numpy as np

NETLIST = "run.sp"
KIT_PREFIX = "sky130_fd_pr__"

# The thin-oxide fets are the 1.8 V devices. The poly resistors sit on field oxide and the
# pw2nd diode is a 5.5 V device, so their nodes are listed but not held to 1.8 V.
THIN_OXIDE = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
GROUND = "0"
TERMINALS = ("d", "g", "s", "b")


class StressError(Exception):
    pass


def progress(message):
    print(f"stress: {message}", file=sys.stderr)


def read_deck(path, folder, seen=None):
    """Return the logical lines of a deck, continuations joined and local includes read in."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise StressError(f"{path}: included twice")
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)

    # follow includes inside the run folder; the kit's model files are not read
    expanded = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            target = pathlib.Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if target.resolve().is_relative_to(folder.resolve()):
                expanded += read_deck(target, folder, seen)
                continue
        expanded.append(line)
    return expanded


def instance(line):
    """Return the name, nodes and master of an X line."""
    words = line.split()
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise StressError(f"unparsable instance: {line}")
    return words[0].lower(), [word.lower() for word in words[1:end - 1]], words[end - 1].lower()


def parse(lines):
    """Return the subcircuits (ports, instances) and the top-level instances of a deck."""
    subcircuits, top, current, in_control = {}, [], None, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            in_control = keyword == ".control"
        elif in_control:
            continue
        elif keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (top if current is None else subcircuits[current][1]).append(instance(line))
    return subcircuits, top


def kit_devices(subcircuits, top):
    """Return every kit device of the flattened deck as (path, model, cell, nodes).

    cell is the subcircuit that holds the device (top for the deck itself), and nodes are
    flattened names, ground as 0."""
    devices = []

    def walk(instances, path, mapping, cell):
        for name, nodes, master in instances:
            nodes = [mapping.get(node, node if node == GROUND else path + node) for node in nodes]
            if master in subcircuits:
                ports, children = subcircuits[master]
                if len(ports) != len(nodes):
                    raise StressError(f"{path}{name}: {len(nodes)} nodes on {master}, "
                                      f"which has {len(ports)} ports")
                walk(children, f"{path}{name}.", dict(zip(ports, nodes)), master)
            elif master.startswith(KIT_PREFIX):
                devices.append((path + name, master[len(KIT_PREFIX):], cell, nodes))
            else:
                raise StressError(f"{path}{name}: {master} is neither a subcircuit "
                                  f"nor a kit device")

    walk(top, "", {}, "top")
    return devices


def thin_oxide(devices):
    """Return the 1.8 V fets among the kit devices, each with its four terminals."""
    thin = [device for device in devices if (KIT_PREFIX + device[1]).startswith(THIN_OXIDE)]
    for path, model, _, nodes in thin:
        if len(nodes) != len(TERMINALS):
            raise StressError(f"{path}: {model} with {len(nodes)} terminals, "
                              f"{len(TERMINALS)} expected")
    return thin


def read_waveform(path):
    """Return time and a dict of node voltages from an ngspice raw file, ASCII or binary."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such waveform file")
    try:
        content = path.read_bytes()
    except OSError as error:
        raise StressError(f"{path}: cannot read waveform ({error})") from error

    # header up to Values: or Binary:, one variable a line after Variables:
    ascii_at, binary_at = content.find(b"\nValues:\n"), content.find(b"\nBinary:\n")
    if binary_at >= 0 and (ascii_at < 0 or binary_at < ascii_at):
        head, body, binary = content[:binary_at], content[binary_at + 9:], True
    elif ascii_at >= 0:
        head, body, binary = content[:ascii_at], content[ascii_at + 9:], False
    else:
        raise StressError(f"{path}: no Values or Binary section (not an ngspice raw file)")
    try:
        head = head.decode()
    except UnicodeDecodeError as error:
        raise StressError(f"{path}: cannot read the header ({error})") from error
    fields = {}
    variables = []
    in_variables = False
    for line in head.splitlines():
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(variables):
                raise StressError(f"{path}: unparsable variable line {line!r}")
            variables.append((words[1].lower(), words[2].lower()))
        elif line.startswith("Variables:"):
            in_variables = True
        else:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise StressError(f"{path}: no variable or point count ({error})") from error
    if fields.get("Flags") != "real":
        raise StressError(f"{path}: flags {fields.get('Flags')!r}, not real")
    if len(variables) != count or not variables or variables[0][0] != "time":
        raise StressError(f"{path}: {len(variables)} variables listed, {count} declared, "
                          f"time first expected")
    if points < 2:
        raise StressError(f"{path}: {points} points")

    # binary: one little-endian double a variable a point; ASCII: an index, then the values
    if binary:
        if len(body) != 8 * points * count:
            raise StressError(f"{path}: {len(body)} bytes, {8 * points * count} expected "
                              f"for {points} points of {count} variables")
        data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = body.split()
        if len(words) != points * (count + 1):
            raise StressError(f"{path}: {len(words)} numbers, {points * (count + 1)} expected "
                              f"for {points} points of {count} variables")
        try:
            data = np.array(words, dtype=float).reshape(points, count + 1)
        except ValueError as error:
            raise StressError(f"{path}: unparsable number ({error})") from error
        if not np.array_equal(data[:, 0], np.arange(points)):
            raise StressError(f"{path}: point indices out of order")
        data = data[:, 1:]
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time goes backwards")
    progress(f"read {points} points of {count - 1} vectors to {time[-1] * 1e6:.4g} us from {path}")

    # node voltages by node name, v(xdut.cs_x) as xdut.cs_x
    waveforms = {}
    for column, (name, kind) in enumerate(variables):
        if kind == "voltage":
            waveforms[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = \
                data[:, column]
    return time, waveforms


def terminal_stress(time, waveforms, devices):
    """Return, for each device, the largest voltage between two of its terminals.

    Each entry is (volts, path, model, cell, (node, node), time), the first node the higher,
    worst first. Ground reads 0 V, and every other terminal node must have been written."""
    nodes = {node for *_, terminals in devices for node in terminals if node != GROUND}
    missing = sorted(nodes - set(waveforms))
    if missing:
        raise StressError(f"{len(missing)} of {len(nodes)} nodes of 1.8 V devices were not "
                          f"written: {' '.join(missing)}")
    ground = np.zeros_like(time)
    results = []
    for path, model, cell, terminals in devices:
        stack = np.array([ground if node == GROUND else waveforms[node] for node in terminals])
        high, low = stack.argmax(axis=0), stack.argmin(axis=0)
        spread = stack.max(axis=0) - stack.min(axis=0)
        index = int(spread.argmax())
        pair = (terminals[high[index]], terminals[low[index]])
        results.append((float(spread[index]), path, model, cell, pair, float(time[index])))
    return sorted(results, key=lambda entry: -entry[0])


def describe(entry):
    volts, path, model, cell, (high, low), moment = entry
    return (f"{volts:.4f} V on {path} ({model} in {cell}) from {high} to {low} "
            f"at {moment * 1e9:.4f} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blue_ladder.stress")
    parser.add_argument("waveform", help="raw file in the run folder")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        devices = thin_oxide(kit_devices(*parse(read_deck(folder / NETLIST, folder))))
        if not devices:
            raise StressError(f"{folder / NETLIST}: no 1.8 V devices found")
        progress(f"{len(devices)} 1.8 V devices in {folder / NETLIST}")
        time, waveforms = read_waveform(folder / arguments.waveform)
        results = terminal_stress(time, waveforms, devices)
    except StressError as error:
        print(f"stress: FAILED: {error}", file=sys.stderr)
        return 1

    # worst device of each cell, then the figure
    seen = set()
    for entry in results:
        if entry[3] not in seen:
            seen.add(entry[3])
            progress(f"worst in {entry[3]}: {describe(entry)}")
    progress(f"highest is {describe(results[0])}")
    print(f"terminal_max_v = {results[0][0]:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
