"""Reading ngspice wrdata tables."""
import pathlib

import numpy as np


class WaveformError(Exception):
    pass


def read_table(path, columns, error=WaveformError):
    """All columns of a wrdata file with at least `columns` columns, 10 rows and a rising first column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as reason:
        raise error(f"{path}: not a table of numbers ({reason})") from None
    if data.shape[1] < columns or len(data) < 10:
        raise error(f"{path}: needs at least 10 rows of {columns} columns")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: holds non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: the first column does not rise")
    return data


def read(path):
    """Time and value of a wrdata file of one real vector."""
    data = read_table(path, 2)
    return data[:, 0], data[:, 1]
