import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure as m  # noqa: E402
import circuit  # noqa: E402
import loops  # noqa: E402
import netlist  # noqa: E402
import stab_input  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def ideal_probe(a, zin, zs):
    """Readings of the two injections on an amplifier -a whose input sees
    zin and whose output drives the break through zs (closed form)."""
    vx = 1 / (1 + a + zs / zin)             # series source of 1 V, x minus y = 1
    vy = vx - 1
    v = 1 / (1 / zin + (1 + a) / zs)        # shunt current of 1 A into x
    iy = v * (1 + a) / zs
    return vx, vy, iy


def test_double_injection_known_loop_reads_5():
    # the review's case: a loop of T = 5 must read 5, whatever the impedances
    for zin, zs in [(2000.0, 400.0), (1e3, 1e3), (1e6, 10.0), (50.0, 1e4)]:
        a = 5 * (zin + zs) / zin
        tv, ti = m.injection_ratios(*ideal_probe(np.array([a]), np.array([zin]), np.array([zs])))
        assert m.double_injection(tv, ti)[0] == pytest.approx(5.0, rel=1e-12)


def test_wrong_sign_of_ti_is_caught():
    # the first benches took Ti = -i_y/i_x: on the same loop that reads
    # nowhere near 5 (the fault of R2-1)
    a, zin, zs = 6.0, 2000.0, 400.0
    vx, vy, iy = ideal_probe(a, zin, zs)
    tv, ti = m.injection_ratios(vx, vy, iy)
    assert m.double_injection(tv, -ti) != pytest.approx(5.0, rel=0.5)


def test_refuses_malformed():
    with pytest.raises(ValueError):
        m.double_injection([1, 2], [1])
    with pytest.raises(ValueError):
        m.double_injection([np.nan], [1])
    with pytest.raises(ValueError):
        m.injection_ratios([0.0], [1.0], [0.5])


def known_loops(tmp_path, monkeypatch, name, probes, cell="known_loop", copies=None):
    """loops.loop_gain on the ideal loop `cell`: one copy a probe (x1, x2,
    ...) or `copies` of it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing: the loop-gain test cannot run")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sub = open(os.path.join(CASES, "known_loop.cir")).read()
    inst = "\n".join(f"x{k + 1} {cell}" for k in range(copies or len(probes)))
    return loops.loop_gain(name, probes, lambda body: f"{name}\n{sub}\n{inst}\n{body}\n.end\n")


def ideal_loop(f, gain, pole_hz):
    s = 2j * np.pi * f
    zin = 1 / (1 / 2e3 + s * 10e-12)
    return gain / (1 + s / (2 * np.pi * pole_hz)) * zin / (zin + 400)


def test_bench_probe_on_ideal_loop(tmp_path, monkeypatch):
    # the whole path of the benches: probe sources, the two .ac runs,
    # wrdata, reading, combination; against the closed form
    f, t = known_loops(tmp_path, monkeypatch, "known", [("x1.g", +1)])
    expect = ideal_loop(f, 6, 1e6)
    assert np.allclose(t, expect, rtol=1e-3)
    assert abs(t[0]) == pytest.approx(5.0, rel=1e-3)
    assert m.phase_margin_deg(f, t) == pytest.approx(m.phase_margin_deg(f, expect), abs=0.1)


def test_differential_probe_reads_the_differential_loop(tmp_path, monkeypatch):
    # stab_input's probe signs on a cross-coupled pair of loops whose
    # differential (5 at DC, pole 1 MHz) and common-mode (2 at DC, pole
    # 3 MHz) gains differ: the reading must be the differential loop's, in
    # magnitude and in phase
    signs = [sign for _, sign in stab_input.PROBES]
    f, t = known_loops(tmp_path, monkeypatch, "known_diff", [("x1.gp", signs[0]), ("x1.gn", signs[1])],
                       cell="known_loop_diff", copies=1)
    expect = ideal_loop(f, 6, 1e6)
    assert np.allclose(np.abs(t), np.abs(expect), rtol=1e-3)
    assert np.allclose(np.angle(t), np.angle(expect), atol=1e-3)
    assert m.phase_margin_deg(f, t) == pytest.approx(m.phase_margin_deg(f, expect), abs=0.1)


def test_same_sign_probes_read_the_common_mode_loop(tmp_path, monkeypatch):
    # the slip that the test above must catch: probes of one sign inject a
    # common mode and read the other loop
    f, t = known_loops(tmp_path, monkeypatch, "known_cm", [("x1.gp", +1), ("x1.gn", +1)],
                       cell="known_loop_diff", copies=1)
    assert np.allclose(t, ideal_loop(f, 2.4, 3e6), rtol=1e-3)
    assert not np.allclose(np.abs(t), np.abs(ideal_loop(f, 6, 1e6)), rtol=0.1)


def test_break_stoppers_by_connections(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text("* made up\n.subckt nl_input vdd vss gx gy\n"
                   "X7 g1x gx vss rppd w=4u\n+ l=1u\n"
                   "X8 gy g1y vss rppd w=4u l=1u\n"
                   "X9 gx g1x vss sg13_lv_nmos w=1u l=1u\n"
                   ".ends nl_input\n.subckt other a\nX1 gx g1x vss rppd w=4u l=1u\n.ends other\n")
    out = netlist.break_stoppers(net, "nl_input", [("gx", "g1x"), ("gy", "g1y")])
    assert "X7 brk_g1x gx vss rppd w=4u l=1u" in out
    assert "X8 gy brk_g1y vss rppd w=4u l=1u" in out
    assert "X9 gx g1x vss sg13_lv_nmos" in out          # not a resistor: untouched
    assert "X1 gx g1x vss rppd" in out                  # another subcircuit: untouched
    with pytest.raises(circuit.BenchError):
        netlist.break_stoppers(net, "nl_input", [("cms", "cmg")])


def test_unity_gain_frequency_of_one_pole_loop():
    # T = 5 / (1 + j f / 1 MHz): |T| = 1 at f = sqrt(24) MHz
    f = np.logspace(3, 9, 2401)
    t = 5 / (1 + 1j * f / 1e6)
    assert m.unity_gain_hz(f, t) == pytest.approx(np.sqrt(24) * 1e6, rel=1e-3)
    with pytest.raises(ValueError):
        m.unity_gain_hz(f, t / 10)          # under 1 from the start: no loop
