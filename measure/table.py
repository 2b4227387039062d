"""Reading of ngspice wrdata files and edge finding."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_file(path):
    """A file of the run: post scripts start in the project's root, so a relative name is taken
    in SIGNOFF_DIR where that is set."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_words(path):
    """The non-blank lines of a run file, split into words, and the path that was read."""
    path = run_file(path)
    try:
        with open(path) as handle:
            return path, [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error


def read_table(path, columns):
    """Return (names, data) of a wrdata file written with wr_singlescale and wr_vecnames."""
    path, lines = read_words(path)
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if len(names) != columns:
        raise MeasureError(f"{path}: header has {len(names)} columns, expected {columns}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if data.ndim != 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: first column is not monotonic")
    return names, data


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    x0, x1 = signal[index], signal[index + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)


def calibration_window(time, rst_n, cal, half):
    """(release, end): the first rise of rst_n, and the first fall of cal after it."""
    release = crossings(time, rst_n, half, +1)
    if len(release) == 0:
        raise MeasureError("rst_n never rises")
    release = release[0]
    done = crossings(time, cal, half, -1)
    done = done[done > release]
    if len(done) == 0:
        raise MeasureError("cal never falls after reset release")
    return release, done[0]


def read_columns(path, columns):
    """read_table of a record that must hold time and then exactly the named columns."""
    names, data = read_table(path, 1 + len(columns))
    if tuple(names[1:]) != tuple(columns):
        raise MeasureError(f"{path}: columns {names[1:]}, expected {list(columns)}")
    return data


def supply_from_env(value=None):
    """The corner's supply from SIGNOFF_VDD unless given."""
    if value is not None:
        return float(value)
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set and no --vdd was given")
    return float(text)


def run(main):
    """Call main(), turning a MeasureError into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
