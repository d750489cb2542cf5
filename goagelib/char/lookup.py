# Table lookup as a timing tool reads it

import numpy as np


def interpolate(indexes, rows, point):
    """Linear or bilinear value of a table at a point inside its index.

    `indexes` holds one or two index vectors and `rows` the table, one row
    for a one-index table. A point outside an index raises ValueError, since
    no value is ever extrapolated.
    """
    rows = np.asarray(rows, dtype=float)

    # find each axis's interval and the share of the way into it
    weights = []
    for index, value in zip(indexes, point):
        if not index[0] <= value <= index[-1]:
            raise ValueError(f"point {value:.6g} lies outside the index {index[0]:.6g} to {index[-1]:.6g}")
        lower = min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)
        weights.append((lower, (value - index[lower]) / (index[lower + 1] - index[lower])))

    # weigh the two or four values around the point
    if len(weights) == 1:
        [(column, across)] = weights
        return float((1 - across) * rows[0, column] + across * rows[0, column + 1])
    (row, across), (column, up) = weights
    return float((1 - across) * (1 - up) * rows[row, column] + across * (1 - up) * rows[row + 1, column]
                 + (1 - across) * up * rows[row, column + 1] + across * up * rows[row + 1, column + 1])
