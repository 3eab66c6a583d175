import numpy as np

from .checks import check_axis


def mag_db(h):
    """20 log10 |h| of complex (or real) transfer data."""
    h = np.abs(np.asarray(h))
    if np.any(h == 0):
        raise ValueError("zero magnitude: no finite dB value")
    return 20 * np.log10(h)


def _prep(f, m, min_points=4):
    f, m = check_axis(f, m, name="frequency", min_points=min_points)
    if np.any(f <= 0):
        raise ValueError("frequency axis must be positive")
    return f, np.asarray(m, dtype=float)


def _at(f, m, fx):
    if fx < f[0] or fx > f[-1]:
        raise ValueError(f"no data at {fx:g} Hz (sweep {f[0]:g}..{f[-1]:g} Hz)")
    return float(np.interp(np.log(fx), np.log(f), m))


def gain_at_db(f, m, f0=2e3):
    """Gain in dB at f0 (2 kHz)."""
    f, m = _prep(f, m)
    return _at(f, m, f0)


def _band(f, m, f1, f2):
    inside = (f > f1) & (f < f2)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"too few points in {f1:g}..{f2:g} Hz")
    return np.concatenate(([_at(f, m, f1)], m[inside], [_at(f, m, f2)]))


def ripple_db(f, m, f1=500.0, f2=7e3):
    """Passband ripple, max - min in dB over f1..f2 (0.5 to 7 kHz)."""
    f, m = _prep(f, m)
    b = _band(f, m, f1, f2)
    return float(b.max() - b.min())


def attenuation_db(f, m, f_ref=2e3, f_stop=20e3, f_end_min=100e3):
    """gain(f_ref) - max gain from f_stop to the sweep's end, which must
    reach f_end_min (100 kHz)."""
    f, m = _prep(f, m)
    if f[-1] < f_end_min:
        raise ValueError(f"sweep ends at {f[-1]:g} Hz, below {f_end_min:g} Hz")
    g = _at(f, m, f_ref)
    b = _band(f, m, f_stop, f[-1])
    return float(g - b.max())


def f3db_hz(f, m, f_ref=2e3, drop=3.0):
    """First frequency above f_ref where the gain falls `drop` dB below the
    gain at f_ref (the -3 dB frequency re the 2 kHz gain)."""
    f, m = _prep(f, m)
    level = _at(f, m, f_ref) - drop
    above = np.nonzero(f > f_ref)[0]
    if above.size == 0:
        raise ValueError("no data above the reference frequency")
    lf = np.concatenate(([np.log(f_ref)], np.log(f[above])))
    mm = np.concatenate(([level + drop], m[above]))
    below = np.nonzero(mm < level)[0]
    if below.size == 0:
        raise ValueError(f"no -{drop:g} dB point: the gain never falls "
                         f"{drop:g} dB below its value at {f_ref:g} Hz")
    k = below[0]
    x = lf[k - 1] + (level - mm[k - 1]) * (lf[k] - lf[k - 1]) / (mm[k] - mm[k - 1])
    return float(np.exp(x))


def notch_frequencies_hz(f, m, f_min=10e3, count=2):
    """The `count` deepest local minima above f_min, in increasing frequency;
    each is refined by a parabola through three points in log f."""
    f, m = _prep(f, m)
    lf = np.log(f)
    idx = [i for i in range(1, len(f) - 1)
           if f[i] > f_min and m[i] < m[i - 1] and m[i] <= m[i + 1]]
    if len(idx) < count:
        raise ValueError(f"{len(idx)} local minima above {f_min:g} Hz, "
                         f"{count} needed")
    idx = sorted(idx, key=lambda i: m[i])[:count]
    out = []
    for i in sorted(idx):
        x0, x1, x2 = lf[i - 1:i + 2]
        y0, y1, y2 = m[i - 1:i + 2]
        den = (x0 - x1) * (x0 - x2) * (x1 - x2)
        a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
        b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
        xv = -b / (2 * a) if a > 0 else x1
        out.append(float(np.exp(min(max(xv, x0), x2))))
    return out
