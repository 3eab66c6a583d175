"""Command benches of nesbit-ladder: the whole-circuit benches that need a
trim code, the loops of the input stage and the ladder's common-mode loops,
and the headroom bench.

    python3 benches/run.py ac|noise|thd|func|offset|testpath|short_noise|op_margins|stab_gm_cm|stab_input|stab_input_cm|input_loop

signoff runs this once for each corner (and sample) with SIGNOFF_HEADER
(models, corner, temperature, seed, vdd), SIGNOFF_NETLIST (the leaf cells)
and SIGNOFF_DIR (this run's folder) set. Each bench writes its ngspice decks
into SIGNOFF_DIR, runs them, and prints its figures as `name = number`.

Every bench that needs a trim code finds it itself: it runs .ac at codes
0..7 in the circuit it simulates and applies the shared pick rule
(measure.pick_trim_code: the code whose -3 dB frequency is nearest 9.15 kHz on a
log scale). No bench reads another's result. A simulation that fails, or a
measure that cannot be made, ends the run with a non-zero exit and prints
no figure for it.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402

# ngspice lines that make a run's results worthless
_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|Timestep too small|no such command|"
                     r"^Undefined parameter|Unable to open input file", re.M)

PARAMS = dict(ramp=0, tramp="10u", f1="2k", a1=0, f2="25k", a2=0, tdel=0)


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff (signoff sim or signoff run)")
    return value


# The extracted input stage brings about a thousand coupling capacitors
# among its nets, and 169 nets that only capacitors touch (the poly bodies
# of its resistors, as Magic extracts them). ngspice's default sparse
# solver fills the matrix in on them: on the whole circuit's .op and .ac the
# factor time rose from 1.3 s (schematic) to 40 s (extracted); KLU takes it
# back to 1.7 s with the same response (to 1e-6 dB). The capacitor-only
# nets have no DC path, so KLU's operating point failed now and then (ac at
# tt, code 6); rshunt, 1 TOhm from every node to ground, gives them one
# (the ladder's highest node impedance is about 10 MOhm: 1e-5 of it; the
# response moved by under 0.007 dB). KLU gives wrong .noise (tool notes),
# so decks that run .noise keep the default solver and no shunt.
KLU = ".option klu rshunt=1e12"

# The operating point starts from a power-up. ngspice's Newton iteration
# from its own guess fails on the whole circuit with the extracted input
# stage at slow (ss, -20 C, 1.14 V), and so do its gmin and source stepping
# (about 40 s); its transient fallback runs 10 us, far from settled (vcm
# 0.35 V against 0.57 V). At ss MOS with bcs passives Newton found the
# bias's zero state. So each bench first powers the circuit up (the
# fixture's ramps, a 1 ms transient; the ladder's slowest mode, about
# 0.3 ms, has settled) and every deck that finds an operating point gets the
# end of that run as .nodeset: Newton starts beside the powered-up solution
# and converges there in a few iterations (extracted, slow: 5 s against 85 s
# for ngspice's own ramped transient, same gain to 1e-6 dB). A 0.3 ms
# power-up left the ladder's common mode unsettled and Newton needed gmin
# stepping, about 66 s a trim code there.
# The power-up's steps: up to 10 us, against 2 us before, at the header's
# reltol 1e-4. At tt its end moved by at most 7.4 uV on any node and 14 nV
# on the differential output, and it took 22 s against about 50 s; Newton
# starts from it anyway. A kept window (offset, testpath) is written at
# 1 us intervals (ngspice's linearize, from the steps it took), the points
# that its means and drift checks read. A looser reltol (3e-4, 1e-3) was
# quicker at tt but let the step collapse at slow ("Timestep too small"
# near 0.42 ms, at code 0 and in most mismatch samples), where 1e-4 ran
# through (failure notes, Benches 22). A power-up whose step collapses all
# the same runs again with steps up to 2 us and says so.
POWER_UP_S = 1e-3
POWER_UP_STEPS = (10e-6, 2e-6)    # the largest step: first try, then the reference
_powerups = {}
_nodesets = {}


def deck(title, body, code=3, params=None, ladder=None, netlist=None, klu=True, pins=""):
    """A whole-circuit deck: models and corner, leaf cells (SIGNOFF_NETLIST,
    or a bench's rewritten copy of it), the levels above them, the fixture,
    then the bench's own lines; KLU as the solver unless klu is False (a
    deck that runs .noise). With params ramp=1 the fixture's sources power
    the circuit up (a transient from 0 V); otherwise they are DC and the
    deck gets the power-up's .nodeset for its code and the bench's test
    pins (nodeset)."""
    p = dict(PARAMS, **(params or {}))
    start = [] if p["ramp"] == 1 else [f".include {nodeset(pins, code)}"]
    p.update(b2=(code >> 2) & 1, b1=(code >> 1) & 1, b0=code & 1)
    return "\n".join([
        f"{title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {netlist or env('SIGNOFF_NETLIST')}",
        f".include {ladder or ROOT / 'cells/nl_ladder.spice'}",
        f".include {ROOT}/cells/nl_chan.spice",
        f".include {ROOT}/cells/nl_top.spice",
        ".param " + " ".join(f"{k}={v}" for k, v in p.items()),
        f".include {ROOT}/benches/fixture.inc",
        KLU if klu else "* the default solver: this deck runs .noise",
        *start,
        body,
        ".end",
        "",
    ])


_OP_FAILED = re.compile(r"op failed|operating point could not be simulated", re.I)
# ngspice's transient fallback (after gmin and source stepping fail) runs
# 10 us from 0 V: what it ends on is no operating point of this circuit.
_OP_TRANSIENT = re.compile(r"^Note: Transient op started", re.M)


def ngspice(name, text):
    """Run one deck in SIGNOFF_DIR; return its log, or raise on any error.
    A deck on KLU whose operating point fails, or falls back to ngspice's
    transient op (both seen at slow on the input stage's block benches),
    runs again on ngspice's default solver, the reference, and says so on a
    comment line; a failure there stands."""
    folder = Path(env("SIGNOFF_DIR"))
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if KLU in text.split("\n") and (_OP_FAILED.search(log) or _OP_TRANSIENT.search(log)):
        print(f"# {name}: the operating point failed on KLU (see {name}.klu.log); run again on the default solver")
        (folder / f"{name}.klu.log").write_text(log)
        text = "\n".join("* KLU left out: its operating point failed here" if line == KLU else line
                          for line in text.split("\n"))
        (folder / f"{name}.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / f"{name}.log").write_text(log)
    bad = _ERRORS.search(log) or _OP_FAILED.search(log) or _OP_TRANSIENT.search(log)
    if run.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad.group(0).strip() if bad else 'exit ' + str(run.returncode)} "
                         f"(see {folder / (name + '.log')})")
    return log


def power_up(pins="", code=3, stop=POWER_UP_S, keep=None):
    """The bench's power-up: the whole circuit with the fixture's ramps, the
    bench's test pins and the trim code, a transient to `stop`; once a bench
    run for each set of pins and code. Returns (names, values) of the raw
    file, the points from keep to stop (the last 1 % without keep)."""
    key = (env("SIGNOFF_HEADER"), pins, code)    # fixed_trim changes the header in one run
    if key in _powerups and keep is None:
        return _powerups[key]
    folder = Path(env("SIGNOFF_DIR"))
    name = f"powerup{len(_powerups)}"
    start = keep if keep is not None else 0.99 * stop
    even = "\nlinearize" if keep is not None else ""
    for max_step in POWER_UP_STEPS:
        body = f"""{pins}
.option method=gear
.control
set num_threads=1
tran 1u {stop:g} {start:g} {max_step:g}{even}
set filetype=ascii
write {name}.raw
.endc"""
        try:
            ngspice(name, deck(f"{name}: power-up of the whole circuit at trim code {code}, for the operating "
                               "point's .nodeset", body, code, dict(ramp=1)))
            break
        except BenchError as err:
            if max_step == POWER_UP_STEPS[-1] or "Timestep too small" not in str(err):
                raise
            print(f"# {name}: the step collapsed with steps up to {max_step:g} s (see {name}.fast.log); run "
                  f"again with steps up to {POWER_UP_STEPS[-1]:g} s")
            (folder / f"{name}.log").rename(folder / f"{name}.fast.log")
    _, names, values = measure.read_raw(folder / f"{name}.raw")
    if "v(xdut.ibn)" not in names:
        raise BenchError(f"{name}: the raw file holds no v(xdut.ibn)")
    vbn = values[-1, names.index("v(xdut.ibn)")]
    if vbn < 0.25:
        raise BenchError(f"{name}: the bias is dead at the end of the power-up (ibn {vbn:.4g} V)")
    _powerups[key] = (names, values)
    return names, values


# Nodes that take the trim code's state: nl_capbank's switch nodes and
# inverter outputs of each bit (x1a/x1b/t0b: t0; x2*/t1b: t1; x4*/t2b: t2,
# the names in cells/nl_capbank.spice), and the trim pins and their drivers.
_BIT_NODES = [(re.compile(r"\.(x1[ab]|t0b)$|^(trim0|tr0s)$"), 0),
              (re.compile(r"\.(x2[ab]|t1b)$|^(trim1|tr1s)$"), 1),
              (re.compile(r"\.(x4[ab]|t2b)$|^(trim2|tr2s)$"), 2)]


def nodeset(pins, code):
    """The .nodeset file for a deck at this code and these pins: the end of
    the power-up at the same code; or, where the bench has powered up at
    codes 0 and 7 (sweep_codes), each node from the one whose trim bit is
    this code's for that node (the banks' switch nodes, the trim pins), and
    every other node from the one with this code's t2. Newton did not reach
    codes 0 and 1 from the nodesets of code 3 (ss, -20 C, 1.32 V,
    extracted input stage): it needs the switch nodes in their own state."""
    h = env("SIGNOFF_HEADER")
    if (h, pins, code) in _nodesets:
        return _nodesets[(h, pins, code)]
    folder = Path(env("SIGNOFF_DIR"))
    if (h, pins, code) in _powerups or not {(h, pins, 0), (h, pins, 7)} <= set(_powerups):
        names, values = power_up(pins, code)
        row = values[-1]
    else:
        (names, lo), (names7, hi) = _powerups[(h, pins, 0)], _powerups[(h, pins, 7)]
        if names != names7:
            raise BenchError("the power-ups at codes 0 and 7 saved different nodes")
        row = np.array(hi[-1] if code >= 4 else lo[-1])
        for k, name in enumerate(names):
            node = name[2:-1] if name.startswith("v(") else name
            for rx, bit in _BIT_NODES:
                if rx.search(node):
                    row[k] = (hi if (code >> bit) & 1 else lo)[-1][k]
    path = folder / f"nodeset{len(_nodesets)}.inc"
    path.write_text(f"* the power-up's end for trim code {code}, as .nodeset (benches/run.py, nodeset)\n"
                    + "\n".join(measure.nodesets(names, row)) + "\n")
    _nodesets[(h, pins, code)] = path
    return path


def sweep_codes(name, pins="", lo=100, hi=1e6, per_decade=100):
    """.ac of the whole circuit at trim codes 0..7: {code: (f, H)} with H the
    differential output over the differential source EMF. The bench powers
    up at codes 0 and 7, and each code is a deck of its own, from the
    .nodeset composed for it (nodeset)."""
    folder = Path(env("SIGNOFF_DIR"))
    for code in (0, 7):
        power_up(pins, code)
    out = {}
    for code in range(8):
        body = f"""{pins}
.control
set num_threads=1
ac dec {per_decade} {lo} {hi}
wrdata {name}_{code}.txt v(outp,outn)
.endc"""
        ngspice(f"{name}_{code}", deck(f"{name}: .ac at trim code {code}", body, code, pins=pins))
        f, (h,) = measure.read_wrdata(folder / f"{name}_{code}.txt", complex_data=True)
        out[code] = (f, h)
    return out


def db(h):
    return 20 * np.log10(np.abs(h))


def pick(responses):
    code, f3 = measure.pick_trim_code({c: (f, db(h)) for c, (f, h) in responses.items()})
    print("# -3 dB frequency by code: " + ", ".join(f"{c}: {f3[c] / 1e3:.3f} kHz" for c in sorted(f3)))
    print(f"code = {code}")
    return code


def logged(log, name, bench):
    """The number that a deck echoed as `name = number` into its log."""
    m = re.search(rf"^{name} = (\S+)", log, re.M)
    if not m:
        raise BenchError(f"{bench}: {name} missing from the log")
    return float(m.group(1))


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name}: no valid value")
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------

def emit_response(f, h):
    """The response's figures: gain at 2 kHz, ripple 0.5-7 kHz, attenuation
    from 20 kHz, f-3dB, both notches, gain at 100 Hz."""
    mag = db(h)
    emit("gain_db", measure.gain_at_db(f, mag, 2e3))
    emit("ripple_db", measure.ripple_db(f, mag))
    emit("atten_db", measure.attenuation_db(f, mag))
    emit("f3db_khz", measure.f3db_hz(f, mag) / 1e3)
    n1, n2 = measure.notch_frequencies_hz(f, mag)
    emit("notch1_khz", n1 / 1e3)
    emit("notch2_khz", n2 / 1e3)
    emit("gain_100hz_db", measure.gain_at_db(f, mag, 100.0))


def bench_ac():
    resp = sweep_codes("ac")
    emit_response(*resp[pick(resp)])


BLOCKS = {"xbias": "bias", "xin": "input", "xlad": "ladder", "xtp": "testpath"}


def bench_noise():
    code = pick(sweep_codes("noise_pick", lo=1e3, hi=1e5, per_decade=50))
    body = """
.control
set num_threads=1
noise v(outp,outn) vin1 lin 141 1k 8k 1
wrdata noise_in.txt noise1.inoise_spectrum
setplot noise2
print all
.endc"""
    log = ngspice("noise", deck("noise: .noise at the picked code, 1 to 8 kHz", body, code, klu=False))
    f, (dens,) = measure.read_wrdata(Path(env("SIGNOFF_DIR")) / "noise_in.txt")
    emit("in_uvrms", measure.integrated_noise_uvrms(f, dens))
    # each block's share, from ngspice's per-device integrals over 1-8 kHz
    # ngspice prints, for each device, its input-referred integral (rms) and
    # then each of its noise sources under the device's name plus a suffix;
    # the device lines add in squares to the total, so only they are summed.
    share = {}
    found = dict(re.findall(r"^inoise_total(\S*) = (\S+)", log, re.M))
    total = float(found.pop("")) if "" in found else None
    for name, value in found.items():
        cuts = [i for i, ch in enumerate(name) if ch == "_"]
        if any(name[:i] in found for i in cuts):
            continue                    # one noise source of a device listed whole
        v = float(value)
        m = re.search(r"xdut\.(?:xch\.)?(x\w+)", name)
        block = BLOCKS.get(m.group(1), m.group(1)) if m else "source"
        share[block] = share.get(block, 0.0) + v * v
    if not total:
        raise BenchError("noise: ngspice printed no inoise_total")
    for block, p in sorted(share.items()):
        emit(f"in_{block}_uv", 1e6 * math.sqrt(p))
    covered = math.sqrt(sum(share.values()))
    if abs(covered / total - 1) > 0.02:
        raise BenchError(f"noise: the blocks' shares add to {covered:.4g} V, not the total {total:.4g} V")


def tran_settled(name, title, code, params, stop, save, pins="", ramp=True, step="0.5u"):
    """A transient of the whole circuit with the bench's tones: from 0 V
    (the fixture's ramps) when `ramp`, else from the operating point that
    Newton finds from the power-up's .nodeset at this code; steps up to
    `step`. Returns (t, differential output)."""
    body = f"""{pins}
.option method=gear reltol=1e-4
.save {save}
.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata {name}.txt v(outp,outn) v(xdut.ibn)
.endc"""
    ngspice(name, deck(title, body, code, dict(params, ramp=1 if ramp else 0), pins=pins))
    t, (vout, vbn) = measure.read_wrdata(Path(env("SIGNOFF_DIR")) / f"{name}.txt")
    if np.mean(vbn[t > 0.8 * t[-1]]) < 0.25:
        raise BenchError(f"{name}: the bias is dead at the end of the run (ibn low)")
    return t, vout


# THD from the operating point: the 2 kHz tone starts at t = 0 on the
# settled circuit, and 1.5 ms later (the ladder's slowest mode is about
# 0.3 ms) four periods are read. With steps up to 2 us this gave -54.399 dBc
# at tt, against -54.400 dBc from the 4.5 ms power-up with 0.5 us steps
# that it replaces (run of 648d8bc), in a sixth of the time; HD3 and the
# output swing agreed to 0.002 dB and 0.002 mV.
THD_STOP, THD_SETTLE, THD_STEP = "3.5m", 1.5e-3, "2u"
# func stays a power-up with 0.5 us steps: its adjacent tone sits near the
# upper notch, where the step moves the figure (at tt, trapezoidal: -77.44,
# -77.86, -79.35 dBc at 0.5, 1 and 2 us; the .ac's -76.5). Both tones have
# settled 1.5 ms after the ramp: the 1.5-3.5 ms window read the 2.5-4.5 ms
# window's figures to 0.004 dB (tt) and 0.09 dB (slow, adjacent tone) in
# the run of 648d8bc.
FUNC_STOP, FUNC_SETTLE = "3.5m", 1.5e-3


def bench_thd():
    resp = sweep_codes("thd_pick", lo=1e3, hi=1e5, per_decade=50)
    code = pick(resp)
    f, h = resp[code]
    g = 10 ** (measure.gain_at_db(f, db(h), 2e3) / 20)
    amp = 0.1 / g              # 100 mV peak = 200 mVpp differential at the output
    t, v = tran_settled("thd", "thd: 2 kHz for 200 mVpp differential output, from the operating point", code,
                        dict(a1=f"{amp:.6g}"), THD_STOP, "v(outp) v(outn) v(xdut.ibn)", ramp=False,
                        step=THD_STEP)
    thd, hd = measure.thd_dbc(t, v, 2e3, harmonics=5, settle=THD_SETTLE)
    emit("thd_dbc", thd)
    emit("hd3_dbc", hd[3])
    emit("vout_mvpp", 2e3 * measure.tone_amplitudes(t, v, [2e3], settle=THD_SETTLE)[2e3])


def bench_func():
    code = pick(sweep_codes("func_pick", lo=1e3, hi=1e5, per_decade=50))
    a = 0.01
    t, v = tran_settled("func", "func: power-up, 2 kHz wanted and 25 kHz adjacent tones, test pins open",
                        code, dict(a1=a, a2=a), FUNC_STOP, "v(outp) v(outn) v(xdut.ibn)")
    amp = measure.tone_amplitudes(t, v, [2e3, 25e3], settle=FUNC_SETTLE)
    w, adj = amp[2e3], amp[25e3]
    emit("gain_db", 20 * math.log10(w / a))
    emit("adjacent_dbc", 20 * math.log10(adj / w))


def settled_window(names, values, nodes, what):
    """The kept end of a power-up (power_up with keep): time and each of
    `nodes` (raw-file names), and each node's time average, after checking
    that the window holds at least 20 points over about 100 us and that the
    bias (v(xdut.ibn)) is alive in it. `what` names the run in errors."""
    want = ("time", "v(xdut.ibn)", *nodes)
    missing = [n for n in want if n not in names]
    if missing:
        raise BenchError(f"{what}'s raw file lacks {', '.join(missing)}")
    col = {n: values[:, names.index(n)] for n in want}
    t = col["time"]
    if len(t) < 20 or t[-1] - t[0] < 0.9e-4:
        raise BenchError(f"{what} kept {len(t)} points over {t[-1] - t[0]:.3g} s, not 100 us")
    mean = {n: np.trapezoid(col[n], t) / (t[-1] - t[0]) for n in want[1:]}
    if mean["v(xdut.ibn)"] < 0.25:
        raise BenchError(f"the bias is dead in {what} (ibn {mean['v(xdut.ibn)']:.4g} V)")
    return col, mean


def bench_offset():
    """Input-referred offset of the whole circuit, untrimmed, one mismatch
    sample a run: nl_top powered up with no signal, test pins open, trim
    code 3 (the code moves no DC). The circuit powers up for 1.5 ms (the
    ladder's slowest mode, about 0.3 ms, has settled by then); Newton finds
    the operating point from its end, and that operating point's
    differential output DC is referred to the input by this sample's own
    gain at 200 Hz (.ac about it). The power-up's last 100 us must have
    settled (under 2 mV of drift), and its bias bus and mean differential
    output must agree with the operating point's: the operating point is
    the powered-up state, and its figure does not rest on the power-up's
    looser tolerance (power_up)."""
    col, mean = settled_window(*power_up(stop=1.5e-3, keep=1.4e-3), ("v(outp)", "v(outn)"), "offset: the power-up")
    vd = col["v(outp)"] - col["v(outn)"]
    vout_tran = mean["v(outp)"] - mean["v(outn)"]
    vbn_tran = mean["v(xdut.ibn)"]
    drift = float(np.max(vd) - np.min(vd))
    if drift > 2e-3:
        raise BenchError(f"offset: the output has not settled ({drift:.3g} V of drift over the last 100 us)")
    body = """
.control
set num_threads=1
op
let vbn_op = v(xdut.ibn)
let vout_op = v(outp) - v(outn)
echo "vbn_op = $&vbn_op"
echo "vout_op = $&vout_op"
ac lin 1 200 200
let gdb = vdb(outp,outn)
echo "gain_200hz_db = $&gdb"
.endc"""
    log = ngspice("offset", deck("offset: the operating point and the gain at 200 Hz after the power-up", body))
    vbn_op = logged(log, "vbn_op", "offset")
    vout_op = logged(log, "vout_op", "offset")
    gdb = logged(log, "gain_200hz_db", "offset")
    if abs(vbn_op - vbn_tran) > 0.02 * vbn_tran:
        raise BenchError(f"offset: the operating point's ibn ({vbn_op:.4g} V) is not the power-up's ({vbn_tran:.4g} V)")
    if abs(vout_op - vout_tran) > max(0.05 * abs(vout_tran), 20e-6):
        raise BenchError(f"offset: the operating point's output DC ({vout_op:.4g} V) is not the power-up's "
                         f"({vout_tran:.4g} V)")
    vout = vout_op
    emit("vout_v", vout)
    emit("vbn_v", vbn_tran)
    emit("vdrift_v", drift)
    emit("gain_200hz_db", gdb)
    emit("vos_mv", 1e3 * vout / 10 ** (gdb / 20))


def bench_short_noise():
    """The shorted-input state's pad noise alone, one mismatch sample a run,
    for `make mismatch` (no row): test_en and test_short high, mux on the
    ladder, trim code 3 (the test procedure reads the pads with the input
    shorted; the code moves the ladder's band edge, not the stage's noise
    that dominates there), from that state's power-up; .noise of the pads
    1-8 kHz: short_onoise_uvrms. The testpath bench prints the same figure
    at its picked code with its other figures, about five times as long."""
    pins = """* test pins driven through 1 kOhm: test_en high, short on, mux on the ladder
Vten ten 0 dc {vdd}
Rten ten test_en 1k
Vtsh tsh 0 dc {vdd}
Rtsh tsh test_short 1k
Vtsl tsl 0 dc 0
Rtsl tsl test_sel 1k"""
    body = pins + """
.control
set num_threads=1
noise v(tpadp,tpadn) vin1 lin 141 1k 8k
let onz = onoise_total * 1e6
echo "short_onoise_uvrms = $&onz"
.endc"""
    log = ngspice("short_noise", deck("short_noise: the shorted state's pad noise 1-8 kHz, trim code 3", body, 3,
                                      klu=False, pins=pins))
    emit("short_onoise_uvrms", logged(log, "short_onoise_uvrms", "short_noise"))


def bench_testpath():
    """The test path with test_en high (pins driven through 1 kOhm), at the
    trim code picked at the corner. Each state of the test pins is its own
    deck, with the .nodeset of a power-up in that state: with the extracted
    input stage at slow, the one deck that stepped the pins by `alter` from
    the open state's .nodeset fell back to ngspice's transient op on the
    default solver (dynamic and true gmin stepping and source stepping
    failed), also with rshunt and with the power-up at the picked code.

    .ac at 4 kHz: the pads over the main output (mux on the ladder,
    rel_gain_db) and over the input stage's output (mux on it,
    rel_gain_sel1_db); the shorted-input state that the test procedure
    reads (test_short high, mux on the ladder): the source signal's leak to
    the pads against the open state's (short_rel_db) and the pads' output
    noise 1-8 kHz from .noise (short_onoise_uvrms).

    The shorted state's offset transfer (design review R2-7): the pads' DC
    per volt of input-referred offset with the short on. A DC source in
    series with one gate of the input pair (in a copy of the netlist, the
    rppd gate stopper between gx and g1x, found by its connections, moves
    its gate end to a new node; the source joins that node to g1x) is
    stepped by -2, 0 and +2 mV in .op, from the end of a 1.5 ms power-up
    with the short on. short_gate_gain is the pads' DC step over the gate
    step. The same steps with the short off (from the open state's
    power-up) give the main output's DC step; over the gain from the source
    EMF at 200 Hz (.ac about that operating point) that is the EMF-referred
    offset a gate volt makes, as
    the offset bench refers the offset. short_offset_gain is the pads' DC
    per volt of that EMF-referred offset, the figure the test procedure
    divides by. The two half steps must agree within 2 % (a linear
    transfer), and the .ops' bias and the pad levels must be the shorted
    power-up's.
    short_padp_v, short_padn_v: each pad's DC, short on, averaged over the
    last 100 us of that power-up (a settled transient, not an .op)."""
    def test_pins(short, sel):
        return f"""* test pins driven through 1 kOhm: test_en high, short {'on' if short else 'off'}, mux on the {'input stage' if sel else 'ladder'}
Vten ten 0 dc {{vdd}}
Rten ten test_en 1k
Vtsh tsh 0 dc {'{vdd}' if short else 0}
Rtsh tsh test_short 1k
Vtsl tsl 0 dc {'{vdd}' if sel else 0}
Rtsl tsl test_sel 1k"""
    pins, sel1, short = test_pins(False, False), test_pins(False, True), test_pins(True, False)
    code = pick(sweep_codes("testpath_pick", pins=pins, lo=1e3, hi=1e5, per_decade=50))
    body = pins + """
.control
set num_threads=1
ac lin 1 4k 4k
let rel = abs(v(tpadp,tpadn)) / abs(v(outp,outn))
let rel_db = 20*log10(rel)
echo "rel_gain_db = $&rel_db"
let gopen = abs(v(tpadp,tpadn))
echo "gopen = $&gopen"
.endc"""
    log = ngspice("testpath_open", deck("testpath_open: pad gain over the main output at 4 kHz, test_en high",
                                        body, code, pins=pins))
    emit("rel_gain_db", logged(log, "rel_gain_db", "testpath_open"))
    gopen = logged(log, "gopen", "testpath_open")
    body = sel1 + """
.control
set num_threads=1
ac lin 1 4k 4k
let rel1 = abs(v(tpadp,tpadn)) / abs(v(xdut.xch.aop,xdut.xch.aon))
let rel1_db = 20*log10(rel1)
echo "rel_gain_sel1_db = $&rel1_db"
.endc"""
    log = ngspice("testpath_sel1", deck("testpath_sel1: pad gain over the input stage's output at 4 kHz, "
                                        "test_en and test_sel high", body, code, pins=sel1))
    emit("rel_gain_sel1_db", logged(log, "rel_gain_sel1_db", "testpath_sel1"))
    # the shorted state's power-up at the picked code (its end is the
    # .nodeset of every deck with these pins, benches/run.py nodeset); its
    # last 100 us give the pads' settled levels
    names, values = power_up(short, code, stop=1.5e-3, keep=1.4e-3)
    # the shorted-input state that the test procedure reads (second review of
    # the plan, case 3): short on, mux on the ladder
    body = short + """
.control
set num_threads=1
ac lin 1 4k 4k
let gshort = abs(v(tpadp,tpadn))
echo "gshort = $&gshort"
noise v(tpadp,tpadn) vin1 lin 141 1k 8k
let onz = onoise_total * 1e6
echo "short_onoise_uvrms = $&onz"
.endc"""
    log = ngspice("testpath", deck("testpath: the shorted-input state, test_en and test_short high: the "
                                   "source's leak to the pads at 4 kHz and the pads' noise", body, code,
                                   klu=False, pins=short))
    gshort = logged(log, "gshort", "testpath")
    if gopen <= 0:
        raise BenchError(f"testpath: the open state's pad gain is {gopen:g}")
    emit("short_rel_db", 20 * math.log10(gshort / gopen))
    emit("short_onoise_uvrms", logged(log, "short_onoise_uvrms", "testpath"))

    # ---- the shorted state's offset transfer and pad levels (R2-7, R2-8) ----
    col, mean = settled_window(names, values, ("v(tpadp)", "v(tpadn)"), "testpath: the shorted power-up")
    padp, padn = col["v(tpadp)"], col["v(tpadn)"]
    padp_tran, padn_tran, vbn_tran = mean["v(tpadp)"], mean["v(tpadn)"], mean["v(xdut.ibn)"]
    drift = float(np.ptp(padp - padn))
    if drift > 2e-3 or max(np.ptp(padp), np.ptp(padn)) > 5e-3:
        raise BenchError(f"testpath: the pads have not settled in the shorted power-up ({drift:.3g} V of "
                         f"differential drift over the last 100 us)")
    folder = Path(env("SIGNOFF_DIR"))
    cut = folder / "cells_testpath_vos.spice"
    cut.write_text(break_stoppers(env("SIGNOFF_NETLIST"), "nl_input", [("gx", "g1x")]))
    step = 2e-3
    source = """* the offset source: in series with the gate g1x of the input pair
Vos xdut.xch.xin.g1x xdut.xch.xin.brk_g1x dc 0"""
    # short on, from the shorted power-up's .nodeset
    body = short + f"""
{source}
.control
set num_threads=1
op
let vbn_op = v(xdut.ibn)
echo "vbn_op = $&vbn_op"
let padp_op = v(tpadp)
echo "padp_op = $&padp_op"
let padn_op = v(tpadn)
echo "padn_op = $&padn_op"
let pad_z = v(tpadp) - v(tpadn)
echo "pad_z = $&pad_z"
alter vos dc = {step}
op
let pad_p = v(tpadp) - v(tpadn)
echo "pad_p = $&pad_p"
alter vos dc = {-step}
op
let pad_m = v(tpadp) - v(tpadn)
echo "pad_m = $&pad_m"
.endc"""
    log = ngspice("testpath_vos", deck("testpath_vos: the shorted state's pad DC per volt of a DC source in "
                                       "series with one gate of the input pair", body, code, netlist=cut,
                                       pins=short))
    v = {k: logged(log, k, "testpath_vos") for k in ("vbn_op", "padp_op", "padn_op", "pad_z", "pad_p", "pad_m")}
    # short off, from the open state's power-up: the main output's DC per
    # gate volt and the gain from the source EMF at 200 Hz (each state of
    # the pins from its own .nodeset: the docstring)
    body = pins + f"""
{source}
.control
set num_threads=1
op
let vbn_open = v(xdut.ibn)
echo "vbn_open = $&vbn_open"
let out_z = v(outp) - v(outn)
echo "out_z = $&out_z"
alter vos dc = {step}
op
let out_p = v(outp) - v(outn)
echo "out_p = $&out_p"
alter vos dc = {-step}
op
let out_m = v(outp) - v(outn)
echo "out_m = $&out_m"
alter vos dc = 0
ac lin 1 200 200
let gdb = vdb(outp,outn)
echo "gain_200hz_db = $&gdb"
.endc"""
    log = ngspice("testpath_vos_open", deck("testpath_vos_open: the main output's DC per volt of a DC source "
                                            "in series with one gate of the input pair, short off; the gain "
                                            "from the EMF at 200 Hz", body, code, netlist=cut, pins=pins))
    v.update({k: logged(log, k, "testpath_vos_open") for k in ("vbn_open", "out_z", "out_p", "out_m",
                                                                "gain_200hz_db")})
    for name in ("vbn_op", "vbn_open"):
        if abs(v[name] - vbn_tran) > 0.02 * vbn_tran:
            raise BenchError(f"testpath_vos: the operating point's ibn ({name} {v[name]:.4g} V) is not the "
                             f"shorted power-up's ({vbn_tran:.4g} V)")
    for side, op, tran in (("p", v["padp_op"], padp_tran), ("n", v["padn_op"], padn_tran)):
        if abs(op - tran) > 5e-3:
            raise BenchError(f"testpath_vos: pad {side} at {op:.4g} V in the .op, {tran:.4g} V in the shorted "
                             f"power-up")
    if abs(v["pad_z"] - (padp_tran - padn_tran)) > max(0.05 * abs(padp_tran - padn_tran), 50e-6):
        raise BenchError(f"testpath_vos: the .op's pad offset ({v['pad_z']:.4g} V) is not the shorted "
                         f"power-up's ({padp_tran - padn_tran:.4g} V)")
    halves = {"short": ((v["pad_p"] - v["pad_z"]) / step, (v["pad_z"] - v["pad_m"]) / step),
              "open": ((v["out_p"] - v["out_z"]) / step, (v["out_z"] - v["out_m"]) / step)}
    for state, (up, down) in halves.items():
        if not (math.isfinite(up) and math.isfinite(down)) or abs(up - down) > 0.02 * max(abs(up), abs(down)):
            raise BenchError(f"testpath_vos: the {state} state's DC transfer is not linear over +/-{step:g} V "
                             f"({up:.4g} and {down:.4g} V/V)")
    short_gate = (v["pad_p"] - v["pad_m"]) / (2 * step)
    open_gate = (v["out_p"] - v["out_m"]) / (2 * step)
    g200 = 10 ** (v["gain_200hz_db"] / 20)
    emit("short_gate_gain", short_gate)
    emit("open_gate_gain", open_gate)
    emit("gain_200hz_db", v["gain_200hz_db"])
    # a gate volt is open_gate / g200 volts of EMF-referred offset
    emit("short_offset_gain", short_gate * g200 / open_gate)
    emit("short_padp_v", padp_tran)
    emit("short_padn_v", padn_tran)


# ---------------------------------------------------------------------------
# Netlist reading, for the benches that look inside the blocks

def read_subckts(*paths):
    """{name: (ports, [lines])} of every .subckt in the files; continuation
    lines joined, comments dropped."""
    out = {}
    for path in paths:
        text = Path(path).read_text().replace("\n+", " ")
        name = None
        for raw in text.split("\n"):
            line = raw.split(" $ ")[0].split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                out[name] = (ports, [])
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name:
                out[name][1].append(line)
    return out


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def mos_paths(subckts, top, prefix):
    """Every MOS below the instance `prefix` of `top`: [(path, kind)],
    path as ngspice names the PSP device (n.<prefix>.<...>.xm1.nsg13_lv_nmos),
    kind its model, "diode" where its gate is tied to one of its channel
    terminals, or "dummy" where its drain is its source (a layout's dummy:
    it carries no current and has no margin to keep; design review R2-6).
    An extractor may name either channel terminal the drain: the extracted
    input stage writes one finger of the diode XMNL as drain vss, gate and
    source vnl, which op_margins read as a saturated device 4.7 mV short
    (ff MOS, wcs passives, 85 C, 1.32 V). No schematic device has its gate
    on its source. The subcircuits are those of the netlist simulated, so
    an extracted block's renumbered devices count."""
    found = []
    for line in subckts[top][1]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        args = [w for w in words[1:] if "=" not in w]
        model = args[-1].lower()
        inst = f"{prefix}.{words[0].lower()}"
        if model in MOS:
            d, g, src = (a.lower() for a in args[:3])
            kind = "dummy" if d == src else "diode" if g in (d, src) else model
            found.append((f"n.{inst}.n{model}", kind))
        elif model in subckts:
            found += mos_paths(subckts, model, inst)
    return found


# Devices that are not meant to be in saturation, so have no Vds - Vdsat
# margin to keep: (regex on the device path, reason). Every other MOS of the
# IP counts.
EXEMPT = [
    (r"\.xlad\.xc\w+\.", "nl_capbank: trim switches and their inverters, in triode or off by design"),
    (r"\.xlad\.xg\w+\.xtr[a-d]\.", "nl_gm: the CMFB's sense and replica devices, in triode by design"),
    (r"\.xbias\.xm(pu|nd|st|op|on|nts|pto|sw|hy|qs|q[12]|qn[12]|ip|in)\.", "nl_bias: start-up pull-up, "
     "detector and start device, bias_ok's supply comparator (MSW) and its hysteresis switch (MHY), delay "
     "(MQS and the NOR MQ1, MQ2, MQN1, MQN2) and inverters (MIP, MIN, MOP, MON), the tbias switches: triode, "
     "off or logic by design"),
    (r"\.xtp\.xm(pd_\w+|i\d[pn]|n\d[pn][ab]|sh[np]|m[01][pn][pn]|pk\w*|c0s)\.|\.xtp\.xslp\.",
     "nl_testpath: pull-downs, gating logic, input short, mux and park switches, the copy's switch, pad-load switch: "
     "triode, off or logic by design"),
]
# Devices that carry current only in test mode; judged in the test-mode operating point.
TEST_MODE = r"^n\.xdut\.xch\.xtp\.|^n\.xdut\.xbias\.xm(pt|nt)\."

BLOCK_OF = [(r"^n\.xdut\.xbias\.xm(pt|nt)\.", "testpath"), (r"^n\.xdut\.xbias\.", "bias"), (r"^n\.xdut\.xch\.xin\.", "input"),
            (r"^n\.xdut\.xch\.xlad\.xg", "gm"), (r"^n\.xdut\.xch\.xtp\.", "testpath")]


def bench_op_margins():
    subckts = read_subckts(env("SIGNOFF_NETLIST"), ROOT / "cells/nl_ladder.spice", ROOT / "cells/nl_chan.spice",
                           ROOT / "cells/nl_top.spice")
    # a diode-connected device is saturated by construction (Vds = Vgs >
    # Vgs - Vth); PSP's vdss, about 4 kT/q and more in weak inversion, would
    # read a false miss there
    every = mos_paths(subckts, "nl_top", "xdut")
    dummies = [p for p, m in every if m == "dummy"]
    print(f"# {len(every)} MOS in the netlist simulated; {len(dummies)} dummies (drain tied to source) "
          f"left out")
    devices = [(p, m) for p, m in every
               if m not in ("diode", "dummy") and not any(re.search(rx, p) for rx, _ in EXEMPT)]
    normal = [p for p, _ in devices if not re.search(TEST_MODE, p)]
    test = [p for p, _ in devices if re.search(TEST_MODE, p)]

    def prints(paths):
        return "\n".join(f"print @{p}[vds] @{p}[vdss]" for p in paths)

    # each mode from its own power-up: Newton from the normal mode's
    # nodesets does not find the test mode's operating point (extracted, slow)
    log = ""
    for mode, ten, paths in (("normal", "0", normal), ("test", "{vdd}", test)):
        pins = f"""* test pins driven through 1 kOhm: test_en {'high' if mode == 'test' else 'low'}
Vten ten 0 dc {ten}
Rten ten test_en 1k
Vtsh tsh 0 dc 0
Rtsh tsh test_short 1k
Vtsl tsl 0 dc 0
Rtsl tsl test_sel 1k"""
        body = f"""{pins}
.control
set num_threads=1
op
let vbn = v(xdut.ibn)
echo "vbn_{mode} = $&vbn"
{prints(paths)}
.endc"""
        text = ngspice(f"op_margins_{mode}", deck(f"op_margins: Vds - Vdsat of every block, {mode} mode", body,
                                                  pins=pins))
        vbn = logged(text, f"vbn_{mode}", "op_margins")
        if vbn < 0.25:
            raise BenchError(f"op_margins: the bias is dead at the {mode}-mode operating point (ibn {vbn:.4g} V)")
        log += text
    values = {}
    for path, par, val in re.findall(r"^@(\S+)\[(vds|vdss)\] = (\S+)", log, re.M):
        values.setdefault(path, {})[par] = float(val)
    worst = {}
    for path, _ in devices:
        v = values.get(path)
        if not v or len(v) != 2:
            raise BenchError(f"op_margins: ngspice printed no vds/vdss for {path}")
        margin = abs(v["vds"]) - abs(v["vdss"])
        block = next((b for rx, b in BLOCK_OF if re.search(rx, path)), None)
        if block is None:
            raise BenchError(f"op_margins: {path} belongs to no known block")
        if block not in worst or margin < worst[block][0]:
            worst[block] = (margin, path)
    for block, (margin, path) in sorted(worst.items()):
        print(f"# least margin in {block}: {path}")
        emit(f"{block}_v", margin)
    emit("least_v", min(m for m, _ in worst.values()))


# The common-mode loops of the unit cells, judged in place per group of
# nodes that the capacitors tie together at high frequency (design review
# DR-3): {V1, V3, V5} (bridged by C2 and C4), {VL2}, {VL4}.
GROUPS = {"v135": ("v1", "v3", "v5"), "l2": ("l2",), "l4": ("l4",)}


def ladder_with_break(nodes):
    """A copy of nl_ladder in which the sense pins (cmsp, cmsn) of every cell
    that drives one of `nodes` are cut from its outputs: each pin takes its
    node's voltage through a buffer and a 1e6 s low-pass (closed at DC, so
    the operating point is the ladder's own; open at every test frequency),
    plus the global probe cminj (one probe for the group). Buffers, unlike a
    large inductor, leave the operating point as easy to find as the
    ladder's own.
    Returns the netlist and {node: number of cells sensing it}."""
    text = (ROOT / "cells/nl_ladder.spice").read_text()
    out, cut, count = [], set(), {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].upper().startswith("XG") and words[-1] == "nl_gm":
            sp, sn = words[7], words[8]
            if sp[:-1] in nodes:
                words[7], words[8] = f"s_{sp}", f"s_{sn}"
                cut.update((sp, sn))
                count[sp[:-1]] = count.get(sp[:-1], 0) + 1
                line = " ".join(words)
        out.append(line)
    if len(cut) != 2 * len(nodes):
        raise BenchError(f"stab_gm_cm: found sense pins for {sorted(cut)}, wanted every node of {nodes}")
    probe = [line for node in sorted(cut) for line in (
        f"Ebuf_{node} xb_{node} 0 {node} 0 1", f"Rlp_{node} xb_{node} xl_{node} 1",
        f"Clp_{node} xl_{node} 0 1e6", f"Es_{node} s_{node} cminj xl_{node} 0 1")]
    return ladder_variant("\n".join(out), "cminj", probe), count


def ladder_variant(text, global_node, lines):
    """nl_ladder's text with `lines` added inside the subcircuit, before its
    .ends, and `global_node` declared global for the bench to drive."""
    if text.count(".ends nl_ladder") != 1:
        raise BenchError("nl_ladder.spice: no single '.ends nl_ladder' to add a bench's probe before")
    return f".global {global_node}\n" + text.replace(".ends nl_ladder", "\n".join(lines) + "\n.ends nl_ladder")


def bench_stab_gm_cm():
    """The probe drives every sense pin of the group; what returns is the
    common mode that those pins would have sensed, averaged over the cells
    (a node sensed by four cells counts four times). The loop gain is
    T = -return / probe."""
    folder = Path(env("SIGNOFF_DIR"))
    worst = None
    for group, nodes in GROUPS.items():
        path = folder / f"ladder_cmbreak_{group}.spice"
        text, count = ladder_with_break(nodes)
        path.write_text(text)
        ends = {n: (f"xdut.xch.xlad.{n}p", f"xdut.xch.xlad.{n}n") if n != "v5" else ("outp", "outn") for n in nodes}
        ret = " + ".join(f"{count[n]}*(v({p})+v({q}))/2" for n, (p, q) in ends.items())
        group_pm = None
        for code in (0, 7):
            fn = f"cm_{group}_{code}"
            body = f"""Vinj cminj 0 dc 0 ac 1
.control
set num_threads=1
alter vin1 ac = 0
ac dec 40 100 1g
let t = -({ret}) / {sum(count.values())}
wrdata {fn}.txt t
.endc"""
            ngspice(fn, deck(f"stab_gm_cm: common-mode loops of group {group}, trim code {code}", body, code,
                             ladder=path))
            f, (t,) = measure.read_wrdata(folder / f"{fn}.txt", complex_data=True)
            pm = measure.phase_margin_deg(f, t)
            print(f"# group {group}, trim code {code}: pm {pm:.1f} deg, loop gain {abs(t[0]):.3g} at {f[0]:g} Hz")
            group_pm = pm if group_pm is None else min(group_pm, pm)
        emit(f"pm_{group}_deg", group_pm)
        worst = group_pm if worst is None else min(worst, group_pm)
        emit(f"step_{group}_overshoot_pct", cm_step(folder, group, nodes, ends))
    emit("pm_deg", worst)


def cm_step(folder, group, nodes, ends):
    """DR-3's transient check: with every loop closed, a 100 nA common-mode
    current step into each node of the group (trim code 0, the least
    capacitance) at 20 us, from the operating point that Newton finds from
    the power-up's .nodeset (the injections carry no DC), and 50 us after
    it; returns the overshoot of the group's mean common mode over its
    final shift, in percent. (Until commit 648d8bc the deck powered up and
    stepped at 150 us; at tt the step from the operating point read 0.469,
    6.663 and 7.010 % against 0.469, 6.672 and 7.017 %, in a third of the
    time.)"""
    inj = [f"Ginj_{n}{side} 0 {n}{side} cmstep 0 100n" for n in nodes for side in "pn"]
    path = folder / f"ladder_cmstep_{group}.spice"
    path.write_text(ladder_variant((ROOT / "cells/nl_ladder.spice").read_text(), "cmstep", inj))
    mean = " + ".join(f"v({p})+v({q})" for p, q in ends.values())
    body = f"""Vstep cmstep 0 dc 0 pwl(0 0 20u 0 20.01u 1)
.option method=gear
.control
set num_threads=1
tran 0.1u 70u 0 0.1u
let cm = ({mean}) / {2 * len(ends)}
wrdata cmstep_{group}.txt cm
.endc"""
    ngspice(f"cmstep_{group}", deck(f"stab_gm_cm: common-mode current step into group {group}, from the "
                                    "operating point", body, 0, ladder=path))
    t, (cm,) = measure.read_wrdata(folder / f"cmstep_{group}.txt")
    before = np.mean(cm[(t > 10e-6) & (t < 20e-6)])
    after = cm[t > 20e-6] - before
    final = np.mean(after[-20:])
    if abs(final) < 1e-6:
        raise BenchError(f"stab_gm_cm: the step moved group {group}'s common mode by {final:.3g} V, too little to judge")
    return 100.0 * max(0.0, (np.max(after * np.sign(final)) - abs(final)) / abs(final))


# ---------------------------------------------------------------------------
# Loop gain of the input stage's loops (design review R2-1, R2-6)
#
# Each loop is broken at an rppd gate stopper of nl_input, found by its
# connections (model rppd between the feedback node and the gate), never by
# its name: the extracted netlist is flat and renumbers devices. In a copy
# of the netlist that the bench simulates, the stopper's gate end moves to a
# new node brk_<gate>, and a probe closes the loop again between brk_<gate>
# (y, the feedback side) and the gate (x, the amplifier's input), so the
# operating point is the closed loop's. Middlebrook's double injection:
# run 1 a series voltage (Tv = -v_y/v_x), run 2 a shunt current into x
# (Ti = +i_y/i_x); measure.double_injection combines them.

def break_stoppers(netlist, subckt, pairs):
    """Text of `netlist` with, inside .subckt `subckt`, the rppd between each
    (feedback node, gate) pair of `pairs` re-connected from the gate to a
    new node brk_<gate>. Exactly one rppd must join each pair."""
    lines = Path(netlist).read_text().replace("\n+", " ").split("\n")
    inside, hits = False, {pair: 0 for pair in pairs}
    for k, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == subckt
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("x"):
            args = [w for w in words[1:] if "=" not in w]
            if not args or args[-1].lower() != "rppd":
                continue
            ends = [a.lower() for a in args[:2]]
            for fb, gate in pairs:
                if sorted(ends) == sorted((fb, gate)):
                    at = 1 + ends.index(gate)
                    words[at] = f"brk_{gate}"
                    lines[k] = " ".join(words)
                    hits[(fb, gate)] += 1
    for pair, n in hits.items():
        if n != 1:
            raise BenchError(f"loop break: {n} rppd between {pair[0]} and {pair[1]} in {subckt} "
                             f"(wanted exactly one)")
    return "\n".join(lines)


def loop_gain(name, probes, make_deck, control=""):
    """Loop gain T(f) of a loop broken at `probes`: [(gate node, sign)],
    hierarchical names of the gates (x sides), each with its brk_ twin (the
    y side); a differential loop has two probes of opposite sign, each
    driven at 0.5 so that the differential injection is 1. make_deck(body)
    returns the deck around the bench's lines; `control` holds .control
    lines run before the operating point. Returns (f, T)."""
    def node(gate, side):
        head, _, tail = gate.rpartition(".")
        return gate if side == "x" else f"{head}.brk_{tail}"
    amp = 1.0 / len(probes)
    src = "\n".join(
        f"vinj{k} {node(g, 'x')} {node(g, 'y')} dc 0 ac {amp} {0 if sg > 0 else 180}\n"
        f"iinj{k} 0 {node(g, 'x')} dc 0 ac 0" for k, (g, sg) in enumerate(probes))
    vx = " + ".join(f"({sg})*v({node(g, 'x')})" for g, sg in probes)
    vy = " + ".join(f"({sg})*v({node(g, 'y')})" for g, sg in probes)
    iy = " + ".join(f"({sg})*i(vinj{k})" for k, (g, sg) in enumerate(probes))
    swap = "\n".join(f"alter vinj{k} acmag=0\nalter iinj{k} acmag={amp}\n"
                      f"alter iinj{k} acphase={0 if sg > 0 else 180}" for k, (g, sg) in enumerate(probes))
    body = f"""{src}
.option method=gear reltol=1e-4
.control
set num_threads=1
{control}
op
ac dec 40 100 1e9
let vx = {vx}
let vy = {vy}
wrdata {name}_v.txt vx vy
{swap}
ac dec 40 100 1e9
let iy = {iy}
wrdata {name}_i.txt iy
.endc"""
    ngspice(name, make_deck(body))
    folder = Path(env("SIGNOFF_DIR"))
    f, (vxs, vys) = measure.read_wrdata(folder / f"{name}_v.txt", complex_data=True)
    f2, (iys,) = measure.read_wrdata(folder / f"{name}_i.txt", complex_data=True)
    if len(f2) != len(f) or np.any(f2 != f):
        raise BenchError(f"{name}: the two injections ran on different frequency axes")
    tv, ti = measure.injection_ratios(vxs, vys, iys, i_inj=1.0)
    return f, measure.double_injection(tv, ti)


def emit_loop(f, t, at_hz, tname):
    """Figures of a loop gain: |T| at `at_hz`, its phase at the lowest
    frequency (0 deg for negative feedback), unity-gain frequency, phase
    margin."""
    emit(tname, float(np.interp(np.log(at_hz), np.log(f), np.abs(t))))
    emit("t_ph_100", float(np.degrees(np.angle(t[0]))))
    emit("fu_mhz", measure.unity_gain_hz(f, t) / 1e6)
    emit("pm_deg", measure.phase_margin_deg(f, t))


def whole_circuit_loop(name, pairs, probes):
    """A loop of nl_input inside the whole nl_top, in the receiver's fixture
    (the mixer's 1 kOhm a side with its EMF at AC ground, the real ladder,
    test mux and wires), trim code 3."""
    folder = Path(env("SIGNOFF_DIR"))
    cut = folder / f"cells_{name}.spice"
    cut.write_text(break_stoppers(env("SIGNOFF_NETLIST"), "nl_input", pairs))
    return loop_gain(name, probes, lambda body: deck(
        f"{name}: loop gain of nl_input by double injection, in the whole circuit",
        body, 3, netlist=cut), control="alter vin1 acmag=0")


def bench_stab_input():
    """The input stage's differential loop, broken at both gate stoppers
    (gx-g1x, gy-g1y), driven antisymmetrically; T at 2 kHz is DR-1's figure."""
    f, t = whole_circuit_loop("stab_input", [("gx", "g1x"), ("gy", "g1y")],
                              [("xdut.xch.xin.g1x", +1), ("xdut.xch.xin.g1y", -1)])
    emit_loop(f, t, 2e3, "t_2k")


def bench_stab_input_cm():
    """The input stage's common-mode loop, broken at the CMFB pair's gate
    stopper (cms-cmg)."""
    f, t = whole_circuit_loop("stab_input_cm", [("cms", "cmg")], [("xdut.xch.xin.cmg", +1)])
    emit_loop(f, t, 1e3, "t_1k")


def without_subckt(path, name):
    """Text of the netlist at `path` with .subckt `name` left out."""
    out, skip = [], False
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name:
            skip = True
        if not skip:
            out.append(line)
        if skip and words and words[0].lower().startswith(".ends"):
            skip = False
    return "\n".join(out)


def bench_input_loop():
    """The input stage on the block alone (the drawn block's configuration):
    nl_input from the netlist that signoff simulates (extracted where drawn),
    fed by nl_bias, driven from the mixer's 2 kOhm differential source at
    vdd/2, and loaded as in the receiver: the ladder's two input cells
    (nl_gm, their outputs held at the common mode, as the ladder's V1 node
    does for the input), the test path with test_en low (its mux and short
    on aop/aon and inp/inn), and nl_chan's and nl_top's estimated wires. Blocks that the
    configuration does not list come from their schematics in cells/.

    Figures: the differential loop's gain and phase margin (the loop broken
    at the gate stoppers, found by their connections); and the closed-loop
    gain from the EMF at 2 kHz of that netlist and of the schematic
    (cells/nl_input.spice) in the same fixture, and their difference,
    gain_err_db. LVS holds every size to 1 % but lets a resistor drawn as
    straight segments differ from a bent one by 2 w a bend (about 6 % on
    Rf): gain_err_db is where a drawn Rf or Rin of the wrong length shows."""
    folder = Path(env("SIGNOFF_DIR"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    listed = read_subckts(netlist)
    if "nl_input" not in listed:
        raise BenchError("input_loop: SIGNOFF_NETLIST holds no nl_input")
    cut = folder / "cells_input_loop.spice"
    cut.write_text(break_stoppers(netlist, "nl_input", [("gx", "g1x"), ("gy", "g1y")]))
    others = folder / "cells_input_loop_others.spice"
    others.write_text(without_subckt(netlist, "nl_input"))
    extra = [f".include {ROOT / 'cells' / (c + '.spice')}" for c in ("nl_bias", "nl_gm", "nl_testpath")
             if c not in listed]

    def make(cells, body, what, start=(), ramp=False):
        supply = (["Vdd vdd 0 dc 0 pwl(0 0 10u {vdd})", "Vcm cmsrc 0 dc 0 pwl(0 0 10u {vdd/2})"] if ramp
                  else ["Vdd vdd 0 dc {vdd}", "Vcm cmsrc 0 dc {vdd/2}"])
        return "\n".join([
            f"input_loop: {what} of nl_input alone, real source and receiver load",
            f".include {env('SIGNOFF_HEADER')}",
            *[f".include {c}" for c in cells],
            *extra,
            *supply,
            "Vin vin 0 dc 0 ac 0",
            "Esp sp cmsrc vin 0 0.5",
            "Esn sn cmsrc vin 0 -0.5",
            "Rsp sp inp 1k",
            "Rsn sn inn 1k",
            "XBIAS vdd 0 vcm ibn ibp bias_ok 0 tbias nl_bias",
            "XIN vdd 0 inp inn aop aon vcm ibn ibp nl_input",
            "* the ladder's two input cells (the Norton source into V1)",
            "XGI1 vdd 0 aop aon v1p v1n v1p v1n vcm ibn ibp nl_gm",
            "XGI2 vdd 0 aop aon v1p v1n v1p v1n vcm ibn ibp nl_gm",
            "Vv1p v1p cmsrc dc 0",
            "Vv1n v1n cmsrc dc 0",
            "* the test path, off (test_en low): short on inp/inn, mux on aop/aon",
            "XTP vdd 0 inp inn aop aon cmsrc cmsrc tpadp tpadn 0 0 0 tbias nl_testpath",
            "CPP tpadp 0 10p",
            "CPN tpadn 0 10p",
            "* nl_chan's and nl_top's estimated wires on these nets",
            "CWAP aop 0 32f", "CWAN aon 0 32f", "CWIP inp 0 16f", "CWIN inn 0 16f",
            "CWBN ibn 0 40f", "CWBP ibp 0 40f", "CWCM vcm 0 40f",
            KLU, *start, body, ".end", ""])

    def powered(cells, tag):
        """The .include of a .nodeset file from a 1 ms power-up of this
        fixture with these cells (the supply and common mode ramped in
        10 us): at slow, with nl_bias's start-up and bias_ok logic, Newton,
        gmin and source stepping on KLU missed this fixture's operating
        point and ngspice fell back to its transient op (failure notes,
        Benches 23)."""
        name = f"input_loop_powerup_{tag}"
        body = f"""
.option method=gear
.control
set num_threads=1
tran 1u {POWER_UP_S:g} {0.99 * POWER_UP_S:g} {POWER_UP_STEPS[0]:g}
set filetype=ascii
write {name}.raw
.endc"""
        ngspice(name, make(cells, body, "power-up", ramp=True))
        _, names, values = measure.read_raw(folder / f"{name}.raw")
        if "v(ibn)" not in names or values[-1, names.index("v(ibn)")] < 0.25:
            raise BenchError(f"{name}: the bias is dead at the end of the power-up")
        path = folder / f"{name}.inc"
        path.write_text(f"* the end of {name}, as .nodeset (benches/run.py, bench_input_loop)\n"
                        + "\n".join(measure.nodesets(names, values[-1])) + "\n")
        return [f".include {path}"]

    drawn = powered([netlist], "drawn")
    f, t = loop_gain("input_loop", [("xin.g1x", +1), ("xin.g1y", -1)],
                     lambda body: make([cut], body, "differential loop gain", drawn))
    emit_loop(f, t, 2e3, "t_2k")

    def gain(name, cells, start):
        body = f"""
.option method=gear reltol=1e-4
.control
set num_threads=1
alter vin acmag=1
op
ac lin 1 2k 2k
let g = vdb(aop,aon)
echo "{name} = $&g"
.endc"""
        log = ngspice(f"input_loop_{name}", make(cells, body, "closed-loop gain from the EMF at 2 kHz", start))
        return logged(log, name, "input_loop")
    g = gain("gain_db", [netlist], drawn)
    schematic = [others, ROOT / "cells/nl_input.spice"]
    g_sch = gain("gain_schematic_db", schematic, powered(schematic, "schematic"))
    emit("gain_db", g)
    emit("gain_schematic_db", g_sch)
    emit("gain_err_db", g - g_sch)


BENCHES = {"ac": bench_ac, "noise": bench_noise, "thd": bench_thd, "func": bench_func,
           "testpath": bench_testpath, "op_margins": bench_op_margins, "offset": bench_offset,
           "short_noise": bench_short_noise,
           "stab_gm_cm": bench_stab_gm_cm, "stab_input": bench_stab_input,
           "stab_input_cm": bench_stab_input_cm, "input_loop": bench_input_loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: run.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (BenchError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
