import os
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def load(name):
    return np.loadtxt(os.path.join(CASES, name), delimiter=",", skiprows=2,
                      unpack=True)


# ---- known answers -------------------------------------------------------

def test_white_noise_integral():
    f, v = load("white_noise.csv")
    # 50 nV/rtHz over 7 kHz: 50e-9 * sqrt(7000) V
    assert m.integrated_noise_uvrms(f, v) == pytest.approx(
        50e-3 * np.sqrt(7000), rel=1e-9)


def test_flicker_noise_integral():
    f, v = load("flicker_noise.csv")
    # PSD = (200n)^2 * 1k / f: integral = (200n)^2 * 1k * ln 8
    expect = np.sqrt(200e-9 ** 2 * 1e3 * np.log(8)) * 1e6
    assert m.integrated_noise_uvrms(f, v) == pytest.approx(expect, rel=1e-6)


def ellip_reference():
    b, a = signal.ellip(5, 0.25, 60, 2 * np.pi * 8.5e3, analog=True)
    z = np.sort(np.abs(np.roots(b).imag)) / (2 * np.pi)
    return b, a, sorted(set(np.round(z, 6)))


def test_elliptic_figures():
    f, g = load("elliptic5.csv")
    b, a, zeros = ellip_reference()
    fd = np.logspace(2, 6, 400001)           # dense closed form
    _, h = signal.freqs(b, a, worN=2 * np.pi * fd)
    gd = 20 * np.log10(np.abs(h)) + 20
    g2k = np.interp(2e3, fd, gd)
    assert m.gain_at_db(f, g) == pytest.approx(g2k, abs=1e-3)
    band = (fd >= 500) & (fd <= 7e3)
    assert m.ripple_db(f, g) == pytest.approx(np.ptp(gd[band]), abs=0.01)
    assert m.ripple_db(f, g) <= 0.25 + 1e-6
    stop = fd >= 20e3
    assert m.attenuation_db(f, g) == pytest.approx(g2k - gd[stop].max(),
                                                   abs=0.05)
    # -3 dB re the 2 kHz gain: 9.15 kHz for this prototype (architecture)
    k = np.nonzero((fd > 2e3) & (gd < g2k - 3))[0][0]
    assert m.f3db_hz(f, g) == pytest.approx(fd[k], rel=1e-3)
    assert m.f3db_hz(f, g) == pytest.approx(9.15e3, rel=0.01)
    n1, n2 = m.notch_frequencies_hz(f, g)
    assert len(zeros) == 2
    assert n1 == pytest.approx(zeros[0], rel=0.005)
    assert n2 == pytest.approx(zeros[1], rel=0.005)


def test_butterworth_f3db():
    f, g = load("butter4_10k.csv")
    # |H(2k)|^2 = 1/(1+0.2^8): the -3 dB point re 2 kHz is 10 kHz to 1e-4
    assert m.f3db_hz(f, g) == pytest.approx(10e3, rel=2e-3)
    assert m.gain_at_db(f, g) == pytest.approx(
        -10 * np.log10(1 + 0.2 ** 8), abs=1e-4)


def test_thd_known_harmonics():
    t, v = load("sine_hd.csv")
    thd, hd = m.thd_dbc(t, v, 2e3, harmonics=5, settle=1e-3)
    assert hd[2] == pytest.approx(-40.0, abs=0.05)
    assert hd[3] == pytest.approx(-40.0 + 20 * np.log10(0.5), abs=0.05)
    assert thd == pytest.approx(10 * np.log10(1e-4 * 1.25), abs=0.05)
    assert hd[4] < -80 and hd[5] < -80


def test_trim_pick_is_log_nearest():
    cols = load("trim_responses.csv")
    f = cols[0]
    resp = {c: (f, cols[1 + c]) for c in range(8)}
    code, f3 = m.pick_trim_code(resp)
    assert f3[3] == pytest.approx(8.74e3, rel=2e-3)
    assert f3[4] == pytest.approx(9.565e3, rel=2e-3)
    # linear distance would pick 3 (0.41 < 0.415 kHz); log distance picks 4
    assert code == 4


def test_read_wrdata_complex_pairs():
    f, ys = m.read_wrdata(os.path.join(CASES, "wrdata_ac.txt"),
                          complex_data=True)
    assert list(f) == [1e2, 1e3, 1e4, 1e5]
    assert len(ys) == 2
    assert np.allclose(ys[0], 1 / (1 + 1j * f / 1e4))
    assert np.allclose(ys[1], 1)


def test_read_wrdata_single_scale_with_names():
    t, ys = m.read_wrdata(os.path.join(CASES, "wrdata_tran.txt"),
                          single_scale=True)
    assert np.allclose(ys[0], 2 * t / 1e-6)
    assert np.allclose(ys[1], 1)


def test_command_line_prints_name_number(tmp_path):
    f, v = load("white_noise.csv")
    p = tmp_path / "noise.txt"
    np.savetxt(p, np.column_stack([f, v]))
    out = subprocess.run([sys.executable, "-m", "measure", "noise", str(p)],
                         cwd=ROOT, capture_output=True, text=True, check=True)
    name, val = out.stdout.strip().split(" = ")
    assert name == "in_uvrms"
    assert float(val) == pytest.approx(50e-3 * np.sqrt(7000), rel=1e-5)


def test_command_line_refuses_with_nonzero_exit(tmp_path):
    p = tmp_path / "noise.txt"
    np.savetxt(p, np.column_stack([[1e3, 2e3, 3e3], [1e-9] * 3]))
    out = subprocess.run([sys.executable, "-m", "measure", "noise", str(p)],
                         cwd=ROOT, capture_output=True, text=True)
    assert out.returncode != 0
    assert "does not cover" in out.stderr
    assert "=" not in out.stdout


# ---- refusals ------------------------------------------------------------

F = np.logspace(2, 6, 81)
FLAT = np.zeros_like(F)


def lowpass_db(f, fc=9e3, order=3):
    return -10 * np.log10(1 + (f / fc) ** (2 * order))


def test_refuse_noise_band_not_covered():
    f = np.logspace(np.log10(2e3), 5, 30)
    with pytest.raises(ValueError, match="does not cover"):
        m.integrated_noise_uvrms(f, np.full_like(f, 1e-8))


def test_refuse_nan():
    v = np.full_like(F, 1e-8)
    v[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        m.integrated_noise_uvrms(F, v)


def test_refuse_unsorted_axis():
    f = F.copy()
    f[[10, 11]] = f[[11, 10]]
    with pytest.raises(ValueError, match="not sorted"):
        m.gain_at_db(f, lowpass_db(f))


def test_refuse_repeated_axis():
    f = F.copy()
    f[11] = f[10]
    with pytest.raises(ValueError, match="repeated"):
        m.ripple_db(f, lowpass_db(f))


def test_refuse_too_few_points():
    with pytest.raises(ValueError, match="too few points"):
        m.gain_at_db([1e3, 1e4], [0.0, -1.0])


def test_refuse_no_points_in_band():
    f = np.array([100.0, 400.0, 8e3, 1e5, 2e5])
    with pytest.raises(ValueError, match="too few points"):
        m.ripple_db(f, lowpass_db(f))


def test_refuse_no_minus_3db_point():
    with pytest.raises(ValueError, match="no -3 dB point"):
        m.f3db_hz(F, FLAT)


def test_refuse_short_sweep_for_attenuation():
    f = np.logspace(2, np.log10(50e3), 60)
    with pytest.raises(ValueError, match="below 100000"):
        m.attenuation_db(f, lowpass_db(f))


def test_refuse_fewer_than_two_notches():
    with pytest.raises(ValueError, match="local minima"):
        m.notch_frequencies_hz(F, lowpass_db(F))


def test_refuse_fewer_than_four_periods():
    t = np.linspace(0, 1.9e-3, 2000)              # 3.8 periods of 2 kHz
    with pytest.raises(ValueError, match="at least 4"):
        m.thd_dbc(t, np.sin(2 * np.pi * 2e3 * t), 2e3)


def test_refuse_non_monotonic_time():
    t = np.linspace(0, 5e-3, 5000)
    t[100] = t[98]
    with pytest.raises(ValueError, match="time axis"):
        m.thd_dbc(t, np.sin(2 * np.pi * 2e3 * t), 2e3)


def test_refuse_thd_record_too_coarse():
    t = np.linspace(0, 5e-3, 60)                  # 6 points a period
    with pytest.raises(ValueError, match="too few points"):
        m.thd_dbc(t, np.sin(2 * np.pi * 2e3 * t), 2e3)


def test_refuse_missing_trim_code():
    resp = {c: (F, lowpass_db(F, 8e3 + 300 * c)) for c in range(7)}
    with pytest.raises(ValueError, match=r"missing"):
        m.pick_trim_code(resp)


def test_refuse_trim_code_without_minus_3db():
    resp = {c: (F, lowpass_db(F, 8e3 + 300 * c)) for c in range(8)}
    resp[5] = (F, FLAT)
    with pytest.raises(ValueError, match="trim code 5: no -3 dB point"):
        m.pick_trim_code(resp)


def test_refuse_wrdata_bad_columns(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_text("1 2 3 4 5\n2 3 4 5 6\n")
    with pytest.raises(ValueError, match="x y pairs"):
        m.read_wrdata(p)
    with pytest.raises(ValueError, match="x re im"):
        m.read_wrdata(p, complex_data=True)


def test_refuse_wrdata_other_scale(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_text("1 5 1 6\n2 5 3 6\n")
    with pytest.raises(ValueError, match="another scale"):
        m.read_wrdata(p)


def test_refuse_wrdata_repeated_scale(tmp_path):
    # two sweeps appended: the scale repeats
    p = tmp_path / "two.txt"
    p.write_text("1 5\n2 6\n\n1 5\n2 6\n")
    with pytest.raises(ValueError, match="repeated|not sorted"):
        m.read_wrdata(p)


# ---- tone amplitudes and phase margin (used by func and stab_gm_cm) ------

def test_tone_amplitudes():
    t, v = load("two_tones.csv")
    a = m.tone_amplitudes(t, v, [2e3, 25e3], settle=0.9e-3)
    assert a[2e3] == pytest.approx(0.1, rel=1e-4)
    assert a[25e3] == pytest.approx(1e-3, rel=2e-3)


def test_tone_amplitudes_refuses_short_record():
    t, v = load("two_tones.csv")
    with pytest.raises(ValueError, match="whole periods"):
        m.tone_amplitudes(t, v, [2e3, 25e3], settle=2.5e-3)


def test_tone_amplitudes_refuses_fractional_tone():
    t, v = load("two_tones.csv")
    with pytest.raises(ValueError, match="whole hertz"):
        m.tone_amplitudes(t, v, [2e3 + 0.5], settle=0.9e-3)


def test_phase_margin():
    f, re_, im_ = load("loop_gain.csv")
    t = re_ + 1j * im_
    # closed form: |T| = 1 where 1000 = sqrt(1+(f/100)^2) sqrt(1+(f/1M)^2)
    fd = np.logspace(4, 7, 300001)
    mag = 1000 / np.sqrt((1 + (fd / 100) ** 2) * (1 + (fd / 1e6) ** 2))
    fc = fd[np.nonzero(mag < 1)[0][0]]
    pm = 180 - np.degrees(np.arctan(fc / 100) + np.arctan(fc / 1e6))
    assert m.phase_margin_deg(f, t) == pytest.approx(pm, abs=0.2)


def test_phase_margin_refuses_weak_loop():
    f, re_, im_ = load("loop_gain.csv")
    with pytest.raises(ValueError, match="under 1"):
        m.phase_margin_deg(f, (re_ + 1j * im_) / 1e4)


def test_phase_margin_refuses_no_crossing():
    f, re_, im_ = load("loop_gain.csv")
    keep = f < 1e4
    with pytest.raises(ValueError, match="never falls"):
        m.phase_margin_deg(f[keep], (re_ + 1j * im_)[keep])


def test_phase_margin_positive_feedback_reads_negative():
    # T = -K/(1 + s/p): negative DC gain, left-half-plane pole: unstable
    f = np.logspace(0, 8, 801)
    t = -1000 / (1 + 1j * f / 100)
    assert m.phase_margin_deg(f, t) < 0


def test_phase_margin_open_loop_unstable_pole():
    # T = -K/(1 - s/p): a real right-half-plane pole of the open loop,
    # closed-loop stable; the phase rises from -180 to -90 deg
    f = np.logspace(0, 8, 801)
    t = -1000 / (1 - 1j * f / 100)
    fc = 100 * np.sqrt(1000 ** 2 - 1)
    assert m.phase_margin_deg(f, t) == pytest.approx(180 - 180 + np.degrees(np.arctan(fc / 100)), abs=0.1)


def test_read_raw_and_nodesets():
    plot, names, values = m.read_raw(os.path.join(CASES, "raw_powerup.txt"))
    assert plot == "Transient Analysis"
    assert names == ["time", "v(vdd)", "v(n.x1.xm1.nsg13_lv_nmos#gp)", "i(vdd)"]
    assert values.shape == (2, 4)
    assert values[-1, 3] == pytest.approx(-1.1e-4)
    # only circuit nodes: no time, no current, no device-internal '#' node
    assert m.nodesets(names, values[-1]) == [".nodeset v(vdd)=1.2"]


def test_read_raw_refuses_short_data(tmp_path):
    text = open(os.path.join(CASES, "raw_powerup.txt")).read()
    bad = tmp_path / "short.raw"
    bad.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(ValueError, match="numbers, not 2 points"):
        m.read_raw(bad)
    nan = tmp_path / "nan.raw"
    nan.write_text(text.replace("3.1e-01", "nan"))
    with pytest.raises(ValueError, match="not finite"):
        m.read_raw(nan)
