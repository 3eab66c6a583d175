import numpy as np
from scipy.interpolate import CubicSpline

from .checks import check_axis


def thd_dbc(t, v, f0, harmonics=5, settle=0.0, samples_per_period=256):
    """THD in dBc from harmonics 2..`harmonics` of f0.

    Takes the last whole number of periods after `settle` seconds (at least
    4), resamples them uniformly (cubic spline), and reads the FFT bins of
    the harmonics. Returns (thd_dbc, {k: dBc of harmonic k}).
    """
    if f0 <= 0:
        raise ValueError("fundamental frequency must be positive")
    if harmonics < 2:
        raise ValueError("at least harmonic 2 is needed")
    if samples_per_period <= 2 * harmonics:
        raise ValueError("samples_per_period too low for the harmonics asked")
    t, v = check_axis(t, v, name="time", min_points=8)
    v = np.asarray(v, dtype=float)
    t_start = max(settle, t[0])
    n_per = int(np.floor((t[-1] - t_start) * f0 * (1 + 1e-12)))
    if n_per < 4:
        raise ValueError(f"{n_per} whole periods after the settling time, "
                         f"at least 4 needed")
    t0 = t[-1] - n_per / f0
    used = np.count_nonzero(t >= t0)
    if used < 4 * harmonics * n_per:
        raise ValueError(f"too few points: {used} samples for {n_per} periods "
                         f"do not resolve harmonic {harmonics}")
    n = n_per * samples_per_period
    tu = t0 + np.arange(n) * (n_per / f0) / n
    lo = max(np.searchsorted(t, t0) - 3, 0)
    vu = CubicSpline(t[lo:], v[lo:])(tu)
    spec = np.abs(np.fft.rfft(vu - vu.mean())) * 2 / n
    a1 = spec[n_per]
    if a1 == 0:
        raise ValueError("no fundamental in the record")
    hd = {k: float(20 * np.log10(max(spec[k * n_per], 1e-300) / a1))
          for k in range(2, harmonics + 1)}
    p = sum(spec[k * n_per] ** 2 for k in range(2, harmonics + 1))
    return float(10 * np.log10(max(p, 1e-300) / a1 ** 2)), hd
