"""Reading ngspice wrdata tables."""
import pathlib

import numpy as np


class WaveformError(Exception):
    pass


def read(path, columns=2):
    """Time and value columns of a wrdata file of one real vector (or the first of several)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] < columns or len(data) < 10:
        raise WaveformError(f"{path}: needs at least 10 rows of {columns} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: the first column does not rise")
    return data[:, 0], data[:, 1]
