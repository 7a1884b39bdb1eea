"""Measurements on simulation results."""

import numpy as np


class MeasureError(Exception):
    pass


def load_rows(path, min_rows, min_columns, expected):
    """Rows of numbers from an ngspice wrdata file, with at least the given shape."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < min_rows or data.shape[1] < min_columns:
        raise MeasureError(f"{path}: expected {expected}, got shape {data.shape}")
    return data
