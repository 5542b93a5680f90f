"""Reading the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_wrdata(path, names):
    """The scale under 'x' and each named vector, as a dict of arrays.

    The header line must name the scale and then exactly the vectors asked for, in order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise MeasureError(f"{path} holds {' '.join(header[1:]) or 'no names'}, not {' '.join(names)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric table: {error}") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected at least 3 rows of {len(header)} numbers")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinity")
    columns = {"x": data[:, 0]}
    columns.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return columns
