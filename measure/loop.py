import numpy as np

from .checks import check_axis


def _first_crossing(f, t):
    """Checked arrays and the first crossing of |T| through 1: (f, t, mag,
    k, log of the crossing frequency), k the first point under 1,
    interpolated on log |T| against log f. Refuses a loop whose gain is
    under 1 at the lowest frequency, or never falls through 1."""
    f, t = check_axis(f, t, name="frequency", min_points=4)
    t = np.asarray(t, dtype=complex)
    mag = np.abs(t)
    if mag[0] <= 1:
        raise ValueError(f"loop gain {mag[0]:.3g} at {f[0]:g} Hz: under 1, no loop to judge")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise ValueError(f"loop gain never falls through 1 up to {f[-1]:g} Hz")
    k = below[0]
    x = np.log(f[k - 1:k + 1])
    y = np.log(mag[k - 1:k + 1])
    return f, t, mag, k, float(np.interp(0.0, y[::-1], x[::-1]))


def unity_gain_hz(f, t):
    """Frequency where |T| first falls through 1 (refusals as
    phase_margin_deg's)."""
    return float(np.exp(_first_crossing(f, t)[4]))


def phase_margin_deg(f, t):
    """Phase margin of the loop gain T(f) (complex; the loop is broken so
    that negative feedback reads as T > 0): 180 deg plus the phase of T
    where |T| first falls through 1, the phase followed continuously from
    the lowest frequency, where it is taken in (-360, 0] deg.

    A loop whose open-loop gain has a real right-half-plane pole (T negative
    at the lowest frequency, rising in phase towards -90 deg) then reads its
    true margin, and one that is positive feedback with a left-half-plane
    pole (T negative, falling in phase) reads negative. Refuses a loop whose
    gain is under 1 at the lowest frequency, or never falls through 1."""
    f, t, mag, k, fx = _first_crossing(f, t)
    phase = np.degrees(np.unwrap(np.angle(t[:k + 1])))
    start = phase[0] % 360.0
    phase += (start - 360.0 if start > 0 else 0.0) - phase[0]
    ph = np.interp(fx, np.log(f[k - 1:k + 1]), phase[k - 1:k + 1])
    return float(180.0 + ph)


def double_injection(tv, ti):
    """Loop gain from Middlebrook's double injection, one place for every
    bench that breaks a loop:

        T = (Tv*Ti - 1) / (Tv + Ti + 2)

    with Tv = -v_y/v_x from the series voltage injection and Ti = +i_y/i_x
    from the shunt current injection (architecture, Closing the corners;
    design review R2-1). x is the amplifier's input side of the break, y the
    feedback side. Exact for any impedance on either side."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise ValueError(f"Tv has {tv.size} points against {ti.size} for Ti")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("Tv or Ti holds a NaN or an infinity")
    den = tv + ti + 2
    if np.any(den == 0):
        raise ValueError("Tv + Ti + 2 is zero: the two injections do not describe one loop")
    return (tv * ti - 1) / den


def injection_ratios(vx, vy, iy, i_inj=1.0):
    """Tv and Ti from the probe's readings: vx, vy the voltages on the
    amplifier's and the feedback side during the series voltage injection;
    iy the part of the shunt current i_inj (injected at x) that flows into
    the feedback side, so that i_x = i_inj - iy flows into the amplifier."""
    vx = np.asarray(vx, dtype=complex)
    vy = np.asarray(vy, dtype=complex)
    iy = np.asarray(iy, dtype=complex)
    if np.any(vx == 0) or np.any(iy == i_inj):
        raise ValueError("no signal on the amplifier's side of the break")
    return -vy / vx, iy / (i_inj - iy)
