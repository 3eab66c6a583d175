import numpy as np

from .checks import check_axis


def _loglog(x, xs, ys):
    """Interpolate ys(xs) at x on log-log axes (a power law between points)."""
    return float(np.exp(np.interp(np.log(x), np.log(xs), np.log(ys))))


def integrated_noise_uvrms(f, density, f_lo=1e3, f_hi=8e3):
    """Integrate a noise density (V/rtHz, as ngspice's inoise_spectrum) over
    f_lo..f_hi and return uVrms.

    The PSD is taken as a power law between samples (exact for white and 1/f
    noise); the band edges are interpolated the same way. The sweep must
    cover the band, with at least two samples inside it.
    """
    f, v = check_axis(f, density, name="frequency", min_points=3)
    if not 0 < f_lo < f_hi:
        raise ValueError("band must satisfy 0 < f_lo < f_hi")
    if np.any(f <= 0):
        raise ValueError("frequency axis must be positive")
    if f[0] > f_lo or f[-1] < f_hi:
        raise ValueError(f"sweep {f[0]:g}..{f[-1]:g} Hz does not cover the "
                         f"band {f_lo:g}..{f_hi:g} Hz")
    v = np.abs(np.asarray(v, dtype=float))
    if np.any(v <= 0):
        raise ValueError("noise density must be positive")
    inside = (f > f_lo) & (f < f_hi)
    if np.count_nonzero(inside) < 2:
        raise ValueError("too few points inside the noise band")
    ff = np.concatenate(([f_lo], f[inside], [f_hi]))
    pp = np.concatenate(([_loglog(f_lo, f, v) ** 2], v[inside] ** 2,
                         [_loglog(f_hi, f, v) ** 2]))
    total = 0.0
    for f1, f2, p1, p2 in zip(ff[:-1], ff[1:], pp[:-1], pp[1:]):
        r = f2 / f1
        a = np.log(p2 / p1) / np.log(r)      # PSD ~ f^a on this segment
        if abs(a + 1) < 1e-9:
            total += p1 * f1 * np.log(r)
        else:
            total += p1 * f1 / (a + 1) * (r ** (a + 1) - 1)
    return float(np.sqrt(total) * 1e6)
