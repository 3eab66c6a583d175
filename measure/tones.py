import numpy as np
from scipy.interpolate import CubicSpline

from .checks import check_axis


def tone_amplitudes(t, v, freqs, settle=0.0, samples_per_period=64):
    """Peak amplitude of each frequency in `freqs` (Hz) in the record (t, v).

    The tones must share a base frequency fb (their greatest common
    divisor, in whole hertz): the record is cut to the last whole number of
    periods of fb after `settle` seconds (at least 2), resampled uniformly
    (cubic spline, samples_per_period points a period of the highest tone)
    and Fourier-analysed, so each tone falls on its own bin with no leakage.
    Returns {f: amplitude}.
    """
    freqs = [float(f) for f in freqs]
    if not freqs or any(f <= 0 or f != round(f) for f in freqs):
        raise ValueError("tone frequencies must be positive whole hertz")
    t, v = check_axis(t, v, name="time", min_points=8)
    v = np.asarray(v, dtype=float)
    fb = float(np.gcd.reduce([int(f) for f in freqs]))
    t_start = max(settle, t[0])
    n_per = int(np.floor((t[-1] - t_start) * fb * (1 + 1e-12)))
    if n_per < 2:
        raise ValueError(f"{n_per} whole periods of {fb:g} Hz after the settling time, at least 2 needed")
    span = n_per / fb
    t0 = t[-1] - span
    fmax = max(freqs)
    used = np.count_nonzero(t >= t0)
    if used < 8 * fmax * span:
        raise ValueError(f"too few points: {used} samples do not resolve {fmax:g} Hz over {span:g} s")
    n = int(np.ceil(samples_per_period * fmax * span))
    tu = t0 + np.arange(n) * span / n
    lo = max(np.searchsorted(t, t0) - 3, 0)
    vu = CubicSpline(t[lo:], v[lo:])(tu)
    spec = np.fft.rfft(vu - vu.mean()) * 2 / n
    return {f: float(abs(spec[int(round(f * span))])) for f in freqs}
