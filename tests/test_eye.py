"""Eye measurement on synthetic and simulated waveforms."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from blue_ladder import cases

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURES = ("l0_ma", "l1_ma", "l2_ma", "l3_ma", "eye_lower_ui", "eye_middle_ui", "eye_upper_ui",
           "symbol_errors", "p18_mw", "i33_ma")


def run_eye(*arguments, vdd="1.8", cwd=ROOT, extra_env=None):
    """Run the measurement as the bench does and return its exit code, figures and stderr."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    env.update(extra_env or {})
    result = subprocess.run([sys.executable, "-m", "blue_ladder.eye", *map(str, arguments)],
                            cwd=cwd, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"unexpected stdout line {line!r}"
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def measured(name, **options):
    code, figures, errors = run_eye(CASES / name, **options)
    assert code == 0, errors
    assert tuple(figures) == FIGURES
    return figures


# openings worked by hand from the threshold crossing times of linear edges
KNOWN_EYES = {
    "equal.txt": ((10, 12, 14, 16), (0.75, 0.8125, 0.75)),
    "upper_narrow.txt": ((10, 12, 14, 15), (0.70, 0.75, 0.60)),
    "lower_narrow.txt": ((10, 11, 13, 15), (0.60, 0.75, 0.70)),
    "slow_fall.txt": ((10, 12, 14, 16), (0.5208, 0.5938, 0.7917)),
    "slow_rise.txt": ((10, 12, 14, 16), (0.7917, 0.5938, 0.5208)),
    "long_latency.txt": ((10, 12, 14, 16), (0.75, 0.8125, 0.75)),
}

GENERATED_EYES = {
    "equal.txt": {},
    "upper_narrow.txt": {"levels": (10e-3, 12e-3, 14e-3, 15e-3), "rise": 200e-12, "fall": 200e-12},
    "lower_narrow.txt": {"levels": (10e-3, 11e-3, 13e-3, 15e-3), "rise": 200e-12, "fall": 200e-12},
    "slow_fall.txt": {"rise": 100e-12, "fall": 250e-12},
    "slow_rise.txt": {"rise": 250e-12, "fall": 100e-12},
    "long_latency.txt": {},
}


def test_cases_are_current():
    for name, text in cases.case_texts().items():
        assert (CASES / name).read_text() == text, f"{name} differs from python3 -m blue_ladder.cases"
        assert (CASES / name).stat().st_size < 200_000


@pytest.mark.parametrize("name", sorted(KNOWN_EYES))
def test_generator_agrees_with_hand_openings(name):
    expected = cases.expected_openings(**GENERATED_EYES[name])
    assert expected == pytest.approx(KNOWN_EYES[name][1], abs=1e-4)


@pytest.mark.parametrize("name", sorted(KNOWN_EYES))
def test_known_eye(name):
    levels, openings = KNOWN_EYES[name]
    figures = measured(name)
    for level, value in enumerate(levels):
        assert figures[f"l{level}_ma"] == pytest.approx(value, abs=0.01)
    assert figures["eye_lower_ui"] == pytest.approx(openings[0], abs=0.01)
    assert figures["eye_middle_ui"] == pytest.approx(openings[1], abs=0.01)
    assert figures["eye_upper_ui"] == pytest.approx(openings[2], abs=0.01)
    assert figures["symbol_errors"] == 0


def test_swapped_edges_swap_outer_eyes():
    slow_fall = measured("slow_fall.txt")
    slow_rise = measured("slow_rise.txt")
    assert slow_fall["eye_lower_ui"] < slow_fall["eye_upper_ui"] - 0.2
    assert slow_rise["eye_upper_ui"] < slow_rise["eye_lower_ui"] - 0.2


def test_wrong_symbols_are_counted():
    figures = measured("wrong_symbols.txt")
    assert figures["symbol_errors"] == 3
    assert min(figures["eye_lower_ui"], figures["eye_middle_ui"], figures["eye_upper_ui"]) == 0


@pytest.mark.parametrize("vdd, power", [("1.8", 21.6), ("1.62", 19.44), ("1.98", 23.76)])
def test_power_figures(vdd, power):
    for name in ("equal.txt", "supply_ripple.txt"):
        figures = measured(name, vdd=vdd)
        assert figures["p18_mw"] == pytest.approx(power, abs=0.005)
        assert figures["i33_ma"] == pytest.approx(13.0, abs=0.005)


def assert_fails(code, figures, errors, message):
    assert code != 0
    assert figures == {}
    assert "FAILED" in errors and message in errors, errors


@pytest.mark.parametrize("name, message", [
    ("negative.txt", "does not follow the PRBS7 level sequence"),
    ("noise.txt", "does not follow the PRBS7 level sequence"),
    ("truncated.txt", "truncated"),
    ("cut_line.txt", "expected 4 columns"),
    ("nan.txt", "non-finite"),
    ("garbled.txt", "unparsable"),
    ("wrong_header.txt", "header"),
    ("header_only.txt", "0 data rows"),
    ("empty.txt", "empty"),
    ("missing.txt", "no such waveform file"),
])
def test_bad_waveform_fails(name, message):
    assert not (CASES / "missing.txt").exists()
    assert_fails(*run_eye(CASES / name), message)


def test_missing_supply_voltage_fails():
    assert_fails(*run_eye(CASES / "equal.txt", vdd=None), "SIGNOFF_VDD")


def test_reads_prbs_txt_in_run_folder(tmp_path):
    shutil.copy(CASES / "equal.txt", tmp_path / "prbs.txt")
    code, figures, errors = run_eye(extra_env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, errors
    assert figures["eye_middle_ui"] == pytest.approx(0.8125, abs=0.01)


ROUND_TRIP_DECK = """behavioural PAM-4 driver for the eye measurement
.include {stimulus}
vhi vhi 0 1.8
xsource ap an bp bn vhi prbs7_source
cap ap 0 20f
can an 0 20f
cbp bp 0 20f
cbn bn 0 20f
ba a 0 v = 0.5 + 0.5 * tanh((v(ap) - v(an)) / 0.05)
bb b 0 v = 0.5 + 0.5 * tanh((v(bp) - v(bn)) / 0.05)
bdrive 0 out i = 10m + 2m * ((v(a) + v(b) - v(a) * v(b)) + v(a) + v(a) * (1 - v(b)))
rload out 0 50
cload out 0 {load}
vdd vdd 0 1.8
rdd vdd 0 150
vanode vanode 0 3.3
ranode vanode 0 330
.control
set num_threads=1
tran 2p 60n
let ivcsel = v(out) / 50
let ivdd = -i(vdd)
let ivanode = -i(vanode)
set wr_singlescale
set wr_vecnames
wrdata prbs.txt ivcsel ivdd ivanode
.endc
.end
"""


@pytest.mark.parametrize("load, lowest, highest", [("0.5p", 0.85, 0.95), ("2p", 0.45, 0.75)])
def test_ngspice_round_trip(tmp_path, load, lowest, highest):
    deck = tmp_path / "round_trip.sp"
    deck.write_text(ROUND_TRIP_DECK.format(stimulus=ROOT / "bench" / "stimulus" / "prbs7.spice", load=load))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    code, figures, errors = run_eye(extra_env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, errors
    for level in range(4):
        assert figures[f"l{level}_ma"] == pytest.approx(10 + 2 * level, abs=0.1)
    for name in ("eye_lower_ui", "eye_middle_ui", "eye_upper_ui"):
        assert lowest < figures[name] < highest
    assert figures["symbol_errors"] == 0
    assert figures["p18_mw"] == pytest.approx(21.6, abs=0.01)
    assert figures["i33_ma"] == pytest.approx(10.0, abs=0.01)
