"""Behavioural model of the VCSEL current."""

import argparse
import json
import math
import pathlib
import sys

import numpy as np
from scipy.signal import lfilter
from scipy.special import ndtr

from blue_ladder import eye
from blue_ladder.prbs import gray_level, prbs15

FORMAT = "blue_ladder model fit 1"
LEVELS = 4
TRANSITIONS = tuple((start, end) for start in range(LEVELS) for end in range(LEVELS) if start != end)
EDGE_REACH = 6.0
PRBS15_PERIOD = 32767
PRBS15_B_OFFSET = 16384
PRBS15_SYMBOLS = PRBS15_PERIOD + 64
PRBS15_POINTS_PER_UI = 100
JITTER_SEED = 1


class ModelError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr)


def transition_key(start, end):
    return f"{start}-{end}"


# model terms

def level_currents(fit, dvdd=0.0, dvanode=0.0):
    """Return the settled current of each level, in A.

    I_k = I_k,levels + (dI_k/dvdd) dvdd + (dI_k/dvanode) dvanode

    I_k,levels carries the level error, the difference from an even ladder, as the levels bench
    measured it. The derivatives come from levels runs with each supply moved.
    """
    levels = np.array(fit["levels_ma"]) * 1e-3
    supply = fit["supply"]
    levels = levels + np.array(supply["dlevel_dvdd_ma_per_v"]) * 1e-3 * dvdd
    return levels + np.array(supply["dlevel_dvanode_ma_per_v"]) * 1e-3 * dvanode


def step_shape(tau, shape):
    """Return the normalised response g(tau) of one transition, tau in s from the pin crossing.

    g(tau) = sum_m a_m Phi((tau - t_m) / w_m) + a_s (1 - exp(-(tau - t_1) / tau_s)) H(tau - t_1)

    Phi is the Gaussian edge, so each term is a step that a Gaussian-shaped impulse has blurred.
    The amplitudes sum to 1 - a_s, so g rises from 0 before the pins to 1 once settled; the
    last term is the slow tail from the drive supplies' recovery.
    """
    tau = np.asarray(tau, dtype=float)
    times = np.array(shape["times_ps"]) * 1e-12
    widths = np.array(shape["widths_ps"]) * 1e-12
    response = np.zeros_like(tau)
    for amplitude, time, width in zip(shape["amplitudes"], times, widths):
        response += amplitude * ndtr((tau - time) / width)
    tail = tau - times[0]
    decay = np.exp(-np.clip(tail, 0.0, None) / (shape["tail_ps"] * 1e-12))
    response += shape["tail_amplitude"] * np.where(tail > 0, 1.0 - decay, 0.0)
    return response


def transition_response(tau, fit, start, end, levels=None):
    """Return the change of current after a transition from level start to level end.

    h_ij(tau) = (I_j - I_i) g_ij(tau)
    """
    if levels is None:
        levels = level_currents(fit)
    return (levels[end] - levels[start]) * step_shape(tau, fit["transitions"][transition_key(start, end)])


def mid_crossing(shape):
    """Return tau at which g first reaches 0.5, and the slope dg/dtau there, in s and 1/s."""
    times = np.array(shape["times_ps"]) * 1e-12
    widths = np.array(shape["widths_ps"]) * 1e-12
    reach = 8 * widths.max() + 3 * shape["tail_ps"] * 1e-12
    tau = np.arange(times.min() - 8 * widths.max(), times.max() + reach, 0.1e-12)
    response = step_shape(tau, shape)
    index = int(np.argmax(response >= 0.5))
    if response[index] < 0.5:
        raise ModelError("a fitted transition never reaches half its step")
    slope = (response[index] - response[index - 1]) / (tau[index] - tau[index - 1])
    return tau[index], slope


def jitter_sigma(fit, start, end, levels=None):
    """Return the rms timing jitter of a transition, in s.

    sigma_ij = i_n / |dI/dtau| at the mid crossing, i_n the larger rms output noise of the two
    levels (from .noise, to 2.5 GHz) and dI/dtau = (I_j - I_i) g_ij'(tau_50)
    """
    if levels is None:
        levels = level_currents(fit)
    _, slope = mid_crossing(fit["transitions"][transition_key(start, end)])
    noise = max(fit["noise_ua"][start], fit["noise_ua"][end]) * 1e-6
    return noise / abs((levels[end] - levels[start]) * slope)


def vcsel_current(fit, sent, time, ui, t0, jitter=False, seed=JITTER_SEED, dvdd=0.0, dvanode=0.0):
    """Return the VCSEL current at the given times for the level sequence sent.

    I(t) = I_s0 + sum_n h_{s_n-1, s_n}(t - t_n - delta_n)
    t_n = t0 + n ui + t_pin + d_ij [s_n-1 lasted one symbol]

    Symbol n starts at t0 + n ui at the sources; t_pin is the delay to the pins' crossing that
    the fit measured. d_ij is the fitted shift of a transition that ends a one-symbol run, whose
    drive has not settled from the edge before, and delta_n ~ N(0, sigma_ij) when jitter is
    on. Each term is split into
    its edges, evaluated near their centres and stepped beyond, and its tail, which a first-order
    recursion sums over all transitions on a uniform time grid.
    """
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=1e-18):
        raise ModelError("the model is evaluated on a uniform time grid")
    sent = np.asarray(sent)
    levels = level_currents(fit, dvdd, dvanode)
    random = np.random.default_rng(seed)

    current = np.full(time.shape, levels[sent[0]])
    steps = np.zeros(time.size + 1)
    changes = np.flatnonzero(sent[1:] != sent[:-1]) + 1
    starts, ends = sent[changes - 1], sent[changes]
    moments = t0 + changes * ui + fit["pin_delay_ps"] * 1e-12
    after_one = np.isin(changes - 1, changes)

    for start, end in TRANSITIONS:
        chosen = (starts == start) & (ends == end)
        if not np.any(chosen):
            continue
        shape = fit["transitions"][transition_key(start, end)]
        jump = levels[end] - levels[start]
        when = moments[chosen] + np.where(after_one[chosen], shape["after_one_symbol_ps"] * 1e-12, 0.0)
        if jitter:
            when = when + random.normal(0.0, jitter_sigma(fit, start, end, levels), when.size)

        # edges: Gaussian-edged steps near their centres, plain steps beyond
        for amplitude, centre_ps, width_ps in zip(shape["amplitudes"], shape["times_ps"],
                                                  shape["widths_ps"]):
            centre, width = when + centre_ps * 1e-12, width_ps * 1e-12
            reach = int(math.ceil(EDGE_REACH * width / step))
            first = np.floor((centre - time[0]) / step).astype(int) - reach
            index = first[:, None] + np.arange(2 * reach + 2)[None, :]
            inside = (index >= 0) & (index < time.size)
            values = jump * amplitude * ndtr((time[np.clip(index, 0, time.size - 1)]
                                              - centre[:, None]) / width)
            np.add.at(current, index[inside], values[inside])
            after = np.clip(first + 2 * reach + 2, 0, time.size)
            np.add.at(steps, after, jump * amplitude)

        # tail: a step less a decaying exponential from t_1 on
        onset = when + shape["times_ps"][0] * 1e-12
        first = np.clip(np.ceil((onset - time[0]) / step).astype(int), 0, time.size)
        amplitude = jump * shape["tail_amplitude"]
        np.add.at(steps, first, amplitude)
        pole = math.exp(-step / (shape["tail_ps"] * 1e-12))
        kicks = np.zeros(time.size + 1)
        inside = first < time.size
        delay = time[first[inside]] - onset[inside]
        np.add.at(kicks, first[inside], amplitude * np.exp(-delay / (shape["tail_ps"] * 1e-12)))
        current -= lfilter([1.0], [1.0, -pole], kicks)[:-1]

    return current + np.cumsum(steps)[:-1]


# patterns

def prbs15_levels(count=PRBS15_SYMBOLS):
    """Return PAM-4 levels of PRBS15 on A and the same sequence PRBS15_B_OFFSET symbols later on B."""
    period = prbs15()
    index = np.arange(count)
    return gray_level(period[index % PRBS15_PERIOD], period[(index - PRBS15_B_OFFSET) % PRBS15_PERIOD])


def model_eyes(fit, sent, ui, t0, jitter, points_per_ui, run_end=None, pattern="PRBS15"):
    """Return blue_ladder.eye's figures for the model's current under the level sequence sent."""
    step = ui / points_per_ui
    if run_end is None:
        run_end = t0 + (len(sent) + 1) * ui
    time = np.arange(0.0, run_end + step / 2, step)
    current = vcsel_current(fit, sent, time, ui, t0, jitter=jitter)
    try:
        return eye.measure_current(time, current, sent, ui=ui, t0=t0, points_per_ui=points_per_ui,
                                   pattern=pattern)
    except eye.EyeError as error:
        raise ModelError(f"eye measurement of the model's {pattern} current: {error}") from error


def prbs15_eye(fit, rate, jitter=True):
    """Return the three eyes of PRBS15 at the given symbol rate, in UI."""
    ui = 1.0 / rate
    figures = model_eyes(fit, prbs15_levels(), ui, eye.T0, jitter, PRBS15_POINTS_PER_UI)
    return [figures[name] for name in eye.EYE_NAMES]


# fit file

def check_fit(fit, source):
    """Raise ModelError unless fit holds every term of the model."""
    def need(condition, what):
        if not condition:
            raise ModelError(f"{source}: {what}")

    need(isinstance(fit, dict), "fit is not a JSON object")
    need(fit.get("format") == FORMAT, f"format is {fit.get('format')!r}, not {FORMAT!r}")
    for name in ("levels_ma", "noise_ua"):
        values = fit.get(name)
        need(isinstance(values, list) and len(values) == LEVELS
             and all(isinstance(value, (int, float)) and math.isfinite(value) for value in values),
             f"{name} must be {LEVELS} finite numbers")
    need(all(later > earlier for earlier, later in zip(fit["levels_ma"], fit["levels_ma"][1:])),
         "levels_ma must rise from level 0 to level 3")
    need(all(value >= 0 for value in fit["noise_ua"]), "noise_ua must not be negative")
    need(isinstance(fit.get("pin_delay_ps"), (int, float)), "pin_delay_ps is missing")
    supply = fit.get("supply")
    need(isinstance(supply, dict), "supply is missing")
    for name in ("dlevel_dvdd_ma_per_v", "dlevel_dvanode_ma_per_v"):
        values = supply.get(name)
        need(isinstance(values, list) and len(values) == LEVELS
             and all(isinstance(value, (int, float)) and math.isfinite(value) for value in values),
             f"supply.{name} must be {LEVELS} finite numbers")
    transitions = fit.get("transitions")
    need(isinstance(transitions, dict), "transitions are missing")
    for start, end in TRANSITIONS:
        key = transition_key(start, end)
        shape = transitions.get(key)
        need(isinstance(shape, dict), f"transition {key} is missing")
        lists = [shape.get(name) for name in ("amplitudes", "times_ps", "widths_ps")]
        need(all(isinstance(values, list) and values for values in lists)
             and len({len(values) for values in lists}) == 1,
             f"transition {key}: amplitudes, times_ps and widths_ps must be lists of one length")
        numbers = [value for values in lists for value in values]
        numbers += [shape.get("tail_amplitude"), shape.get("tail_ps"), shape.get("after_one_symbol_ps")]
        need(all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers),
             f"transition {key}: every parameter must be a finite number")
        need(all(width > 0 for width in shape["widths_ps"]) and shape["tail_ps"] > 0,
             f"transition {key}: widths and the tail time constant must be positive")
        total = sum(shape["amplitudes"]) + shape["tail_amplitude"]
        need(abs(total - 1.0) < 1e-6, f"transition {key}: terms sum to {total:.6f}, not 1")


def read_fit(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such fit file")
    try:
        fit = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: cannot read fit file ({error})") from error
    check_fit(fit, path)
    return fit


def write_fit(path, fit):
    check_fit(fit, path)
    pathlib.Path(path).write_text(json.dumps(fit, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blue_ladder.model",
                                     description="print the model's PRBS15 eyes from a fit file")
    parser.add_argument("fit", help="fit file written by the model bench")
    parser.add_argument("--rates", default="2.5e9,3e9", help="symbol rates in Bd, comma-separated")
    parser.add_argument("--no-jitter", action="store_true", help="leave the random jitter out")
    arguments = parser.parse_args(argv)
    try:
        rates = [float(rate) for rate in arguments.rates.split(",")]
    except ValueError:
        print(f"model: FAILED: rates {arguments.rates!r} are not numbers", file=sys.stderr)
        return 1
    try:
        fit = read_fit(arguments.fit)
        progress(f"read {arguments.fit} ({fit.get('corner', 'corner not named')})")
        for rate in rates:
            openings = prbs15_eye(fit, rate, jitter=not arguments.no_jitter)
            label = f"{rate / 1e9:g}".replace(".", "p")
            for name, opening in zip(eye.EYE_NAMES, openings):
                print(f"prbs15_{label}g_{name} = {opening:.4f}")
            print(f"prbs15_{label}g_eye_ui = {min(openings):.4f}", flush=True)
    except ModelError as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
