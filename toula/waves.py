"""Reading the tables that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_wrdata(path, names):
    """Columns of a wrdata file as a dict: the scale under 'x', then each named vector.

    wrdata writes a scale and value column for every vector; the scales must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric table: {error}") from None
    if data.shape[0] < 3:
        raise MeasureError(f"{path} holds {data.shape[0]} rows")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, not the {2 * len(names)} of {', '.join(names)}")
    scale = data[:, 0]
    for index in range(1, len(names)):
        if not np.allclose(data[:, 2 * index], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the scale of {names[index]} differs from the first")
    columns = {"x": scale}
    columns.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return columns
