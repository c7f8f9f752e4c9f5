"""Power-up stress on the 1.8 V devices."""

import argparse
import os
import pathlib
import sys

import numpy as np

WAVEFORM = "powerup.raw"
NETLIST = "run.sp"
KIT_PREFIX = "sky130_fd_pr__"

# The thin-oxide fets are the 1.8 V devices. The poly resistors sit on field oxide and the
# pw2nd diode is a 5.5 V device, so their nodes are listed but not held to 1.8 V.
THIN_OXIDE = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
GROUND = "0"


class PowerupError(Exception):
    pass


def progress(message):
    print(f"powerup: {message}", file=sys.stderr)


def read_deck(path, folder, seen=None):
    """Return the logical lines of a deck, continuations joined and local includes read in."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if not path.is_file():
        raise PowerupError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise PowerupError(f"{path}: included twice")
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
        raise PowerupError(f"unparsable instance: {line}")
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


def device_nodes(subcircuits, top):
    """Return the flattened nodes of the 1.8 V devices and those only other kit devices touch."""
    thin, other = {}, {}

    def walk(instances, path, mapping):
        for name, nodes, master in instances:
            nodes = [mapping.get(node, node if node == GROUND else path + node) for node in nodes]
            if master in subcircuits:
                ports, children = subcircuits[master]
                if len(ports) != len(nodes):
                    raise PowerupError(f"{path}{name}: {len(nodes)} nodes on {master}, "
                                       f"which has {len(ports)} ports")
                walk(children, f"{path}{name}.", dict(zip(ports, nodes)))
            elif master.startswith(KIT_PREFIX):
                table = thin if master.startswith(THIN_OXIDE) else other
                for node in nodes:
                    table.setdefault(node, set()).add(master[len(KIT_PREFIX):])
            else:
                raise PowerupError(f"{path}{name}: {master} is neither a subcircuit "
                                   f"nor a kit device")

    walk(top, "", {})
    thin.pop(GROUND, None)
    other.pop(GROUND, None)
    excluded = {node: models for node, models in other.items() if node not in thin}
    return thin, excluded


def read_waveform(path):
    """Return time and a dict of node voltages from an ngspice ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PowerupError(f"{path}: no such waveform file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PowerupError(f"{path}: cannot read waveform ({error})") from error

    # header up to Values:, one variable a line after Variables:
    head, separator, body = text.partition("\nValues:\n")
    if not separator:
        raise PowerupError(f"{path}: no Values section (not an ASCII raw file)")
    fields = {}
    variables = []
    in_variables = False
    for line in head.splitlines():
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(variables):
                raise PowerupError(f"{path}: unparsable variable line {line!r}")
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
        raise PowerupError(f"{path}: no variable or point count ({error})") from error
    if fields.get("Flags") != "real":
        raise PowerupError(f"{path}: flags {fields.get('Flags')!r}, not real")
    if len(variables) != count or not variables or variables[0][0] != "time":
        raise PowerupError(f"{path}: {len(variables)} variables listed, {count} declared, "
                           f"time first expected")
    if points < 2:
        raise PowerupError(f"{path}: {points} points")

    # each point is its index followed by one value a variable
    words = body.split()
    if len(words) != points * (count + 1):
        raise PowerupError(f"{path}: {len(words)} numbers, {points * (count + 1)} expected "
                           f"for {points} points of {count} variables")
    try:
        data = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise PowerupError(f"{path}: unparsable number ({error})") from error
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise PowerupError(f"{path}: point indices out of order")
    data = data[:, 1:]
    if not np.all(np.isfinite(data)):
        raise PowerupError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise PowerupError(f"{path}: time goes backwards")
    progress(f"read {points} points of {count - 1} vectors to {time[-1] * 1e6:.2f} us from {path}")

    # node voltages by node name, v(xdut.cs_x) as xdut.cs_x
    waveforms = {}
    for column, (name, kind) in enumerate(variables):
        if kind == "voltage":
            waveforms[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = \
                data[:, column]
    return time, waveforms


def highest(time, waveforms, nodes):
    """Return the highest voltage on the given nodes, with its node and time."""
    missing = sorted(node for node in nodes if node not in waveforms)
    if missing:
        raise PowerupError(f"{len(missing)} of {len(nodes)} nodes of 1.8 V devices were not "
                           f"written: {' '.join(missing)}")
    node = max(nodes, key=lambda name: waveforms[name].max())
    return float(waveforms[node].max()), node, float(time[waveforms[node].argmax()])


# the hold's internal enable, and how long after vdd is up it is still read as the ramp's
EN_NODE = "xdut.en"
AFTER_RAMP_S = 100e-9


def enable_during_ramp(time, waveforms):
    """Return the highest internal enable, and its time, until 100 ns after vdd is up.

    vdd is up at its first sample within 1 % of its final value. The hold's settling delay keeps
    the release at least 0.3 us later, so the window holds the ramp and none of the release."""
    for name in ("vdd", EN_NODE):
        if name not in waveforms:
            raise PowerupError(f"{name} was not written")
    vdd, enable = waveforms["vdd"], waveforms[EN_NODE]
    final = vdd[-1]
    if final <= 0:
        raise PowerupError(f"vdd ends at {final:.4g} V")
    up = int(np.argmax(vdd >= 0.99 * final))
    window = time <= time[up] + AFTER_RAMP_S
    index = int(np.argmax(np.where(window, enable, -np.inf)))
    return float(enable[index]), float(time[index])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blue_ladder.powerup")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--nodes", action="store_true",
                        help="list the nodes of 1.8 V devices as .save lines and stop")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        thin, excluded = device_nodes(*parse(read_deck(folder / NETLIST, folder)))
        if not thin:
            raise PowerupError(f"{folder / NETLIST}: no 1.8 V devices found")
        if arguments.nodes:
            names = sorted(thin)
            for start in range(0, len(names), 6):
                print(".save " + " ".join(names[start:start + 6]))
            return 0
        progress(f"{len(thin)} nodes touch 1.8 V devices; {len(excluded)} kit-device nodes "
                 f"do not: {' '.join(sorted(excluded))}")
        time, waveforms = read_waveform(folder / WAVEFORM)
        value, node, moment = highest(time, waveforms, thin)
        enable, enable_moment = enable_during_ramp(time, waveforms)
    except PowerupError as error:
        print(f"powerup: FAILED: {error}", file=sys.stderr)
        return 1
    progress(f"highest is {node} at {moment * 1e6:.3f} us ({', '.join(sorted(thin[node]))})")
    print(f"v18_max_v = {value:.6g}", flush=True)
    progress(f"the internal enable peaks at {enable_moment * 1e6:.3f} us during the vdd ramp")
    print(f"en_ramp_v = {enable:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
