"""The datasheet's disable section and mid-symbol levels on figures written here."""

import pytest

from blue_ladder import cases, datasheet, disable
from blue_ladder.datasheet import Cell
from blue_ladder.datasheet_runs import Config

CORNERS = ["tt_1v80_27C", "ss_1v62_0C"]
CONFIG = Config([], CORNERS, {"tt": CORNERS[0], "ss": CORNERS[1]}, {}, {})


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and "Corner" not in line]


def test_pin_edges_of_the_disable_sequence(tmp_path):
    edges = datasheet.pin_edges(cases.disable_waveform(), tmp_path)
    assert edges == ([0.2, 14.0], [12.0])
    time, ivcsel, vtx, *rest = cases.disable_waveform()
    with pytest.raises(datasheet.DatasheetError, match="falls 1 and rises 0 times"):
        datasheet.pin_edges((time, ivcsel, (time < 1e-6) * 1.8, *rest), tmp_path)


def test_disable_table_holds_what_the_bench_printed():
    top = disable.figures(*cases.disable_waveform(first_peak=1.2))
    lowest = dict(top, on_time_us=top["on_time_us"] + 0.5)
    printed = {0: {CORNERS[0]: (lowest, "tt0/post.log"), CORNERS[1]: ({}, "ss0/post.log")},
               3: {CORNERS[0]: (top, "tt3/post.log"), CORNERS[1]: ({}, "ss3/post.log")}}
    text = datasheet.section_disable(CONFIG, printed, ([0.2, 14.0], [12.0]), datasheet.DISABLE_PNG, "run")
    print(text)
    typical_lowest, typical_top, slow_lowest, slow_top = table_rows(text)
    slow_enable = datasheet.format_number(lowest["on_time_us"])
    assert "| lowest |" in typical_lowest and f"| {slow_enable} us |" in typical_lowest
    assert "| top |" in typical_top and "| 16 mA |" in typical_top and "| 1.2 |" in typical_top
    assert "| 2.796 us |" in typical_top
    assert slow_lowest.count("no value (ss0/post.log)") == len(datasheet.DISABLE_COLUMNS)
    assert slow_top.count("no value (ss3/post.log)") == len(datasheet.DISABLE_COLUMNS)
    assert "falls at 0.2 us" in text and "rises at 12 us and falls again at 14 us" in text
    assert f"larger of the two symbols' times: {slow_enable} us, at tt_1v80_27C with the lowest symbol" in text
    assert "0.5 to 0.5 us after the top one" in text


def test_disable_section_says_when_no_enable_time_was_printed():
    printed = {symbol: {corner: ({}, f"{corner}/post.log") for corner in CORNERS} for symbol in (0, 3)}
    text = datasheet.section_disable(CONFIG, printed, ([0.2, 14.0], [12.0]), datasheet.DISABLE_PNG, "run")
    assert "No enable time was printed" in text


def test_mid_symbol_levels_beside_the_settled_ratio():
    levels = {f"l{level}_ma": 10 + 2 * level - 0.2 * (level == 3) for level in range(4)}
    printed = {CORNERS[0]: (levels, "tt/post.log"), CORNERS[1]: ({"l0_ma": 10.0}, "ss/post.log")}
    settled = {CORNERS[0]: Cell(0.97, 1, ""), CORNERS[1]: Cell(None, 0, "ss/run.log")}
    text = datasheet.section_mid_levels(CONFIG, printed, settled, "run")
    print(text)
    typical, slow = table_rows(text)
    assert typical.endswith("| 15.800 mA | 0.900 | 0.970 |")
    assert slow.endswith("| no value | no value (ss/run.log) |")
    assert datasheet.step_ratio([10.0, 12.0, 14.0, 15.8]) == pytest.approx(0.9)
