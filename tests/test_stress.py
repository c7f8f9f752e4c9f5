"""Terminal stress scan on small hand-made run folders."""

import os
import pathlib
import struct
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELLS = """* cells
.subckt pair in out mid vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMN out in mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XMC mid bias vdd vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XR mid vss sky130_fd_pr__res_high_po W=1 L=4
.ends pair
"""

DECK = """* run
.include /nowhere/models.spice
.include cells.spice
xdut in out mid vdd 0 pair
.end
"""

# saved nodes of the 1.8 V fets: in, out, mid and vdd; bias touches only the thick-oxide fet
NODES = ("in", "out", "mid", "vdd")


def ascii_raw(rows, nodes=NODES, points=None):
    """Return an ngspice ASCII raw file of time and the given node voltages."""
    variables = [("time", "time")] + [(f"v({node})", "voltage") for node in nodes]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {len(rows) if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return ("\n".join(lines) + "\n").encode()


def binary_raw(rows, nodes=NODES):
    """Return an ngspice binary raw file of time and the given node voltages."""
    variables = [("time", "time")] + [(f"v({node})", "voltage") for node in nodes]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    values = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    return ("\n".join(lines) + "\nBinary:\n").encode() + values


# columns: time, in, out, mid, vdd; at 2 us out is kicked to 2.1 V with in at 0
STEADY = [[0.0, 0.0, 1.8, 0.0, 1.8],
          [1e-6, 1.8, 0.0, 0.0, 1.8],
          [2e-6, 0.0, 2.1, 0.05, 1.8],
          [3e-6, 0.0, 1.8, 0.0, 1.8]]


def make_folder(folder, raw, name="run.raw"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    (folder / name).write_bytes(raw)
    return folder


def run_scan(folder, name="run.raw"):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "blue_ladder.stress", name],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, equals, value = result.stdout.split()
    assert (name, equals) == ("terminal_max_v", "=")
    return float(value)


def test_kick_above_vdd(tmp_path):
    result = run_scan(make_folder(tmp_path, ascii_raw(STEADY)))
    assert figure(result) == 2.1
    assert "2.1000 V on xdut.xmp (pfet_01v8 in pair) from out to in at 2000.0000 ns" in result.stderr


def test_binary_raw_reads_alike(tmp_path):
    result = run_scan(make_folder(tmp_path, binary_raw(STEADY)))
    assert figure(result) == 2.1


def test_node_below_ground(tmp_path):
    # mid dips to -0.3 V with out at 1.8 V, so the nfet sees 2.1 V from out to mid
    rows = [[0.0, 0.0, 1.8, 0.0, 1.8],
            [1e-6, 0.9, 1.8, -0.3, 1.8],
            [2e-6, 0.0, 1.8, 0.0, 1.8]]
    result = run_scan(make_folder(tmp_path, ascii_raw(rows)))
    assert abs(figure(result) - 2.1) < 1e-12
    assert "on xdut.xmn (nfet_01v8_lvt in pair) from out to mid at 1000.0000 ns" in result.stderr


def test_terminals_compared_at_one_instant():
    # a peaks at 1.9 V while b is at 1.0 V, and b's low of 0 V comes with a at 1.0 V
    sys.path.insert(0, str(ROOT))
    from blue_ladder.stress import terminal_stress
    time = np.array([0.0, 1e-6])
    waveforms = {"a": np.array([1.9, 1.0]), "b": np.array([1.0, 0.0])}
    devices = [("xm", "pfet_01v8", "top", ["a", "b", "b", "b"])]
    (volts, path, _, _, pair, moment), = terminal_stress(time, waveforms, devices)
    assert (volts, path, pair, moment) == (1.0, "xm", ("a", "b"), 1e-6)


def test_worst_device_in_either_order(tmp_path):
    # the pfet's pair is the larger in one run and the nfet's in the other
    pfet_first = [[0.0, 0.1, 0.1, 0.1, 2.0], [1e-6, 0.1, 0.1, 0.1, 1.8]]
    nfet_first = [[0.0, 1.8, 1.0, -0.4, 1.8], [1e-6, 1.8, 1.0, 0.0, 1.8]]
    first = run_scan(make_folder(tmp_path / "p", ascii_raw(pfet_first)))
    second = run_scan(make_folder(tmp_path / "n", ascii_raw(nfet_first)))
    assert abs(figure(first) - 1.9) < 1e-12
    assert "highest is 1.9000 V on xdut.xmp" in first.stderr
    assert abs(figure(second) - 2.2) < 1e-12
    assert "highest is 2.2000 V on xdut.xmn" in second.stderr


def test_missing_node_fails(tmp_path):
    result = run_scan(make_folder(tmp_path, ascii_raw([row[:-1] for row in STEADY], NODES[:-1])))
    assert result.returncode == 1
    assert "not written: vdd" in result.stderr
    assert result.stdout == ""


def test_missing_waveform_fails(tmp_path):
    result = run_scan(make_folder(tmp_path, ascii_raw(STEADY), name="other.raw"))
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr


def test_missing_netlist_fails(tmp_path):
    folder = make_folder(tmp_path, ascii_raw(STEADY))
    (folder / "cells.spice").unlink()
    result = run_scan(folder)
    assert result.returncode == 1
    assert "no such netlist" in result.stderr


def test_truncated_binary_fails(tmp_path):
    result = run_scan(make_folder(tmp_path, binary_raw(STEADY)[:-8]))
    assert result.returncode == 1
    assert "bytes" in result.stderr and "expected" in result.stderr


def test_garbled_number_fails(tmp_path):
    raw = ascii_raw(STEADY).replace(b"2.100000000000000e+00", b"2.1x", 1)
    result = run_scan(make_folder(tmp_path, raw))
    assert result.returncode == 1
    assert "unparsable number" in result.stderr


def test_not_a_raw_file_fails(tmp_path):
    result = run_scan(make_folder(tmp_path, b"time out\n0 1\n"))
    assert result.returncode == 1
    assert "not an ngspice raw file" in result.stderr
