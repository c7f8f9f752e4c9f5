"""Disable and release figures of the VCSEL current."""

import argparse
import os
import pathlib
import sys

import numpy as np

from blue_ladder.readers import ReadError, read_columns

WAVEFORM = "disable.txt"
COLUMNS = ("time", "ivcsel", "vtx", "ven", "vcasc", "ivdd")

# The bench's 100 uA reference is drawn from the same vdd source, so it is taken out of the
# disabled supply current.
REFERENCE_A = 100e-6
SETTLE_WINDOW = 1.5e-6
DISABLED_WINDOW = 0.5e-6
LEVEL_BAND = 0.05
DRIFT_LIMIT = 0.0025
OFF_CURRENT = 1e-3


class DisableError(Exception):
    pass


def progress(message):
    print(f"disable: {message}", file=sys.stderr)


def crossings(time, signal, threshold, rising):
    """Return the times at which a signal crosses a threshold in one direction, interpolated."""
    above = signal > threshold
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, signal, start, stop):
    """Return the time average of a signal over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise DisableError(f"fewer than two samples from {start:.3g} to {stop:.3g} s")
    span, values = time[inside], signal[inside]
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span))
    return area / (span[-1] - span[0])


def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def figures(time, ivcsel, vtx, ven, vcasc, ivdd):
    """Return the disable figures of one run.

    The pin is expected to fall (first release), rise (assertion) and fall again (second release).
    The level is the mean over the last 1.5 us before the assertion and before the end, and the
    two must agree within 0.25 %.
    """
    pin_high = 0.5 * vtx.max()
    falls = crossings(time, vtx, pin_high, rising=False)
    rises = crossings(time, vtx, pin_high, rising=True)
    if len(falls) != 2 or len(rises) != 1 or not falls[0] < rises[0] < falls[1]:
        raise DisableError(f"tx_disable should fall, rise and fall once more; it fell {len(falls)} "
                           f"and rose {len(rises)} times")
    first_release, assertion, release = falls[0], rises[0], falls[1]

    before = window_mean(time, ivcsel, assertion - SETTLE_WINDOW, assertion)
    level = window_mean(time, ivcsel, time[-1] - SETTLE_WINDOW, time[-1])
    if level <= 0 or abs(level - before) > DRIFT_LIMIT * level:
        raise DisableError(f"not settled: {1e3 * before:.4g} mA before the assertion and "
                           f"{1e3 * level:.4g} mA at the end")

    # peak after either release over the settled level
    peak = ivcsel[time > first_release].max()

    # second release until the current stays within 5 % of the level
    outside = (np.abs(ivcsel - level) > LEVEL_BAND * level) & (time > release)
    if not outside.any():
        raise DisableError("the current never leaves the band after the release")
    on_time = time[outside][-1] - release

    # assertion until the current is under 1 mA
    off = crossings(time, ivcsel, OFF_CURRENT, rising=False)
    off = off[(off > assertion) & (off < release)]
    if not len(off):
        raise DisableError("the current does not fall under 1 mA while disabled")

    # hold releases from the internal enable, and vcasc at each against its settled value
    enable_high = 0.5 * ven.max()
    releases = crossings(time, ven, enable_high, rising=True)
    if len(releases) != 2:
        raise DisableError(f"the hold released {len(releases)} times, expected 2")
    vcasc_settled = window_mean(time, vcasc, time[-1] - SETTLE_WINDOW, time[-1])
    vcasc_error = max(abs(value_at(time, vcasc, instant) - vcasc_settled) for instant in releases)

    disabled_vcsel = window_mean(time, ivcsel, release - DISABLED_WINDOW, release)
    disabled_vdd = window_mean(time, ivdd, release - DISABLED_WINDOW, release) - REFERENCE_A
    if disabled_vdd < 0:
        raise DisableError(f"the vdd current while disabled, {1e6 * (disabled_vdd + REFERENCE_A):.4g} uA, "
                           f"is under the bench's {1e6 * REFERENCE_A:.4g} uA reference")
    return {
        "level_ma": 1e3 * level,
        "release_peak_ratio": peak / level,
        "on_time_us": 1e6 * on_time,
        "off_time_us": 1e6 * (off[0] - assertion),
        "disabled_vcsel_ua": 1e6 * abs(disabled_vcsel),
        "disabled_vdd_ua": 1e6 * disabled_vdd,
        "vcasc_release_mv": 1e3 * vcasc_error,
        "hold_release_us": 1e6 * (releases[0] - first_release),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        progress(f"reading {folder / WAVEFORM}")
        results = figures(*read_columns(folder / WAVEFORM, COLUMNS))
    except (ReadError, DisableError) as error:
        print(f"disable: FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
