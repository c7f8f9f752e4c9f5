"""Power-up stress on the 1.8 V devices."""

import argparse
import os
import pathlib
import sys

import numpy as np

from blue_ladder.stress import (GROUND, KIT_PREFIX, NETLIST, THIN_OXIDE, kit_devices, parse,
                                read_deck, read_waveform)
from blue_ladder.stress import StressError as PowerupError

WAVEFORM = "powerup.raw"


def progress(message):
    print(f"powerup: {message}", file=sys.stderr)


def device_nodes(subcircuits, top):
    """Return the flattened nodes of the 1.8 V devices and those only other kit devices touch."""
    thin, other = {}, {}
    for _, model, _, nodes in kit_devices(subcircuits, top):
        table = thin if (KIT_PREFIX + model).startswith(THIN_OXIDE) else other
        for node in nodes:
            table.setdefault(node, set()).add(model)
    thin.pop(GROUND, None)
    other.pop(GROUND, None)
    excluded = {node: models for node, models in other.items() if node not in thin}
    return thin, excluded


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
