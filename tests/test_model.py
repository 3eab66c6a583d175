import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import synth  # noqa: E402
import model  # noqa: E402
import measure  # noqa: E402

GU = 20e-6
ROUT = 100e6
C_OUT, C_IN = 400e-15, 3e-12          # a side, each cell
LOADS = {"v1": 5e-12, "l2": 5e-12, "v3": 5e-12, "l4": 5e-12, "v5": 5e-12}   # a side, each node
N_OUT = [4, 2, 2, 2, 2]
N_IN = [2, 2, 2, 2, 2]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("va") / "nesbit.osdi"
    r = subprocess.run(["openvaf", str(ROOT / "model/nesbit.va"), "-o", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


def params(code=3, **over):
    """The model's parameters for synth's first-guess banks (normalised c at
    code 3) with ideal switches; the input stage ideal (gain 1, no pole)."""
    cn = GU / synth.WP
    k3 = 1 + 3 * synth.CU_RATIO
    c = synth.first_guess()
    p = {"gu": GU, "go": 1 / ROUT, "vl": 100.0, "a0": 1.0, "fpole": 1e12, "vlin": 100.0, "code": code}
    for name, value in zip(synth.NAMES, c):
        bridge = name in ("c2", "c4")
        p[name] = (2 if bridge else 1) * value * cn / k3          # bridges: 2c a side, as bank_lines
    for k in range(8):
        p[f"kc{k}"] = 1 + synth.CU_RATIO * k
    for i, n in enumerate(synth.NODES):
        p[f"cs{i + 1}"] = N_OUT[i] * C_OUT + N_IN[i] * C_IN + LOADS[n]
    p.update(over)
    return p, c


def run_deck(folder, osdi, p, analyses, source="dc 0 ac 1"):
    inc = folder / "p.inc"
    inc.write_text(".model nesbit_m nesbit " + " ".join(f"{k}={v:.9g}" for k, v in p.items()) + "\n")
    deck = model.model_deck("test of nesbit.va", inc, osdi, analyses, source=source)
    deck = deck.replace("COP outp 0 2e-12", "COP outp 0 0").replace("CON outn 0 2e-12", "CON outn 0 0")
    (folder / "t.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "rror" not in log, log
    return log


def test_ladder_matches_synth_state_equations(tmp_path, osdi):
    p, c = params()
    run_deck(tmp_path, osdi, p, "ac dec 50 100 1e5\nwrdata ac.txt v(outp,outn)")
    f, (h,) = measure.read_wrdata(tmp_path / "ac.txt", complex_data=True)
    sp = {"gu_us": GU * 1e6, "rout_mohm": ROUT / 1e6, "c_out_ff": C_OUT * 1e15, "c_in_ff": C_IN * 1e15,
          "ron_ohm": 0.0, "cunit_pf": 1.0, "bp_frac": 0.0, "c_load": 0.0, "node_loads": LOADS}
    ref = synth.ladder_response(c, sp, f)
    err_db = np.abs(20 * np.log10(np.abs(h) / np.abs(ref)))
    assert np.max(err_db[f < 15e3]) < 1e-3
    assert abs(measure.f3db_hz(f, 20 * np.log10(np.abs(h))) / measure.f3db_hz(f, 20 * np.log10(np.abs(ref))) - 1) < 1e-4


def test_code_scales_the_cutoff(tmp_path, osdi):
    """Every capacitance of the banks scales with kc(code): codes 0 and 7
    move the cutoff about as k3/k0 and k3/k7 (less, for the fixed node
    capacitance)."""
    k0, k3, k7 = (1 + synth.CU_RATIO * k for k in (0, 3, 7))
    f3 = {}
    for code in (0, 3, 7):
        p, _ = params(code)
        run_deck(tmp_path, osdi, p, "ac dec 100 1e3 1e5\nwrdata ac.txt v(outp,outn)")
        f, (h,) = measure.read_wrdata(tmp_path / "ac.txt", complex_data=True)
        f3[code] = measure.f3db_hz(f, 20 * np.log10(np.abs(h)))
    assert 0.8 * k3 / k0 < f3[0] / f3[3] < k3 / k0
    assert k3 / k7 < f3[7] / f3[3] < 1.1 * k3 / k7


def test_input_stage_gain_pole_offset_noise(tmp_path, osdi):
    """a0 and fpole set the stage's gain and phase; vos appears at the
    output times the DC gain; white and 1/f noise appear at the input with
    the densities given (the cells' noise off)."""
    nw, kf = (10e-9) ** 2, (20e-9) ** 2 * 1e3
    p, _ = params(a0=10.0, fpole=1e6, vos=1e-3, nw=nw, kf=kf)
    log = run_deck(tmp_path, osdi, p, """op
let vo = v(outp) - v(outn)
echo "vout_op = $&vo"
ac dec 50 100 1e5
wrdata ac.txt v(outp,outn)
noise v(outp,outn) vin1 lin 8 1k 8k
wrdata nz.txt noise1.inoise_spectrum""")
    f, (h,) = measure.read_wrdata(tmp_path / "ac.txt", complex_data=True)
    p1, _ = params()
    run_deck(tmp_path, osdi, p1, "ac dec 50 100 1e5\nwrdata ac1.txt v(outp,outn)")
    _, (h1,) = measure.read_wrdata(tmp_path / "ac1.txt", complex_data=True)
    at2k = np.argmin(np.abs(f - 2e3))
    ratio = h[at2k] / h1[at2k]
    assert abs(abs(ratio) - 10.0) < 1e-3
    assert abs(math.degrees(np.angle(ratio)) + math.degrees(math.atan(2e3 / 1e6))) < 1e-3
    vout = float(log.split("vout_op = ")[1].split()[0])
    assert abs(vout / (1e-3 * 10 * abs(h1[0])) - 1) < 1e-3
    fn, (dens,) = measure.read_wrdata(tmp_path / "nz.txt")
    want = np.sqrt(nw + kf / fn + 4 * 1.380649e-23 * 300.15 * 2e3)      # and the 2 kOhm source at 27 C
    assert np.max(np.abs(dens / want - 1)) < 0.01


def test_tanh_limits_compress(tmp_path, osdi):
    """A DC input far beyond the input stage's limit gives vlin at its
    output, which the ladder passes on with its DC gain (the cells' own
    range kept wide here)."""
    p, _ = params(a0=10.0, vlin=0.5)
    log = run_deck(tmp_path, osdi, p, """op
let vo = v(outp) - v(outn)
echo "vout_op = $&vo"
ac lin 1 1 1
let g = abs(v(outp,outn))
echo "gain_dc = $&g"
""", source="dc 1 ac 1")
    vout = float(log.split("vout_op = ")[1].split()[0])
    # the small-signal gain about that point is the ladder's times the
    # tanh's slope there, a0 (1 - tanh^2): nearly zero
    p1, _ = params()
    log1 = run_deck(tmp_path, osdi, p1, """ac lin 1 1 1
let g = abs(v(outp,outn))
echo "gain_dc = $&g"
""")
    ladder_dc = float(log1.split("gain_dc = ")[1].split()[0])
    assert abs(vout / (0.5 * math.tanh(10.0) * ladder_dc) - 1) < 1e-3
    g = float(log.split("gain_dc = ")[1].split()[0])
    assert g < 1e-6
