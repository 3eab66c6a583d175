import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from circuit import (KLU, BenchError, ROOT, db, emit, env, logged, main, mismatch_header, ngspice, pick, simulate,
                     sweep_codes, using_header)
sys.path.insert(0, str(ROOT / "model"))
from synth import spice_value  # noqa: E402
import measure  # noqa: E402

CAPBANK_C0_PF = 200.0        # benches/capbank.sp's bank: c0 = 200 pF
GM_HD3_PEAK_V = 0.15         # benches/gm_cell.sp's transient: 300 mVpp differential
LOAD_F = 2e-12               # the fixture's load on each output side
# the ladder's nodes, in the model's order, with the cells whose outputs
# and inputs sit on each (nl_ladder: V1 four outputs, the others two; two
# inputs each)
NODES = ["v1", "l2", "v3", "l4", "v5"]
N_OUT = {"v1": 4, "l2": 2, "v3": 2, "l4": 2, "v5": 2}
N_IN = {"v1": 2, "l2": 2, "v3": 2, "l4": 2, "v5": 2}
# nl_ladder's banks and the model's parameter for each (bridges: a side)
BANKS = {"xc1": "c1", "xc2p": "c2", "xc2n": "c2", "xcl2": "cl2", "xc3": "c3",
         "xc4p": "c4", "xc4n": "c4", "xcl4": "cl4", "xc5": "c5"}
SEED = 1                     # the mismatch sample of the offset: the offset bench's first
NOISE_POINTS = 71            # .noise, 1 to 8 kHz, linear: 100 Hz a step
_PAIR = re.compile(r"^([A-Za-z_]\w*) = (\S+)", re.M)


# ---------------------------------------------------------------------------
# 1. the block benches

def block_bench(name):
    """Run benches/NAME.sp as signoff runs a plain deck: its title, the
    corner's header and the netlist, then the deck's own lines. Returns
    {figure: value} of every `name = number` line; any ngspice error, or
    a figure that is not a finite number, ends the bench."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    text = "\n".join([lines[0], f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
                      *lines[1:]])
    log = ngspice(f"block_{name}", text)
    found = {}
    for key, value in _PAIR.findall(log):
        try:
            v = float(value)
        except ValueError:
            raise BenchError(f"{name}: {key} = {value} is not a number") from None
        if not math.isfinite(v):
            raise BenchError(f"{name}: {key} = {value}")
        found[key] = v
    return found


def input_stage(name, control, klu=True):
    """A deck of input_block's circuit (nl_input with nl_bias, the source
    and the ladder's estimated input) with its own .control lines; KLU
    unless it runs .noise. Returns the log."""
    lines = (ROOT / "benches/input_block.sp").read_text().split("\n")
    circuit = lines[1:lines.index(".control")]
    text = "\n".join([f"{name}: input_block's circuit", f".include {env('SIGNOFF_HEADER')}",
                      f".include {env('SIGNOFF_NETLIST')}", *circuit, KLU if klu else "", ".control",
                      "set num_threads=1", control, ".endc", ".end", ""])
    return ngspice(name, text)


def input_parameters():
    """input_block's figures that the model takes: the gain and phase from
    the EMF at 2 kHz, the input-referred noise (1-8 kHz, and its density at
    1 and 8 kHz, from .noise) and the .dc transfer (input_dc.txt), as the
    block bench reads them; .noise alone on the default solver."""
    log = input_stage("input_ac_dc", """ac dec 20 100 1e7
let ad = v(outp,outn)
meas ac g2k find vdb(ad) at=2k
let phd = 180/pi*cph(ad)
meas ac ph2k find phd at=2k
echo "gain_db = $&g2k"
echo "phase_2k_deg = $&ph2k"
dc vsig -0.15 0.15 0.005
let vod = v(outp,outn)
wrdata input_dc.txt vod""")
    noise = input_stage("input_noise", """noise v(outp,outn) vsig lin 71 1k 8k
setplot noise2
let nx = 1e6*inoise_total
echo "in_uvrms = $&nx"
setplot noise1
let e1 = 1e9*inoise_spectrum[0]
let e8 = 1e9*inoise_spectrum[70]
echo "en_1k_nv = $&e1"
echo "en_8k_nv = $&e8"
""", klu=False)
    return ([logged(log, k, "input_ac_dc") for k in ("gain_db", "phase_2k_deg")]
            + [logged(noise, k, "input_noise") for k in ("en_1k_nv", "en_8k_nv", "in_uvrms")])


def input_offset():
    """The input stage's offset as input_block reads it: the settled
    transient's output over the gain at 2 kHz, in mV."""
    log = input_stage("input_offset", """tran 0.2u 200u 0 1u
let vod = v(outp)-v(outn)
meas tran vo avg vod from=150u to=200u
set vo = $&vo
ac lin 1 2k 2k
let vos_mv = 1e3*$vo/abs(v(outp,outn))
echo "vos_mv = $&vos_mv"
""")
    return logged(log, "vos_mv", "input_offset")


def need(figures, bench, *names):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"{bench}: {', '.join(missing)} missing from the log")
    return [figures[n] for n in names]


def ladder_parts():
    """From cells/nl_ladder.spice: {model parameter: bank c0} and, for each
    node, the capacitance a side to vss outside the banks, split into
    plain capacitors (wire estimates) and cap_cmim (common-mode capacitors,
    at the kit's nominal 1.5 fF/um2)."""
    c0 = {}
    wire = {n: 0.0 for n in NODES}
    mim = {n: 0.0 for n in NODES}
    for raw in (ROOT / "cells/nl_ladder.spice").read_text().split("\n"):
        w = raw.split()
        if not w or w[0].startswith("*") or w[0].startswith("."):
            continue
        kv = {k.lower(): v for k, v in (x.split("=", 1) for x in w if "=" in x)}
        name = w[0].lower()
        if w[-1] == "nl_capbank" or (kv and w[-len(kv) - 1] == "nl_capbank"):
            if name not in BANKS:
                raise BenchError(f"nl_ladder: bank {w[0]} is not one the model knows")
            value = spice_value(kv["c0"])
            key = BANKS[name]
            if key in c0 and abs(c0[key] / value - 1) > 1e-6:
                raise BenchError(f"nl_ladder: the bridge halves of {key} differ")
            c0[key] = value
            continue
        ends = {x.lower() for x in w[1:3]}
        if "vss" not in ends:
            continue
        node = (ends - {"vss"}).pop()
        side = node[:-1] if node[-1] in "pn" else node
        if side not in wire:
            continue
        if name.startswith("c"):
            wire[side] += spice_value(w[3]) / 2          # the mean of p and n
        elif name.startswith("x") and "cap_cmim" in [x.lower() for x in w]:
            mim[side] += 1.5e-3 * spice_value(kv["w"]) * spice_value(kv["l"]) / 2
    if sorted(set(BANKS.values())) != sorted(c0):
        raise BenchError(f"nl_ladder: banks found for {sorted(c0)}, wanted {sorted(set(BANKS.values()))}")
    return c0, wire, mim


def channel_output_wire():
    """nl_chan's estimated wire on each output side (F)."""
    for raw in (ROOT / "cells/nl_chan.spice").read_text().split("\n"):
        w = raw.split()
        if len(w) >= 4 and w[0].lower().startswith("c") and {x.lower() for x in w[1:3]} == {"outp", "vss"}:
            return spice_value(w[3])
    raise BenchError("nl_chan: no capacitor from outp to vss")


def fit_vlin(a0):
    """The input stage's output limit: vlin of vout = vlin tanh(a0 v / vlin),
    from the .dc transfer that input_block wrote. The stage clips hard,
    which no tanh follows everywhere: a least-squares fit over the whole
    transfer pulls vlin down to the clipping level and puts the tanh's 1 dB
    compression at about 80 % of the stage's (tt: 75 against 93 mV). So
    the tanh is set to compress 1 dB where the stage does: the EMF v1 at
    which the odd part of the transfer, over v, falls 1 dB below its
    small-signal value, and vlin = a0 v1 / x1 with tanh(x1)/x1 = -1 dB."""
    v, (vout,) = measure.read_wrdata(Path(env("SIGNOFF_DIR")) / "input_dc.txt")
    if len(v) < 20 or v[0] > -0.1 or v[-1] < 0.1:
        raise BenchError(f"input_block: the .dc transfer holds {len(v)} points over {v[0]:g}..{v[-1]:g} V")
    pos = v[v > 0]
    odd = (np.interp(pos, v, vout) - np.interp(-pos, v, vout)) / 2
    gain = odd / pos
    small = gain[0]
    if abs(small / a0 - 1) > 0.02:
        raise BenchError(f"input_block: the .dc transfer's slope {small:.4g} is not the .ac gain {a0:.4g}")
    below = np.nonzero(gain <= small * 10 ** (-1 / 20))[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("input_block: the .dc transfer does not compress by 1 dB within its range")
    k = below[0]
    level = small * 10 ** (-1 / 20)
    v1 = pos[k - 1] + (level - gain[k - 1]) * (pos[k] - pos[k - 1]) / (gain[k] - gain[k - 1])
    x1 = optimize.brentq(lambda x: math.tanh(x) / x - 10 ** (-1 / 20), 0.1, 2.0)
    vlin = a0 * v1 / x1
    print(f"# input stage: 1 dB compression at {1e3 * v1:.4g} mV of EMF (.dc transfer), output limit "
          f"{np.max(np.abs(vout)):.4g} V; tanh vlin {vlin:.4g} V")
    return float(vlin)


def parameters():
    """{model parameter: value} from the block benches at this corner."""
    gm = block_bench("gm_cell")
    gu_us, rout_mohm, c_out_ff, c_in_ff, noise_nv, hd3_dbc = need(
        gm, "gm_cell", "gu_us", "rout_mohm", "c_out_ff", "c_in_ff", "noise_nv", "hd3_dbc")
    cb = block_bench("capbank")
    ccode = need(cb, "capbank", *[f"c_code{k}_pf" for k in range(8)])
    gain_db, phase_deg, en1, en8, in_uv = input_parameters()
    vlin = fit_vlin(10 ** (gain_db / 20))
    with using_header(mismatch_header(SEED)):
        vos_mv = input_offset()

    p = {}
    p["gu"] = gu_us * 1e-6
    p["go"] = 1.0 / (rout_mohm * 1e6)
    # HD3 of f(v) = Gu vl tanh(v/vl) at amplitude A: (A/vl)^2 / 12
    p["vl"] = GM_HD3_PEAK_V / math.sqrt(12 * 10 ** (hd3_dbc / 20))
    p["en_cell"] = noise_nv * 1e-9
    kc = [c / CAPBANK_C0_PF for c in ccode]
    if any(b <= a for a, b in zip(kc, kc[1:])):
        raise BenchError(f"capbank: the capacitance does not rise with the code: {ccode}")
    for k, v in enumerate(kc):
        p[f"kc{k}"] = v
    c0, wire, mim = ladder_parts()
    p.update(c0)
    mim_scale = kc[0]             # the bank at code 0 against its drawn 200 pF: the corner's MIM
    out_wire = channel_output_wire()
    for i, n in enumerate(NODES, 1):
        cs = (N_OUT[n] * c_out_ff + N_IN[n] * c_in_ff) * 1e-15 + wire[n] + mim_scale * mim[n]
        if n == "v5":
            cs += out_wire
        p[f"cs{i}"] = cs
    p["a0"] = 10 ** (gain_db / 20)
    if not -90 < phase_deg < 0:
        raise BenchError(f"input_block: phase at 2 kHz {phase_deg:g} deg gives no pole")
    p["fpole"] = 2e3 / math.tan(math.radians(-phase_deg))
    # e^2(f) = nw + kf/f through the densities at 1 and 8 kHz
    e1, e8 = (en1 * 1e-9) ** 2, (en8 * 1e-9) ** 2
    kf = (e1 - e8) / (1 / 1e3 - 1 / 8e3)
    if kf < 0:
        raise BenchError(f"input_block: the noise density rises with frequency ({en1:g} to {en8:g} nV/rtHz)")
    p["kf"] = kf
    p["nw"] = e8 - kf / 8e3
    if p["nw"] < 0:
        raise BenchError("input_block: the 1/f fit leaves negative white noise")
    p["vos"] = vos_mv * 1e-3
    p["vlin"] = vlin
    print(f"# block benches: gm_cell gu_us {gu_us:g}, rout_mohm {rout_mohm:g}, c_out_ff {c_out_ff:g}, "
          f"c_in_ff {c_in_ff:g}, noise_nv {noise_nv:g}, hd3_dbc {hd3_dbc:g}; capbank c_code0..7_pf "
          + " ".join(f"{c:g}" for c in ccode)
          + f"; input_block gain_db {gain_db:g}, phase_2k_deg {phase_deg:g}, en_1k_nv {en1:g}, "
          f"en_8k_nv {en8:g}, in_uvrms {in_uv:g}, vos_mv {vos_mv:g}")
    return p


# ---------------------------------------------------------------------------
# 2. the model's parameters and its compiled form

def write_params(p, code):
    """model_params.inc in SIGNOFF_DIR: the .model line of nesbit at `code`."""
    folder = Path(env("SIGNOFF_DIR"))
    body = " ".join(f"{k}={v:.6g}" for k, v in sorted(p.items()))
    text = (f"* generated by benches/model.py at corner {env('SIGNOFF_CORNER')}: the parameters of\n"
            f"* model/nesbit.va from the block benches gm_cell, capbank and input_block; do not edit\n"
            f".model nesbit_m nesbit code={code} {body}\n")
    path = folder / f"model_params_{code}.inc"
    path.write_text(text)
    return path


def compile_model():
    folder = Path(env("SIGNOFF_DIR"))
    osdi = folder / "nesbit.osdi"
    r = subprocess.run(["openvaf", str(ROOT / "model/nesbit.va"), "-o", str(osdi)],
                       cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed (see {folder / 'openvaf.log'})")
    return osdi


def model_deck(title, params, osdi, analyses, source="dc 0 ac 1"):
    """A deck of the model alone, in the receiver's fixture: the mixer's
    differential EMF behind 1 kOhm a side, 2 pF a side on the outputs."""
    return "\n".join([
        title,
        f".include {params}",
        f"Vin1 vin 0 {source}",
        "Esp sp 0 vin 0 0.5",
        "Esn sn 0 vin 0 -0.5",
        "Rsp sp inp 1k",
        "Rsn sn inn 1k",
        "N1 inp inn outp outn nesbit_m",
        f"COP outp 0 {LOAD_F:g}",
        f"CON outn 0 {LOAD_F:g}",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        analyses,
        ".endc",
        ".end",
        ""])


def run_model(p, code, osdi, name="model"):
    """The model at `code`: (f, H) of .ac, input-referred noise (uVrms,
    1-8 kHz, from .noise) and the output's DC (V)."""
    folder = Path(env("SIGNOFF_DIR"))
    params = write_params(p, code)
    analyses = f"""op
let vout_op = v(outp) - v(outn)
echo "vout_op = $&vout_op"
ac dec 100 100 1e6
wrdata {name}_ac.txt v(outp,outn)
noise v(outp,outn) vin1 lin {NOISE_POINTS} 1k 8k
wrdata {name}_noise.txt noise1.inoise_spectrum"""
    log = ngspice(name, model_deck(f"{name}: the Verilog-A model at trim code {code}", params, osdi, analyses))
    f, (h,) = measure.read_wrdata(folder / f"{name}_ac.txt", complex_data=True)
    fn, (dens,) = measure.read_wrdata(folder / f"{name}_noise.txt")
    return f, h, measure.integrated_noise_uvrms(fn, dens), logged(log, "vout_op", name)


# ---------------------------------------------------------------------------
# 3. the transistors

def transistors():
    """The whole circuit as the corner's mismatch sample of seed 1 (the
    offset bench's first sample at tt): the picked code, its (f, H), its
    input-referred noise (uVrms, 1-8 kHz, from .noise) and its output's DC
    (V)."""
    resp = sweep_codes("model_tr")
    code = pick(resp)
    body = f"""
.control
set num_threads=1
op
let vbn = v(xdut.ibn)
echo "vbn_op = $&vbn"
let vout_op = v(outp) - v(outn)
echo "vout_op = $&vout_op"
noise v(outp,outn) vin1 lin {NOISE_POINTS} 1k 8k
wrdata model_tr_noise.txt noise1.inoise_spectrum
.endc"""
    log = simulate("model_tr_noise", "model_tr_noise: the transistors' operating point and .noise at the picked code",
                   body, code, klu=False)
    vbn = logged(log, "vbn_op", "model_tr_noise")
    if vbn < 0.25:
        raise BenchError(f"model_tr_noise: the bias is dead at the operating point (ibn {vbn:.4g} V)")
    fn, (dens,) = measure.read_wrdata(Path(env("SIGNOFF_DIR")) / "model_tr_noise.txt")
    f, h = resp[code]
    return code, f, h, measure.integrated_noise_uvrms(fn, dens), logged(log, "vout_op", "model_tr_noise")


# ---------------------------------------------------------------------------

def bench():
    p = parameters()
    osdi = compile_model()
    with using_header(mismatch_header(SEED)):
        code, f_tr, h_tr, noise_tr, vdc_tr = transistors()
    f_m, h_m, noise_m, vdc_m = run_model(p, code, osdi)
    print("# model parameters: " + ", ".join(f"{k} {v:.5g}" for k, v in sorted(p.items())))
    f3_tr = measure.f3db_hz(f_tr, db(h_tr))
    f3_m = measure.f3db_hz(f_m, db(h_m))
    g100_tr = measure.gain_at_db(f_tr, db(h_tr), 100.0)
    g100_m = measure.gain_at_db(f_m, db(h_m), 100.0)
    emit("f3db_tr_khz", f3_tr / 1e3)
    emit("f3db_model_khz", f3_m / 1e3)
    emit("f3db_err_pct", 100 * abs(f3_m / f3_tr - 1))
    emit("gain_tr_db", measure.gain_at_db(f_tr, db(h_tr), 2e3))
    emit("gain_model_db", measure.gain_at_db(f_m, db(h_m), 2e3))
    emit("noise_tr_uvrms", noise_tr)
    emit("noise_model_uvrms", noise_m)
    emit("vos_tr_mv", 1e3 * vdc_tr / 10 ** (g100_tr / 20))
    emit("vos_model_mv", 1e3 * vdc_m / 10 ** (g100_m / 20))


if __name__ == "__main__":
    main(bench)
