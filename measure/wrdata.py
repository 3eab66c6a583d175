import numpy as np

from .checks import check_axis


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, complex_data=False, single_scale=False):
    """Return (x, [y0, y1, ...]) from a wrdata file.

    complex_data: the vectors are complex (re, im columns); the arrays
    returned are complex. single_scale: the file was written with
    wr_singlescale. The scale is checked as every axis is.
    """
    with open(path) as fh:
        lines = [ln.split() for ln in fh
                 if ln.strip() and not ln.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no data")
    if not _is_number(lines[0][0]):
        lines = lines[1:]           # wr_vecnames header
    if not lines:
        raise ValueError(f"{path}: a header and no data")
    ncol = len(lines[0])
    if any(len(ln) != ncol for ln in lines):
        raise ValueError(f"{path}: rows of unequal length")
    try:
        a = np.array(lines, dtype=float)
    except ValueError as exc:
        raise ValueError(f"{path}: a field is not a number ({exc})") from None
    per = 2 if complex_data else 1
    if single_scale:
        if (ncol - 1) % per or ncol < 1 + per:
            raise ValueError(f"{path}: {ncol} columns do not fit one scale "
                             f"and {'re/im pairs' if complex_data else 'values'}")
        x = a[:, 0]
        body = a[:, 1:]
    else:
        group = 1 + per
        if ncol % group:
            raise ValueError(f"{path}: {ncol} columns are not "
                             f"{'x re im triples' if complex_data else 'x y pairs'}")
        x = a[:, 0]
        for k in range(1, ncol // group):
            if not np.array_equal(a[:, k * group], x):
                raise ValueError(f"{path}: vector {k} has another scale")
        body = np.delete(a, np.arange(0, ncol, group), axis=1)
    if complex_data:
        ys = [body[:, 2 * k] + 1j * body[:, 2 * k + 1]
              for k in range(body.shape[1] // 2)]
    else:
        ys = [body[:, k] for k in range(body.shape[1])]
    for y in ys:
        check_axis(x, y, name="scale")
    return x, ys
