"""Readers of run files, the model fit's readers and the datasheet's pin table."""

import ast
import pathlib
import subprocess
import sys

import pytest

from blue_ladder import datasheet, fit, readers
from blue_ladder.model import ModelError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "blue_ladder"


def wrdata(path, names, rows):
    lines = [" " + " ".join(f"{name:<16s}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def imported(module):
    tree = ast.parse((PACKAGE / f"{module}.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
        elif isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
    return names


def test_columns_are_read_by_name(tmp_path):
    path = wrdata(tmp_path / "disable.txt", ("time", "ivcsel", "vtx"), [[0, 1e-3, 0], [1e-9, 2e-3, 1.8]])
    time, current, vtx = readers.read_columns(path, ("time", "ivcsel", "vtx"))
    assert list(time) == [0, 1e-9] and list(current) == [1e-3, 2e-3] and list(vtx) == [0, 1.8]


@pytest.mark.parametrize("case", ["missing", "header", "nan", "garbled"])
def test_columns_fail_on_a_bad_file(tmp_path, case):
    path = tmp_path / "startup.txt"
    if case == "header":
        wrdata(path, ("time", "iout"), [[0, 1], [1, 2]])
    elif case == "nan":
        wrdata(path, ("time", "ivcsel"), [[0, 1], [1, float("nan")]])
    elif case == "garbled":
        path.write_text(" time ivcsel\n 0 1\n 1 #VALUE!\n")
    with pytest.raises(readers.ReadError) as error:
        readers.read_columns(path, ("time", "ivcsel"))
    print(f"{case}: {error.value}")
    assert error.value.path == path


def test_printed_figures_skip_or_fail_on_a_word(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("l0_ma = 10.1\nL1_MA = 3\nnote = pending\n  l1_ma = 12.2  \nl2 ma = 1\n")
    assert readers.read_printed(log) == {"l0_ma": 10.1, "l1_ma": 12.2}
    with pytest.raises(readers.ReadError, match="'note = pending' is not a number"):
        readers.read_printed(log, strict=True)


def test_fit_reads_its_runs_through_the_readers(tmp_path):
    (tmp_path / "run.log").write_text("".join(f"l{level}_ma = {10 + 2 * level}\n" for level in range(4)))
    assert fit.read_levels(tmp_path, fit.LEVEL_NAMES) == [10, 12, 14, 16]
    with pytest.raises(ModelError, match="no irms_l0_ua"):
        fit.read_levels(tmp_path, fit.NOISE_NAMES)
    path = wrdata(tmp_path / "transitions.txt", fit.TRANSITION_COLUMNS, [[0, 1, 0.4, -0.4], [1, 2, 0.4, 0.4]])
    assert fit.read_transitions(path).shape == (4, 2)
    with pytest.raises(ModelError, match="expected 'time ivcsel va vb'"):
        fit.read_transitions(wrdata(tmp_path / "short.txt", ("time", "ivcsel"), [[0, 1], [1, 2]]))


def test_readers_sit_below_the_fit_and_the_benches():
    assert not any(name.startswith("blue_ladder") for name in imported("readers"))
    for module in ("fit", "model", "model_bench", "datasheet"):
        assert "blue_ladder.model_bench" not in imported(module), module
    assert "blue_ladder.readers" in imported("fit")


def test_datasheet_runs_sit_below_the_generator():
    assert not any(name.startswith("blue_ladder.datasheet") for name in imported("datasheet_runs"))
    assert "blue_ladder.datasheet_runs" in imported("datasheet")


def test_pin_table_follows_the_top_level(tmp_path, monkeypatch):
    netlist = tmp_path / "blue_ladder.spice"
    monkeypatch.setattr(datasheet, "TOP_NETLIST", netlist)
    ports = "ina_p ina_n inb_p inb_n bias_0 bias_1 bias_2 bias_3 mod_0 mod_1 mod_2 mod_3"
    netlist.write_text(f"* top\n.subckt blue_ladder {ports}\n+ iref tx_disable out vanode vdd vss vssm\n")
    entries = datasheet.read_ports()
    assert list(entries).index("tx_disable") == list(entries).index("iref") + 1
    assert "pull-up" in entries["tx_disable"][2]

    for pins in ("iref tx_fault out", "iref out"):
        netlist.write_text(f"* top\n.subckt blue_ladder {ports}\n+ {pins} vanode vdd vss vssm\nx1 a b c\n")
        with pytest.raises(datasheet.DatasheetError, match="PORTS in blue_ladder/datasheet.py"):
            datasheet.read_ports()


def test_datasheet_help():
    result = subprocess.run([sys.executable, "-m", "blue_ladder.datasheet", "--help"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0 and "--run" in result.stdout
