"""Model bench: fit the model at one corner and hold it against the transistors."""

import os
import pathlib
import re
import subprocess
import sys
import time as clock

import numpy as np

from blue_ladder import eye, fit, model
from blue_ladder.model import ModelError, progress
from blue_ladder.stimulus import SYMBOLS, T0, UI, symbol_levels

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
SUPPLY_RANGE = (1.62, 1.98)
ANODE_RANGE = (3.135, 3.465)
PRBS7_RUN_END = 60e-9
PRBS7_STEP = 1e-12
RATES = (2.5e9, 3e9)

# the simulator settings of signoff's own deck runs, so that these runs match the prbs bench
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

TRANSITIONS_BODY = """.param bias_code=10 mod_code=10
vhigh input_high 0 {{vdd}}
xsource ina_p ina_n inb_p inb_n input_high transition_source

.save i(vknee) ina_p ina_n inb_p inb_n

.control
set num_threads=1
option method=gear
tran 2p {end:.4g}n 0 5p
let ivcsel = i(vknee)
let va = v(ina_p) - v(ina_n)
let vb = v(inb_p) - v(inb_n)
set wr_singlescale
set wr_vecnames
wrdata transitions.txt ivcsel va vb
.endc
.end
"""


def environment():
    """Return the run folder, header, netlist and supplies that signoff gives the bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VANODE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the bench runs under signoff")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(settings[name]).is_file():
            raise ModelError(f"{name} {settings[name]} is not a file")
    return settings


def resolved_body(name):
    """Return a bench deck without its title, its .include paths made absolute."""
    path = BENCH / f"{name}.sp"
    lines = path.read_text().splitlines()[1:]
    body = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            line = f".include {(BENCH / match.group(1)).resolve()}"
        body.append(line)
    return "\n".join(body) + "\n"


def moved_header(text, vdd, vanode):
    """Return the corner header with the two supply parameters replaced."""
    for name, value in (("vdd", vdd), ("vanode", vanode)):
        pattern = rf"^\.param {name}=\S+$"
        if len(re.findall(pattern, text, re.MULTILINE)) != 1:
            raise ModelError(f"the header does not set .param {name} exactly once")
        text = re.sub(pattern, f".param {name}={value:.6g}", text, flags=re.MULTILINE)
    return text


def write_run(folder, title, header, netlist, body):
    """Write one deck and its simulator settings into a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return folder


def start(folder):
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, env=dict(os.environ, HOME=str(folder)))


def simulate(settings):
    """Run the transistor decks side by side and return their folders."""
    directory = pathlib.Path(settings["SIGNOFF_DIR"]) / "runs"
    header_text = pathlib.Path(settings["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(settings["SIGNOFF_NETLIST"]).resolve()
    vdd, vanode = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VANODE"])
    moved_vdd = fit.moved_supply(vdd, *SUPPLY_RANGE)
    moved_vanode = fit.moved_supply(vanode, *ANODE_RANGE)

    headers = {}
    for name, supplies in (("nominal", (vdd, vanode)), ("vdd_moved", (moved_vdd, vanode)),
                           ("vanode_moved", (vdd, moved_vanode))):
        headers[name] = directory / f"header_{name}.spice"
        directory.mkdir(parents=True, exist_ok=True)
        headers[name].write_text(moved_header(header_text, *supplies))

    transitions = directory / "transitions"
    transitions.mkdir(parents=True, exist_ok=True)
    (transitions / "transition_source.spice").write_text(fit.transitions_stimulus())
    transitions_body = (f".include {ROOT / 'spice' / 'blue_ladder.spice'}\n"
                        f".include {BENCH / 'harness.spice'}\n"
                        ".include transition_source.spice\n"
                        + TRANSITIONS_BODY.format(end=fit.transitions_run_end() * 1e9 + 0.4))

    runs = {
        "transitions": write_run(transitions, "blue_ladder model fit transitions",
                                 headers["nominal"], netlist, transitions_body),
        "prbs": write_run(directory / "prbs", "blue_ladder PRBS7 run of the model bench",
                          headers["nominal"], netlist, resolved_body("prbs")),
        "levels": write_run(directory / "levels", "blue_ladder levels of the model bench",
                            headers["nominal"], netlist, resolved_body("levels")),
        "levels_vdd": write_run(directory / "levels_vdd", "blue_ladder levels with vdd moved",
                                headers["vdd_moved"], netlist, resolved_body("levels")),
        "levels_vanode": write_run(directory / "levels_vanode",
                                   "blue_ladder levels with vanode moved",
                                   headers["vanode_moved"], netlist, resolved_body("levels")),
        "noise": write_run(directory / "noise", "blue_ladder noise of the model bench",
                           headers["nominal"], netlist, resolved_body("noise")),
    }
    began = clock.time()
    processes = {name: start(folder) for name, folder in runs.items()}
    progress(f"started {len(processes)} ngspice runs in {directory}")
    failed = []
    for name, process in processes.items():
        code = process.wait()
        progress(f"{name} finished with exit code {code} after {clock.time() - began:.0f} s")
        if code != 0:
            failed.append(f"{name} (exit code {code}, see {runs[name] / 'run.log'})")
    if failed:
        raise ModelError(f"ngspice failed: {'; '.join(failed)}")
    return runs, vdd, vanode, moved_vdd - vdd, moved_vanode - vanode


def build_fit(runs, vdd, vanode, dvdd, dvanode):
    """Return the fit file's contents from the transistor runs."""
    levels = {name: fit.read_levels(runs[name], fit.LEVEL_NAMES)
              for name in ("levels", "levels_vdd", "levels_vanode")}
    noise = fit.read_levels(runs["noise"], fit.NOISE_NAMES)
    time, current, va, vb = fit.read_transitions(runs["transitions"] / "transitions.txt")
    shapes, pin_delay = fit.fit_transitions(time, current, va, vb)
    return {
        "format": model.FORMAT,
        "note": "written by the model bench (python3 -m blue_ladder.model_bench) under signoff",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": vdd,
        "vanode": vanode,
        "levels_ma": levels["levels"],
        "noise_ua": noise,
        "supply": fit.supply_sensitivity(levels["levels"], levels["levels_vdd"],
                                         levels["levels_vanode"], dvdd, dvanode),
        "pin_delay_ps": pin_delay * 1e12,
        "transitions": shapes,
    }


def transistor_eyes(runs):
    """Return blue_ladder.eye's figures of the transistor PRBS7 run."""
    path = runs["prbs"] / "prbs.txt"
    try:
        time, current, _, _ = eye.read_waveform(path)
        return eye.measure_current(time, current)
    except eye.EyeError as error:
        raise ModelError(f"eye measurement of the transistor PRBS7 run: {error}") from error


def main():
    try:
        settings = environment()
        runs, vdd, vanode, dvdd, dvanode = simulate(settings)
        fitted = build_fit(runs, vdd, vanode, dvdd, dvanode)
        path = pathlib.Path(settings["SIGNOFF_DIR"]) / "model_fit.json"
        model.write_fit(path, fitted)
        progress(f"wrote {path}")

        transistor = transistor_eyes(runs)
        step = UI / eye.POINTS_PER_UI
        time = np.arange(0.0, PRBS7_RUN_END + step / 2, step)
        current = model.vcsel_current(fitted, symbol_levels(SYMBOLS), time, UI, T0)
        try:
            behavioural = eye.measure_current(time, current)
        except eye.EyeError as error:
            raise ModelError(f"eye measurement of the model's PRBS7 current: {error}") from error
        errors = [abs(behavioural[name] - transistor[name]) for name in eye.EYE_NAMES]

        eyes = {rate: model.prbs15_eye(fitted, rate) for rate in RATES}
    except ModelError as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1

    for name in eye.EYE_NAMES:
        print(f"transistor_{name} = {transistor[name]:.4f}")
        print(f"model_prbs7_{name} = {behavioural[name]:.4f}")
    print(f"eye_error_ui = {max(errors):.4f}")
    for name, opening in zip(eye.EYE_NAMES, eyes[2.5e9]):
        print(f"prbs15_2g5_{name} = {opening:.4f}")
    print(f"eye_prbs15_ui = {min(eyes[2.5e9]):.4f}")
    for name, opening in zip(eye.EYE_NAMES, eyes[3e9]):
        print(f"prbs15_3g_{name} = {opening:.4f}")
    print(f"eye_3g_ui = {min(eyes[3e9]):.4f}")
    shapes = fitted["transitions"].values()
    print(f"fit_rms_error_pct = {max(shape['rms_error'] for shape in shapes) * 100:.3f}")
    sigmas = [model.jitter_sigma(fitted, start, end) for start, end in model.TRANSITIONS]
    print(f"jitter_sigma_ps = {max(sigmas) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
