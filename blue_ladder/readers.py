"""Readers of the files that runs write."""

import pathlib
import re

import numpy as np

PRINTED = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")


class ReadError(Exception):
    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")
        self.path, self.message = path, message


def read_columns(path, names):
    """Return the columns of a wrdata file with a header line, failing on anything else."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadError(path, "the run wrote no waveform")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise ReadError(path, f"unparsable waveform ({error})") from error
    header = path.read_text().split("\n", 1)[0].split()
    if tuple(header) != tuple(names) or data.ndim != 2 or data.shape[1] != len(names):
        raise ReadError(path, f"columns {' '.join(header)!r}, expected {' '.join(names)!r}")
    if not np.all(np.isfinite(data)):
        raise ReadError(path, "non-finite values")
    return data.T


def read_printed(path, strict=False):
    """Return the 'name = number' lines of a run's log.

    A printed name whose value is not a number is skipped, or fails the read when strict.
    """
    figures = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = PRINTED.fullmatch(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            if strict:
                raise ReadError(path, f"{line.strip()!r} is not a number") from None
    return figures
