"""Reading ngspice wrdata files."""

import numpy as np


class MeasureError(Exception):
    pass


def read(path, names):
    """The sweep or time axis and one column per name, from a wrdata file of len(names) vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path}: expected {len(names)} vectors in {2 * len(names)} columns, found {table.shape[1]} columns and {table.shape[0]} rows")
    axis = table[:, 0]
    if not np.all(table[:, 0::2] == axis[:, None]):
        raise MeasureError(f"{path}: the vectors do not share one axis")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return axis, {name: table[:, 1 + 2 * index] for index, name in enumerate(names)}
