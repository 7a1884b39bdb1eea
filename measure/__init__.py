"""Measurements on simulation results."""

import os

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


def load_headed(path):
    """Header names and rows of numbers from an ngspice wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing, no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})") from None
    return header, rows
