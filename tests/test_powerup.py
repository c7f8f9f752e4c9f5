"""Power-up stress scan on a small hand-made run folder."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELLS = """* cells
.subckt stack in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad='0.29 * W' as='0.29 * W'
XMN out in mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XMC mid bias hv vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XC hv vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XR hv top vss sky130_fd_pr__res_high_po W=1 L=4
.ends stack
"""

DECK = """* run
.include /nowhere/models.spice
.include cells.spice
.subckt top in out vdd vss
xs in out vdd vss stack
.ends top
vsupply vdd 0 1.8
xdut in out vdd 0 top
.control
xignored a b c
.endc
.end
"""

NODES = ("in", "out", "vdd", "xdut.xs.mid")


def raw_file(variables, rows, points=None):
    """Return an ngspice ASCII raw file with the given variables and rows."""
    count = len(rows) if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def make_folder(folder, nodes=NODES, rows=None, points=None, extra=("xdut.en",)):
    """Write a run folder; extra are saved waveforms that no 1.8 V device of the deck touches."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    nodes = (*nodes, *extra)
    variables = [("time", "time")] + [(f"v({node})", "voltage") for node in nodes]
    variables.append(("i(vsupply)", "current"))
    if rows is None:
        rows = [[0.0] + [0.0] * len(nodes) + [0.0],
                [1e-6] + [1.0 + 0.1 * index for index in range(len(nodes))] + [5.0],
                [2e-6] + [0.5] * len(nodes) + [0.0]]
    (folder / "powerup.raw").write_text(raw_file(variables, rows, points))
    return folder


def run_scan(*arguments, folder=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "blue_ladder.powerup", *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_highest_node(tmp_path):
    result = run_scan(folder=make_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "v18_max_v = 1.3\nen_ramp_v = 1.4\n"
    assert "xdut.xs.mid" in result.stderr


def test_enable_during_the_ramp_only(tmp_path):
    # columns: in, out, vdd, mid, en; vdd is up at 1 us, and en rises only at 2 us, the release
    rows = [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
            [0.5e-6, 0.5, 0.5, 0.9, 0.5, 0.3, 0.0],
            [1e-6, 1.0, 1.0, 1.8, 1.0, 0.1, 0.0],
            [2e-6, 1.0, 1.0, 1.8, 1.0, 1.8, 0.0]]
    result = run_scan(folder=make_folder(tmp_path, rows=rows))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["v18_max_v", "=", "1.8", "en_ramp_v", "=", "0.3"]
    assert "peaks at 0.500 us" in result.stderr


def test_missing_enable_fails(tmp_path):
    result = run_scan(folder=make_folder(tmp_path, extra=()))
    assert result.returncode == 1
    assert "xdut.en was not written" in result.stderr


def test_node_list(tmp_path):
    result = run_scan("--nodes", make_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split()[1:] == sorted(NODES)


def test_excluded_nodes(tmp_path):
    result = run_scan(folder=make_folder(tmp_path))
    assert "3 kit-device nodes do not: xdut.xs.bias xdut.xs.hv xdut.xs.top" in result.stderr


def test_missing_node_fails(tmp_path):
    result = run_scan(folder=make_folder(tmp_path, nodes=NODES[:-1]))
    assert result.returncode == 1
    assert "not written: xdut.xs.mid" in result.stderr


def test_missing_waveform_fails(tmp_path):
    folder = make_folder(tmp_path)
    (folder / "powerup.raw").unlink()
    result = run_scan(folder=folder)
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr
    assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    folder = make_folder(tmp_path)
    (folder / "cells.spice").unlink()
    result = run_scan(folder=folder)
    assert result.returncode == 1
    assert "no such netlist" in result.stderr


def test_truncated_waveform_fails(tmp_path):
    result = run_scan(folder=make_folder(tmp_path, points=4))
    assert result.returncode == 1
    assert "expected" in result.stderr


def test_unparsable_number_fails(tmp_path):
    folder = make_folder(tmp_path)
    raw = folder / "powerup.raw"
    raw.write_text(raw.read_text().replace("1.000000000000000e+00", "1.0x", 1))
    result = run_scan(folder=folder)
    assert result.returncode == 1
    assert "unparsable number" in result.stderr
