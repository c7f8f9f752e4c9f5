"""Model of the VCSEL current on fit files of known shape."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from blue_ladder import cases, eye, model
from blue_ladder.stimulus import SYMBOLS, T0, UI, symbol_levels

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RESOLUTION = 1 / eye.POINTS_PER_UI


def prbs7_eyes(fit):
    figures = model.model_eyes(fit, symbol_levels(SYMBOLS), UI, T0, jitter=True,
                               points_per_ui=eye.POINTS_PER_UI, run_end=60e-9, pattern="PRBS7")
    return figures


def run_model(*arguments):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "blue_ladder.model", *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_case_files_are_current():
    for name, text in cases.model_texts().items():
        assert (CASES / name).read_text() == text, f"{name} is stale: run python3 -m blue_ladder.cases"


def test_first_order_step_gives_its_analytic_eye():
    # crossings of the outer thresholds spread over tau ln 5, of the middle one over tau ln 3
    fit = model.read_fit(CASES / "model_first_order.json")
    tau = cases.FIRST_ORDER_PS * 1e-12
    expected = [1 - tau * math.log(5) / UI, 1 - tau * math.log(3) / UI, 1 - tau * math.log(5) / UI]
    figures = prbs7_eyes(fit)
    for name, opening in zip(eye.EYE_NAMES, expected):
        print(f"{name}: model {figures[name]:.4f}, analytic {opening:.4f}")
        assert figures[name] == pytest.approx(opening, abs=2 * RESOLUTION)
    for level, current in enumerate(fit["levels_ma"]):
        assert figures[f"l{level}_ma"] == pytest.approx(current, rel=1e-6)


def test_first_order_step_prbs15():
    fit = model.read_fit(CASES / "model_first_order.json")
    tau = cases.FIRST_ORDER_PS * 1e-12
    for rate in (2.5e9, 3e9):
        ui = 1 / rate
        expected = [1 - tau * math.log(5) / ui, 1 - tau * math.log(3) / ui, 1 - tau * math.log(5) / ui]
        openings = model.prbs15_eye(fit, rate)
        print(f"{rate / 1e9:g} Gbaud: model {openings}, analytic {expected}")
        assert openings == pytest.approx(expected, abs=2 / model.PRBS15_POINTS_PER_UI)


def test_no_jitter_no_isi_gives_the_levels_alone():
    fit = model.read_fit(CASES / "model_ideal_uneven.json")
    figures = prbs7_eyes(fit)
    for name in eye.EYE_NAMES:
        assert figures[name] == 1.0
    assert figures["symbol_errors"] == 0
    for level, current in enumerate(cases.UNEVEN_LEVELS_MA):
        assert figures[f"l{level}_ma"] == pytest.approx(current, rel=1e-9)


def test_jitter_sigma_is_noise_over_slope():
    fit = model.read_fit(CASES / "model_first_order.json")
    fit["noise_ua"] = [10.0, 20.0, 10.0, 10.0]
    tau = cases.FIRST_ORDER_PS * 1e-12
    # a first-order step of 2 mA crosses its half at slope 2 mA / (2 tau)
    assert model.jitter_sigma(fit, 0, 1) == pytest.approx(20e-6 / (2e-3 / (2 * tau)), rel=0.01)


def test_supply_sensitivity_moves_the_levels():
    fit = model.read_fit(CASES / "model_first_order.json")
    fit["supply"]["dlevel_dvdd_ma_per_v"] = [1.0, 2.0, 3.0, 4.0]
    fit["supply"]["dlevel_dvanode_ma_per_v"] = [0.5, 0.5, 0.5, 0.5]
    levels = model.level_currents(fit, dvdd=0.1, dvanode=-0.2)
    assert levels * 1e3 == pytest.approx([10.0, 12.1, 14.2, 16.3])


def test_model_command_prints_both_rates():
    result = run_model(CASES / "model_ideal_uneven.json")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["prbs15_2p5g_eye_ui"]) == 1.0
    assert float(figures["prbs15_3g_eye_ui"]) == 1.0


@pytest.mark.parametrize("name, message", [
    ("model_absent.json", "no such fit file"),
    ("model_garbled.json", "cannot read fit file"),
    ("model_missing_transition.json", "transition 2-3 is missing"),
])
def test_bad_fit_file_fails_clearly(name, message):
    result = run_model(CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "model: FAILED:" in result.stderr and message in result.stderr, result.stderr
