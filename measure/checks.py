import numpy as np


def check_axis(x, y=None, name="x", min_points=2):
    """Return (x, y) as float arrays after checking them.

    x must be one-dimensional, finite and strictly increasing (no repeated
    point) with at least min_points samples; y, if given, must be finite
    and as long as x.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"{name} axis must be one-dimensional")
    if x.size < min_points:
        raise ValueError(f"too few points: {x.size} on the {name} axis, "
                         f"at least {min_points} needed")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} axis holds a NaN or an infinity")
    d = np.diff(x)
    if np.any(d == 0):
        raise ValueError(f"{name} axis has a repeated point")
    if np.any(d < 0):
        raise ValueError(f"{name} axis is not sorted (not increasing)")
    if y is None:
        return x, None
    y = np.asarray(y)
    if y.shape != x.shape:
        raise ValueError(f"data has {y.size} points against {x.size} "
                         f"on the {name} axis")
    if not np.all(np.isfinite(y)):
        raise ValueError("data holds a NaN or an infinity")
    return x, y
