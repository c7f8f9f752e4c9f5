"""Tests of the disable figures on waveforms that blue_ladder.cases writes."""

import shutil

import pytest

from blue_ladder import cases, disable

EVENTS = cases.DISABLE_EVENTS
PIN_EDGE = 5e-9


def run(tmp_path, name):
    shutil.copy(cases.CASES / name, tmp_path / disable.WAVEFORM)
    return disable.main([str(tmp_path)])


def figures(tmp_path, name, capsys):
    assert run(tmp_path, name) == 0
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


def test_overshoot_after_first_release(tmp_path, capsys):
    values = figures(tmp_path, "disable_first_peak.txt", capsys)
    assert values["release_peak_ratio"] == pytest.approx(1.2, abs=1e-3)
    assert values["level_ma"] == pytest.approx(1e3 * cases.DISABLE_LEVEL, rel=1e-3)


def test_overshoot_after_second_release(tmp_path, capsys):
    values = figures(tmp_path, "disable_second_peak.txt", capsys)
    assert values["release_peak_ratio"] == pytest.approx(1.15, abs=1e-3)


def test_times(tmp_path, capsys):
    values = figures(tmp_path, "disable_first_peak.txt", capsys)

    # 16 mA falls to zero in 100 ns, so it passes 1 mA 93.75 ns after the edge starts
    off = cases.DISABLE_FALL * (1 - 1e-3 / cases.DISABLE_LEVEL) - PIN_EDGE
    assert values["off_time_us"] == pytest.approx(1e6 * off, abs=1e-3)

    # the ramp reaches 95 % of the level 0.95 us after the release, known to one 50 ns sample
    on = 0.95 * cases.DISABLE_RAMP - PIN_EDGE
    assert 1e6 * on - 0.06 < values["on_time_us"] <= 1e6 * on + 1e-3

    # the second release's overshoot of 15 % stays outside the band until it falls under 5 %
    values = figures(tmp_path, "disable_second_peak.txt", capsys)
    on = cases.DISABLE_RAMP + 50e-9 + 50e-9 * (0.10 / 0.15) - PIN_EDGE
    assert values["on_time_us"] == pytest.approx(1e6 * on, abs=0.06)


def test_lowest_level(tmp_path, capsys):
    values = figures(tmp_path, "disable_lowest_level.txt", capsys)
    assert values["level_ma"] == pytest.approx(1e3 * cases.DISABLE_LOWEST_LEVEL, rel=1e-3)
    assert values["release_peak_ratio"] == pytest.approx(1.0, abs=1e-3)

    # the band is 5 % of the lower level, so the slower ramp enters it 2.47 us after the release
    on = 0.95 * cases.DISABLE_LOWEST_RAMP - PIN_EDGE
    assert 1e6 * on - 0.06 < values["on_time_us"] <= 1e6 * on + 1e-3

    # 10 mA falls to zero in 100 ns, so it passes 1 mA 90 ns after the edge starts
    off = cases.DISABLE_FALL * (1 - 1e-3 / cases.DISABLE_LOWEST_LEVEL) - PIN_EDGE
    assert values["off_time_us"] == pytest.approx(1e6 * off, abs=1e-3)


def test_vcasc_and_currents(tmp_path, capsys):
    values = figures(tmp_path, "disable_first_peak.txt", capsys)
    assert values["vcasc_release_mv"] == pytest.approx(80.0, abs=1e-6)
    assert values["hold_release_us"] == pytest.approx(1e6 * (EVENTS["hold"] - EVENTS["first_release"] - PIN_EDGE), abs=1e-3)
    assert values["disabled_vdd_ua"] == pytest.approx(30.0, abs=1e-6)
    assert values["disabled_vcsel_ua"] < 0.05
    assert figures(tmp_path, "disable_second_peak.txt", capsys)["vcasc_release_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", ["disable_truncated.txt", "disable_garbled.txt", "disable_no_assertion.txt"])
def test_broken_runs_fail(tmp_path, capsys, name):
    assert run(tmp_path, name) == 1
    assert "FAILED" in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path, capsys):
    assert disable.main([str(tmp_path)]) == 1
    assert "no waveform" in capsys.readouterr().err


def test_supply_under_the_reference_fails(tmp_path, capsys):
    assert run(tmp_path, "disable_supply_low.txt") == 1
    assert "under the bench's 100 uA reference" in capsys.readouterr().err
