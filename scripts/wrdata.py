"""Reader of ngspice wrdata records"""

import os

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """The header's names and the rows of numbers below it."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}")
    return header, data


def load(path, needed, scale="time", least_rows=100):
    """Read a record written with wr_singlescale and wr_vecnames into named columns."""
    header, data = read_table(path)
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: header must start with {scale}")
    if data.shape[0] < max(least_rows, 1):
        raise MeasureError(f"{path}: only {data.shape[0]} rows")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns, header has {len(header)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a finite number")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in needed if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns[scale]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return columns
