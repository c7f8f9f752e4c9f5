"""Fits of the model's terms from transistor runs."""

import math

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from blue_ladder import readers
from blue_ladder.model import (LEVELS, TRANSITIONS, ModelError, progress, step_shape,
                               transition_key)
from blue_ladder.stimulus import T0, UI, source_subckt

# every ordered pair of levels once, an Eulerian circuit of the four levels
TRANSITION_ORDER = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)
FIRST_SYMBOLS = 15
HOLD_SYMBOLS = 16
PULSE_HOLD_SYMBOLS = 12
LEVEL_BITS = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
EDGE_TERMS = 4
FIT_START = -300e-12
FIT_DENSE = 1.5e-9
DENSE_STEP = 2e-12
SPARSE_STEP = 20e-12
SETTLE_WINDOW = 0.45e-9
TAIL_WEIGHT = 0.3
SHIFT_LIMIT = UI / 2
FIT_EVALUATIONS = 300
LEVEL_NAMES = tuple(f"l{level}_ma" for level in range(LEVELS))
NOISE_NAMES = tuple(f"irms_l{level}_ua" for level in range(LEVELS))
TRANSITION_COLUMNS = ("time", "ivcsel", "va", "vb")


def transition_plan():
    """Return the level of each symbol of the transitions run and the symbols it fits.

    The run first holds every ordered pair of levels in turn, each for HOLD_SYMBOLS, and then
    sends a one-symbol pulse to every level j from every settled level k and back. Each settled
    transition is (symbol, start, end); each pulse is (symbol of its return, j, k).
    """
    levels = [TRANSITION_ORDER[0]] * FIRST_SYMBOLS
    settled_steps, pulses = [], []
    for start, end in zip(TRANSITION_ORDER, TRANSITION_ORDER[1:]):
        settled_steps.append((len(levels), start, end))
        levels += [end] * HOLD_SYMBOLS
    for base in range(4):
        levels += [base] * PULSE_HOLD_SYMBOLS
        for pulse in range(4):
            if pulse == base:
                continue
            levels.append(pulse)
            pulses.append((len(levels), pulse, base))
            levels += [base] * PULSE_HOLD_SYMBOLS
    return np.array(levels), settled_steps, pulses


def transitions_run_end():
    return T0 + len(transition_plan()[0]) * UI


def transitions_stimulus():
    """Return the source subcircuit of the transitions run, in the PRBS bench's form."""
    levels, _, _ = transition_plan()
    a = np.array([LEVEL_BITS[level][0] for level in levels])
    b = np.array([LEVEL_BITS[level][1] for level in levels])
    lines = [
        "* transitions of the model fit: every ordered pair of levels from a settled start, held",
        f"* {HOLD_SYMBOLS} symbols, then a one-symbol pulse to each level from each settled level,",
        "* in the PRBS bench's symbol timing and edges",
    ]
    return "\n".join(lines + source_subckt("transition_source", a, b)) + "\n"


def crossing(time, signal, rising, near, reach=UI / 2):
    """Return the time at which signal crosses zero in the given direction nearest to near."""
    window = np.flatnonzero((time > near - reach) & (time < near + reach))
    if window.size < 2:
        raise ModelError(f"no samples around {near * 1e9:.3f} ns")
    values = signal[window] if rising else -signal[window]
    found = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if found.size != 1:
        raise ModelError(f"{found.size} pin crossings around {near * 1e9:.3f} ns, 1 expected")
    k = window[found[0]]
    fraction = -values[found[0]] / (values[found[0] + 1] - values[found[0]])
    return time[k] + fraction * (time[k + 1] - time[k])


def pin_crossing(time, va, vb, start, end, boundary):
    """Return the mean crossing time of the pins that change between two levels."""
    moments = []
    for pins, bit in ((va, 0), (vb, 1)):
        before, after = LEVEL_BITS[start][bit], LEVEL_BITS[end][bit]
        if before != after:
            moments.append(crossing(time, pins, after > before, boundary))
    return float(np.mean(moments))


def settled(time, current, end_time):
    """Return the mean current over the SETTLE_WINDOW that ends at end_time."""
    window = (time > end_time - SETTLE_WINDOW) & (time <= end_time)
    if np.count_nonzero(window) < 3:
        raise ModelError(f"no samples to settle on before {end_time * 1e9:.3f} ns")
    return float(np.mean(current[window]))


def shape_from_parameters(parameters):
    """Return a transition's shape from the fit's parameter vector, whose times are in ps."""
    amplitudes = list(parameters[:EDGE_TERMS - 1])
    times = parameters[EDGE_TERMS - 1:2 * EDGE_TERMS - 1]
    widths = parameters[2 * EDGE_TERMS - 1:3 * EDGE_TERMS - 1]
    tail_amplitude, tail = parameters[3 * EDGE_TERMS - 1], parameters[3 * EDGE_TERMS]
    amplitudes.append(1.0 - sum(amplitudes) - tail_amplitude)
    return {"amplitudes": [float(value) for value in amplitudes],
            "times_ps": [float(value) for value in times],
            "widths_ps": [float(value) for value in widths],
            "tail_amplitude": float(tail_amplitude), "tail_ps": float(tail)}


def fit_shape(tau, response, weight):
    """Fit step_shape to one normalised response, trying a few starts, and return the best."""
    half = tau[int(np.argmax(response > 0.5))] * 1e12
    lower = np.concatenate([[-2.0] * (EDGE_TERMS - 1), [half - 500] * EDGE_TERMS,
                            [2] * EDGE_TERMS, [-0.2, 100]])
    upper = np.concatenate([[2.0] * (EDGE_TERMS - 1), [half + 1500] * EDGE_TERMS,
                            [400] * EDGE_TERMS, [0.2, 20000]])
    starts = [
        [0.85, 0.1, -0.05, half, half + 80, half - 50, half + 250, 35, 60, 20, 150, 0.01, 2000],
        [0.9, 0.08, 0.05, half, half + 120, half - 60, half + 60, 30, 40, 25, 30, -0.01, 1000],
        [0.6, 0.35, -0.03, half - 10, half + 30, half - 70, half + 400, 25, 50, 15, 200, 0.02, 3000],
    ]
    best = None
    for start in starts:
        start = np.clip(start, lower + 1e-15, upper - 1e-15)
        result = least_squares(
            lambda parameters: (step_shape(tau, shape_from_parameters(parameters)) - response) * weight,
            start, bounds=(lower, upper), max_nfev=FIT_EVALUATIONS)
        if best is None or result.cost < best.cost:
            best = result
    shape = shape_from_parameters(best.x)
    error = step_shape(tau, shape) - response
    dense = tau < FIT_DENSE
    shape["rms_error"] = float(math.sqrt(np.mean(error[dense] ** 2)))
    shape["max_error"] = float(np.max(np.abs(error[dense])))
    return shape


def fit_transitions(time, current, va, vb):
    """Fit every transition of the transitions run and return the shapes and the pin delay.

    Each response is timed from its own pin crossing and normalised between the settled
    currents before the pins move and before the next transition's pins move.
    """
    _, settled_steps, pulses = transition_plan()
    if time[-1] < transitions_run_end() - UI:
        raise ModelError(f"transitions run ends at {time[-1] * 1e9:.2f} ns, "
                         f"{transitions_run_end() * 1e9:.2f} ns needed")
    boundaries = [T0 + symbol * UI for symbol, _, _ in settled_steps]
    moments = [pin_crossing(time, va, vb, start, end, boundary)
               for (_, start, end), boundary in zip(settled_steps, boundaries)]
    ends = moments[1:] + [boundaries[-1] + HOLD_SYMBOLS * UI]

    tau = np.concatenate([np.arange(FIT_START, FIT_DENSE, DENSE_STEP),
                          np.arange(FIT_DENSE, HOLD_SYMBOLS * UI - 2 * SETTLE_WINDOW, SPARSE_STEP)])
    weight = np.where(tau < FIT_DENSE, 1.0, TAIL_WEIGHT)
    shapes = {}
    for index, (_, start, end) in enumerate(settled_steps):
        before = settled(time, current, moments[index])
        after = settled(time, current, ends[index])
        if (after - before) * (end - start) <= 0:
            raise ModelError(f"transition {start} to {end} moves the current the wrong way "
                             f"({before * 1e3:.3f} to {after * 1e3:.3f} mA)")
        response = (np.interp(moments[index] + tau, time, current) - before) / (after - before)
        shape = fit_shape(tau, response, weight)
        shape["start_ma"], shape["end_ma"] = before * 1e3, after * 1e3
        progress(f"transition {start} to {end}: rms error {shape['rms_error'] * 100:.2f}% "
                 f"of the step, largest {shape['max_error'] * 100:.2f}%")
        shapes[transition_key(start, end)] = shape
    if set(shapes) != {transition_key(start, end) for start, end in TRANSITIONS}:
        raise ModelError("the transitions run does not hold every ordered pair of levels")

    for symbol, pulse, base in pulses:
        shift = fit_pulse_shift(time, current, va, vb, shapes, symbol, pulse, base)
        shapes[transition_key(pulse, base)]["after_one_symbol_ps"] = shift * 1e12
        progress(f"transition {pulse} to {base} after one symbol: {shift * 1e12:+.1f} ps")
    pin_delay = float(np.mean(np.array(moments) - np.array(boundaries)))
    return shapes, pin_delay


def fit_pulse_shift(time, current, va, vb, shapes, symbol, pulse, base):
    """Return the timing shift of the return edge of a one-symbol pulse, in s.

    The current after the pulse is predicted by superposing the settled fits of both edges,
    I = I_k + (I_j - I_k) (g_kj(t - t_1) - g_jk(t - t_2 - shift)), and the shift that best
    matches the run is the fitted term.
    """
    start = T0 + (symbol - 1) * UI
    leave = pin_crossing(time, va, vb, base, pulse, start)
    back = pin_crossing(time, va, vb, pulse, base, start + UI)
    outward, inward = shapes[transition_key(base, pulse)], shapes[transition_key(pulse, base)]
    before = settled(time, current, leave)
    jump = (outward["end_ma"] - outward["start_ma"]) * 1e-3
    window = back + np.arange(FIT_START, FIT_DENSE, DENSE_STEP)
    measured = np.interp(window, time, current)

    def mismatch(shift):
        predicted = before + jump * (step_shape(window - leave, outward)
                                     - step_shape(window - back - shift, inward))
        return float(np.sum((predicted - measured) ** 2))

    result = minimize_scalar(mismatch, bounds=(-SHIFT_LIMIT, SHIFT_LIMIT), method="bounded",
                             options={"xatol": 0.05e-12})
    if abs(abs(result.x) - SHIFT_LIMIT) < 1e-12:
        raise ModelError(f"the return edge of the pulse {base} to {pulse} to {base} moved by "
                         f"{SHIFT_LIMIT * 1e12:.0f} ps or more")
    return float(result.x)


def supply_sensitivity(nominal, moved_vdd, moved_vanode, dvdd, dvanode):
    """Return dI_k/dvdd and dI_k/dvanode in mA/V from levels runs with one supply moved."""
    if dvdd == 0 or dvanode == 0:
        raise ModelError("a supply must move to give a sensitivity")
    return {
        "dlevel_dvdd_ma_per_v": [(moved - base) / dvdd for base, moved in zip(nominal, moved_vdd)],
        "dlevel_dvanode_ma_per_v": [(moved - base) / dvanode
                                    for base, moved in zip(nominal, moved_vanode)],
        "vdd_step_v": dvdd,
        "vanode_step_v": dvanode,
    }


def moved_supply(value, low, high):
    """Return a supply moved by 5% of value toward the farther end of its range, kept inside it."""
    toward_high = (high - value) > (value - low)
    moved = value * (1.05 if toward_high else 0.95)
    return min(max(moved, low), high)


def level_list(figures, names, source):
    """Return the values of names from a bench's printed figures, failing on any missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"no {', '.join(missing)} printed ({source})")
    return [figures[name] for name in names]


def read_levels(folder, names):
    """Return the figures of names that a levels or noise run printed in its log."""
    log = folder / "run.log"
    return level_list(readers.read_printed(log), names, f"see {log}")


def read_transitions(path):
    """Return time, VCSEL current and the pins A and B of the transitions run."""
    try:
        return readers.read_columns(path, TRANSITION_COLUMNS)
    except readers.ReadError as error:
        raise ModelError(str(error)) from error
