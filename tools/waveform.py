import warnings
from pathlib import Path

import numpy as np

from .measure_error import MeasureError


def read_wrdata(path, vectors=None):
    """Read an ngspice wrdata file into a dict of numpy arrays keyed by vector name.

    The file must be written with wr_singlescale and wr_vecnames set, so it holds
    one header line of names and then one row per time point. The first column is
    the scale (time) and must not decrease. Rows that repeat the previous time are
    dropped but for the last of them. If vectors is given, every
    name in it must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such wrdata file")

    # header check
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: file is empty")
    with path.open() as handle:
        names = handle.readline().split()
    if not names:
        raise MeasureError(f"{path}: first line is blank, not a header of vector names")
    if not _is_header(names):
        raise MeasureError(f"{path}: first line is not a header of vector names "
                           "(write it with set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header "
                           "(write it with set wr_singlescale)")

    # data rows, scanned line by line only to report a parse failure
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        _report_bad_line(path, len(names))
        raise MeasureError(f"{path}: data rows cannot be read") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: data has {data.shape[1]} columns, "
                           f"header has {len(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value in data")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        first = int(np.argmax(steps < 0)) + 3  # first row is line 2
        raise MeasureError(f"{path}: {names[0]} does not increase at line {first}")

    # ngspice repeats a time point at each event breakpoint of a mixed-mode run, so of
    # rows with equal time only the last, which holds the solution after the event, is kept
    keep = np.append(steps > 0, True)
    data = data[keep]
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two distinct time points")

    # requested vectors
    if vectors is not None:
        missing = [name for name in vectors if name not in names]
        if missing:
            raise MeasureError(f"{path}: vector {', '.join(missing)} not in file "
                               f"(has {', '.join(names)})")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _is_header(fields):
    for field in fields:
        try:
            float(field)
        except ValueError:
            continue
        return False
    return True


def _report_bad_line(path, columns):
    with path.open() as handle:
        next(handle)
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}: line {number} has {len(fields)} columns, "
                                   f"header has {columns}")
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}: line {number} holds a value that is not a "
                                       f"number ({field})") from None
