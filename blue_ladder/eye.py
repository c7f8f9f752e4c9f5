"""PAM-4 eye measurement of the VCSEL current."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from blue_ladder.stimulus import SYMBOLS, T0, UI, symbol_levels

HEADER = ("time", "ivcsel", "ivdd", "ivanode")
POINTS_PER_UI = 400
WARM_UP = 10e-9
MIN_SYMBOLS = 100
MAX_LATENCY_UI = 5
MIN_CORRELATION = 0.7
EYE_NAMES = ("eye_lower_ui", "eye_middle_ui", "eye_upper_ui")


class EyeError(Exception):
    pass


def progress(message):
    print(f"eye: {message}", file=sys.stderr)


def read_waveform(path):
    """Return time, ivcsel, ivdd and ivanode from an ngspice wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise EyeError(f"{path}: no such waveform file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EyeError(f"{path}: cannot read waveform ({error})") from error

    # skip comment lines that the test generator writes
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise EyeError(f"{path}: waveform file is empty")

    header = tuple(lines[0][1].lower().split())
    if header != HEADER:
        raise EyeError(f"{path}: header {' '.join(header)!r} is not {' '.join(HEADER)!r}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(HEADER):
            raise EyeError(f"{path}:{number}: expected {len(HEADER)} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise EyeError(f"{path}:{number}: unparsable number ({error})") from error
    if len(rows) < 2:
        raise EyeError(f"{path}: waveform has {len(rows)} data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise EyeError(f"{path}: non-finite value in data row {bad + 1}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise EyeError(f"{path}: time goes backwards")
    if time[0] > T0:
        raise EyeError(f"{path}: waveform starts at {time[0]:.3e} s, after the first symbol")
    progress(f"read {len(rows)} points to {time[-1] * 1e9:.2f} ns from {path}")
    return time, data[:, 1], data[:, 2], data[:, 3]


def widest_run(mask):
    """Return the length and first index of the longest run of True in mask."""
    padded = np.concatenate(([0], mask.astype(np.int8), [0]))
    edges = np.flatnonzero(np.diff(padded))
    if edges.size == 0:
        return 0, 0
    starts, stops = edges[0::2], edges[1::2]
    best = int(np.argmax(stops - starts))
    return int(stops[best] - starts[best]), int(starts[best])


def find_latency(current, ideal, first, stop, max_shift):
    """Return the grid shift of best Pearson correlation and its coefficient."""
    reference = ideal[first:stop] - ideal[first:stop].mean()
    reference_norm = math.sqrt(float(np.dot(reference, reference)))
    length = stop - first
    cumulative = np.concatenate(([0.0], np.cumsum(current)))
    cumulative_square = np.concatenate(([0.0], np.cumsum(current * current)))
    best_shift, best_coefficient = 0, -np.inf
    for shift in range(max_shift + 1):
        window = current[first + shift:stop + shift]
        total = cumulative[stop + shift] - cumulative[first + shift]
        square = cumulative_square[stop + shift] - cumulative_square[first + shift]
        variance = square - total * total / length
        if variance <= 0:
            continue
        coefficient = float(np.dot(window, reference)) / (math.sqrt(variance) * reference_norm)
        if coefficient > best_coefficient:
            best_shift, best_coefficient = shift, coefficient
    return best_shift, best_coefficient


def measure_current(time, current, sent=None, ui=UI, t0=T0, points_per_ui=POINTS_PER_UI,
                    pattern="PRBS7"):
    """Return the levels, eyes and decoding of a PAM-4 current sent as the level sequence sent.

    Symbol n of sent starts at t0 + n * ui at the inputs. The default is the PRBS7 run.
    """
    if sent is None:
        sent = symbol_levels(SYMBOLS)
    sent = np.asarray(sent)
    step = ui / points_per_ui

    # resample onto a grid aligned to the symbol starts
    count = int(math.floor((time[-1] - t0) / step + 1e-6)) + 1
    grid = t0 + step * np.arange(count)
    samples = np.interp(grid, time, current)

    # choose whole symbols after warm-up with room for the latency search
    max_shift = MAX_LATENCY_UI * points_per_ui
    first_symbol = int(math.ceil((WARM_UP - t0) / ui - 1e-9))
    stop_symbol = min(len(sent) - 2, (count - max_shift - 2 * points_per_ui) // points_per_ui)
    symbols = stop_symbol - first_symbol
    if symbols < MIN_SYMBOLS:
        raise EyeError(f"waveform truncated: {max(symbols, 0)} whole symbols after warm-up and "
                       f"latency range, {MIN_SYMBOLS} needed (run ends at {time[-1] * 1e9:.2f} ns)")

    # correlate with the sent level sequence
    ideal = np.repeat(sent.astype(float), points_per_ui)
    shift, coefficient = find_latency(samples, ideal, first_symbol * points_per_ui,
                                      stop_symbol * points_per_ui, max_shift)
    progress(f"latency {shift * step * 1e12:.0f} ps, correlation {coefficient:.3f}")
    if coefficient < MIN_CORRELATION:
        raise EyeError(f"waveform does not follow the {pattern} level sequence: best correlation "
                       f"{coefficient:.3f} within {MAX_LATENCY_UI} UI, {MIN_CORRELATION} needed")

    # fold from half a UI before to 1.5 UI after each correlation slot start
    # so that an eye straddling the slot edge is not cut
    window = sent[first_symbol:stop_symbol]
    margin = points_per_ui // 2
    starts = np.arange(first_symbol, stop_symbol) * points_per_ui + shift - margin
    folded = samples[starts[:, None] + np.arange(2 * points_per_ui)[None, :]]
    progress(f"{symbols} symbols measured from {grid[starts[0] + margin] * 1e9:.2f} ns")

    # take each level across the boundary of two equal symbols
    quarter = points_per_ui // 4
    settled = []
    for level in range(4):
        pairs = (window[:-1] == level) & (window[1:] == level)
        if not np.any(pairs):
            raise EyeError(f"no two consecutive symbols at level {level} in the window")
        boundary = margin + points_per_ui
        region = folded[:-1][pairs, boundary - quarter:boundary + quarter]
        settled.append(float(np.median(region)))

    # scan each eye at its mid threshold
    thresholds = [(settled[eye] + settled[eye + 1]) / 2 for eye in range(3)]
    openings = []
    for eye, threshold in enumerate(thresholds):
        upper_ok = np.all(folded[window > eye] > threshold, axis=0)
        lower_ok = np.all(folded[window <= eye] < threshold, axis=0)
        width, _ = widest_run(upper_ok & lower_ok)
        openings.append(min(width / points_per_ui, 1.0))

    # decode at the centre of the widest phase range with fewest errors
    decoded = sum((folded > threshold).astype(np.int8) for threshold in thresholds)
    errors = np.count_nonzero(decoded != window[:, None], axis=0)
    width, start = widest_run(errors == errors.min())
    decision = start + width // 2
    progress(f"decision phase {(decision - margin) / points_per_ui:.3f} UI into the correlation slot")

    figures = {f"l{level}_ma": settled[level] * 1e3 for level in range(4)}
    figures.update(zip(EYE_NAMES, openings))
    figures["symbol_errors"] = int(errors[decision])
    figures["latency_ps"] = shift * step * 1e12
    figures["correlation"] = coefficient
    figures["window"] = (grid[starts[0] + margin], grid[starts[-1] + margin] + ui)
    figures["folded"], figures["margin"] = folded, margin
    return figures


def measure(time, ivcsel, ivdd, ivanode, vdd):
    """Return the eye figures of one PRBS7 run as a dict."""
    figures = measure_current(time, ivcsel)

    # average supply currents over the measured symbols
    first, last = figures.pop("window")
    grid = np.arange(first, last, UI / POINTS_PER_UI)
    mean_ivdd = float(np.mean(np.interp(grid, time, ivdd)))
    mean_ivanode = float(np.mean(np.interp(grid, time, ivanode)))
    if mean_ivdd <= 0 or mean_ivanode <= 0:
        raise EyeError(f"supply currents must be drawn as positive: mean ivdd {mean_ivdd:.4e} A, "
                       f"mean ivanode {mean_ivanode:.4e} A")

    figures["p18_mw"] = vdd * mean_ivdd * 1e3
    figures["i33_ma"] = mean_ivanode * 1e3
    return figures


def format_figures(figures):
    lines = [f"l{level}_ma = {figures[f'l{level}_ma']:.4f}" for level in range(4)]
    lines += [f"{name} = {figures[name]:.4f}" for name in EYE_NAMES]
    lines.append(f"symbol_errors = {figures['symbol_errors']}")
    lines.append(f"p18_mw = {figures['p18_mw']:.3f}")
    lines.append(f"i33_ma = {figures['i33_ma']:.3f}")
    return "\n".join(lines)


def supply_voltage(given):
    text = given if given is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise EyeError("SIGNOFF_VDD is not set and no --vdd was given")
    try:
        vdd = float(text)
    except ValueError as error:
        raise EyeError(f"supply voltage {text!r} is not a number") from error
    if not 0.5 < vdd < 5:
        raise EyeError(f"supply voltage {vdd} V is out of range")
    return vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blue_ladder.eye")
    parser.add_argument("waveform", nargs="?", help="wrdata file (default $SIGNOFF_DIR/prbs.txt)")
    parser.add_argument("--vdd", help="1.8 V supply value in V (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    path = arguments.waveform or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "prbs.txt")
    try:
        vdd = supply_voltage(arguments.vdd)
        figures = measure(*read_waveform(path), vdd)
    except EyeError as error:
        print(f"eye: FAILED: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
