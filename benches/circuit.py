import contextlib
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

# levels above the leaf cells, children first, and the fixture around the top
LEVELS = ("nl_ladder", "nl_chan", "nl_top")
FIXTURE = ROOT / "benches/fixture.inc"

PARAMS = dict(ramp=0, tramp="10u", f1="2k", a1=0, f2="25k", a2=0, tdel=0)

# The extracted input stage brings about a thousand coupling capacitors and
# nets that only capacitors touch: ngspice's default solver fills in on them
# (40 s against 1.7 s a factor), and KLU's operating point needs the 1 TOhm
# shunt to give those nets a DC path. KLU gives wrong .noise, so noise decks
# keep the default solver.
KLU = ".option klu rshunt=1e12"

POWER_UP_S = 1e-3
# the power-up's tries: (reltol, largest step); the header's 1e-4 is the reference
POWER_UP_TRIES = ((3e-4, 10e-6), (1e-4, 10e-6), (1e-4, 2e-6))

# ngspice lines that make a run's results worthless
_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|Timestep too small|no such command|"
                     r"^Undefined parameter|Unable to open input file", re.M)
_OP_FAILED = re.compile(r"op failed|operating point could not be simulated", re.I)
# the fallback after gmin and source stepping: 10 us of transient from 0 V
_OP_TRANSIENT = re.compile(r"^Note: Transient op started", re.M)

# nodes that take the trim code's state: the banks' bit inverters, the trim
# pins and their drivers
_CODE_NODES = re.compile(r"(^|\.)(t[012]b|trim[012]|tr[012]s)$")
# nodes that take the test pins' state: the test path, the follower bias,
# the pads and the pins with their drivers
_PIN_NODES = re.compile(r"(^|\.)xtp\.|(^|\.)(tbias|tpadp|tpadn|test_en\w*|test_short|test_sel|ten|tei|teq|tsh|tsl)$|"
                        r"\.xbias\.(spt|tsw|snt)$")

_powerups = {}          # (header, pins, code): (names, values, the run's words) of the run that starts that state
_nodesets = {}
# a test pin's driver in a bench's pins: its source line
_SOURCE = re.compile(r"^(V\w+) (\w+) 0 dc (\S+)$", re.M)


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff (signoff sim or signoff run)")
    return value


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name}: no valid value")
    print(f"{name} = {value:.6g}")


def logged(log, name, bench):
    """The number that a deck echoed as `name = number`."""
    m = re.search(rf"^{name} = (\S+)", log, re.M)
    if not m:
        raise BenchError(f"{bench}: {name} missing from the log")
    return float(m.group(1))


def db(h):
    return 20 * np.log10(np.abs(h))


def folder():
    return Path(env("SIGNOFF_DIR"))


def code_bits(code):
    return dict(b2=(code >> 2) & 1, b1=(code >> 1) & 1, b0=code & 1)


def deck(title, body, code=0, params=None, ladder=None, netlist=None, klu=True, pins="", any_code=False,
         any_pins=False):
    """A whole-circuit deck around the bench's lines. With ramp=1 the
    fixture powers the circuit up from 0 V; otherwise its sources are DC
    and the deck starts from the bench's power-up (nodeset)."""
    p = dict(PARAMS, **(params or {}))
    p.update(code_bits(code))
    levels = {name: ROOT / "cells" / f"{name}.spice" for name in LEVELS}
    if ladder:
        levels["nl_ladder"] = ladder
    start = [] if p["ramp"] == 1 else [f".include {nodeset(pins, code, any_code, any_pins)}"]
    return "\n".join([
        title,
        f".include {env('SIGNOFF_HEADER')}",
        f".include {netlist or env('SIGNOFF_NETLIST')}",
        *[f".include {path}" for path in levels.values()],
        ".param " + " ".join(f"{k}={v}" for k, v in p.items()),
        f".include {FIXTURE}",
        KLU if klu else "* the default solver: this deck runs .noise",
        *start,
        body,
        ".end",
        "",
    ])


def _run(name, text):
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder(), capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder() / f"{name}.log").write_text(log)
    return run.returncode, log


def op_failed(log):
    return bool(_OP_FAILED.search(log) or _OP_TRANSIENT.search(log))


def ngspice(name, text):
    """Run one deck in SIGNOFF_DIR; return its log, or raise on any error."""
    path = folder() / f"{name}.sp"
    path.write_text(text)
    code, log = _run(name, text)
    # KLU's operating point fails now and then where the default solver's does not
    if KLU in text.split("\n") and op_failed(log):
        print(f"# {name}: the operating point failed on KLU (see {name}.klu.log); run again on the default solver")
        (folder() / f"{name}.klu.log").write_text(log)
        text = "\n".join("* KLU left out: its operating point failed here" if line == KLU else line
                         for line in text.split("\n"))
        path.write_text(text)
        code, log = _run(name, text)
    bad = _ERRORS.search(log) or _OP_FAILED.search(log) or _OP_TRANSIENT.search(log)
    if code != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad.group(0).strip() if bad else 'exit ' + str(code)} "
                         f"(see {folder() / (name + '.log')})")
    return log


def power_up(pins="", code=0, stop=POWER_UP_S, keep=None):
    """The circuit powered up from 0 V with these test pins and this trim
    code, a transient to `stop`. Returns (names, values) of the raw file:
    the points from `keep` to `stop`, or the last 1 % without it."""
    key = (env("SIGNOFF_HEADER"), pins, code)
    if powered(key) and keep is None:
        return _powerups[key][:2]
    name = f"powerup{len(_powerups)}"
    start = keep if keep is not None else 0.99 * stop
    even = "\nlinearize" if keep is not None else ""
    # The power-up only starts Newton, so it runs looser than the header; a
    # try whose step collapses (seen at slow with reltol 1e-3, failure notes,
    # Benches 22) runs again with the next.
    for k, (reltol, max_step) in enumerate(POWER_UP_TRIES):
        body = f"""{pins}
.option method=gear reltol={reltol:g}
.control
set num_threads=1
tran 1u {stop:g} {start:g} {max_step:g}{even}
set filetype=ascii
write {name}.raw
.endc"""
        try:
            ngspice(name, deck(f"{name}: power-up of the whole circuit at trim code {code}", body, code,
                               dict(ramp=1)))
            break
        except BenchError as err:
            if k == len(POWER_UP_TRIES) - 1 or "Timestep too small" not in str(err):
                raise
            print(f"# {name}: the step collapsed at reltol {reltol:g} with steps up to {max_step:g} s (see "
                  f"{name}.try{k}.log); run again at reltol {POWER_UP_TRIES[k + 1][0]:g} with steps up to "
                  f"{POWER_UP_TRIES[k + 1][1]:g} s")
            (folder() / f"{name}.log").rename(folder() / f"{name}.try{k}.log")
    _, names, values = measure.read_raw(folder() / f"{name}.raw")
    if "v(xdut.ibn)" not in names:
        raise BenchError(f"{name}: the raw file holds no v(xdut.ibn)")
    vbn = values[-1, names.index("v(xdut.ibn)")]
    if vbn < 0.25:
        raise BenchError(f"{name}: the bias is dead at the end of the power-up (ibn {vbn:.4g} V)")
    _powerups[key] = (names, values, f"{name} (power-up at code {code})")
    return names, values


def powered(key):
    """Whether the state `key` has a power-up of its own."""
    return key in _powerups and _powerups[key][2].startswith("powerup")


def nodeset(pins="", code=0, any_code=False, any_pins=False):
    """The .nodeset file of a deck in this state. The bench's first power-up
    at this header is its base. A state with other test pins is first
    reached from the base's operating point by a short transient that steps
    the pins (switch_pins); a state with another trim code takes the base's
    end less the nodes that the code sets, which Newton finds from the rest
    (the banks' switch nodes sit within a few mV of their node in either
    state). any_code, any_pins: for a deck that alters the trim drivers or
    the test pins itself."""
    header = env("SIGNOFF_HEADER")
    key = (header, pins, code, any_code, any_pins)
    if key in _nodesets:
        return _nodesets[key]
    base = next((k for k in _powerups if k[0] == header), None)
    if base is None:
        power_up(pins, code)
        base = (header, pins, code)
    source = (header, pins, code)
    if source not in _powerups:
        source = (header, pins, base[2])
        if source not in _powerups and not any_pins:
            switch_pins(base, pins)
        if source not in _powerups:
            source = base
    names, values, words = _powerups[source]
    drop = [rx for rx, differs in ((_CODE_NODES, any_code or source[2] != code),
                                   (_PIN_NODES, any_pins and source[1] != pins)) if differs]
    keep = [k for k, n in enumerate(names)
            if not any(rx.search(n[2:-1] if n.startswith("v(") else n) for rx in drop)]
    lines = measure.nodesets([names[k] for k in keep], values[-1, keep])
    path = folder() / f"nodeset{len(_nodesets)}.inc"
    path.write_text(f"* the end of the run in state {words}" +
                    (", less the nodes that the code or pins set" if drop else "") + ", as .nodeset\n"
                    + "\n".join(lines) + "\n")
    _nodesets[key] = path
    return path


def switch_pins(base, pins, hold=30e-6):
    """The state with these test pins, reached from the base's operating
    point: the pins' sources step from the base's levels at 1 us, and the
    circuit settles for `hold`."""
    header, base_pins, code = base
    before = {m.group(1).lower(): m.group(3) for m in _SOURCE.finditer(base_pins)}

    def step(m):
        was = before.get(m.group(1).lower(), "0")
        return f"{m.group(1)} {m.group(2)} 0 dc {was} pwl(0 {was} 1u {was} 1.01u {m.group(3)})"
    stepped = _SOURCE.sub(step, pins)
    name = f"switch{len(_powerups)}"
    body = f"""{stepped}
.option method=gear
.control
set num_threads=1
tran 0.1u {hold:g} {0.99 * hold:g} 1u
set filetype=ascii
write {name}.raw
.endc"""
    ngspice(name, deck(f"{name}: from the power-up's state, the test pins stepped and held {hold * 1e6:g} us",
                       body, code, pins=base_pins))
    _, names, values = measure.read_raw(folder() / f"{name}.raw")
    if values[-1, names.index("v(xdut.ibn)")] < 0.25:
        raise BenchError(f"{name}: the bias is dead after the pins stepped")
    _powerups[(header, pins, code)] = (names, values, f"{name} (test pins stepped at code {code})")


def simulate(name, title, body, code=0, pins="", **kw):
    """ngspice on a deck in this state; where the operating point fails from
    a nodeset taken from another state, the bench powers up in this state and
    runs the deck again from that."""
    try:
        return ngspice(name, deck(title, body, code, pins=pins, **kw))
    except BenchError as err:
        if powered((env("SIGNOFF_HEADER"), pins, code)) or not op_failed((folder() / f"{name}.log").read_text()):
            raise
        print(f"# {name}: no operating point from the other state's nodeset ({err}); power up in this state")
        power_up(pins, code)
        for key in [k for k in _nodesets if k[:3] == (env("SIGNOFF_HEADER"), pins, code)]:
            del _nodesets[key]
        return ngspice(name, deck(title, body, code, pins=pins, **kw))


def sweep_codes(name, pins="", lo=100, hi=1e6, per_decade=100, probe="v(outp,outn)"):
    """.ac at trim codes 0..7: {code: (f, H)}, H the probe (the differential
    output) over the differential source EMF. One deck steps the trim drivers
    from code 0 through 7, each .ac from the nodeset of the bench's power-up."""
    vdd = float(env("SIGNOFF_VDD"))
    steps = []
    for code in range(8):
        bits = code_bits(code)
        steps += [f"alter vtr{k} dc = {bits[f'b{k}'] * vdd:g}" for k in range(3)]
        steps += [f"ac dec {per_decade} {lo:g} {hi:g}", f"wrdata {name}_{code}.txt {probe}"]
    body = "\n".join([pins, ".control", "set num_threads=1", *steps, ".endc"])
    text = deck(f"{name}: .ac at trim codes 0 to 7", body, 0, pins=pins, any_code=True)
    try:
        ngspice(name, text)
    except BenchError as err:
        if not op_failed((folder() / f"{name}.log").read_text()):
            raise
        print(f"# {name}: an operating point failed in the stepped sweep ({err}); each code on its own")
        for code in range(8):
            body = "\n".join([pins, ".control", "set num_threads=1", f"ac dec {per_decade} {lo:g} {hi:g}",
                              f"wrdata {name}_{code}.txt {probe}", ".endc"])
            simulate(f"{name}_{code}", f"{name}: .ac at trim code {code}", body, code, pins)
    out = {}
    for code in range(8):
        f, (h,) = measure.read_wrdata(folder() / f"{name}_{code}.txt", complex_data=True)
        out[code] = (f, h)
    return out


def pick(responses):
    code, f3 = measure.pick_trim_code({c: (f, db(h)) for c, (f, h) in responses.items()})
    print("# -3 dB frequency by code: " + ", ".join(f"{c}: {f3[c] / 1e3:.3f} kHz" for c in sorted(f3)))
    print(f"code = {code}")
    return code


def emit_response(f, h):
    mag = db(h)
    emit("gain_db", measure.gain_at_db(f, mag, 2e3))
    emit("ripple_db", measure.ripple_db(f, mag))
    emit("atten_db", measure.attenuation_db(f, mag))
    emit("f3db_khz", measure.f3db_hz(f, mag) / 1e3)
    n1, n2 = measure.notch_frequencies_hz(f, mag)
    emit("notch1_khz", n1 / 1e3)
    emit("notch2_khz", n2 / 1e3)
    emit("gain_100hz_db", measure.gain_at_db(f, mag, 100.0))


def tran(name, title, code, params, stop, save, pins="", ramp=True, step="0.5u", method="gear"):
    """A transient with the bench's tones, from 0 V (ramp) or from the
    operating point; steps up to `step`. Returns (t, differential output)."""
    body = f"""{pins}
.option method={method} reltol=1e-4
.save {save}
.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata {name}.txt v(outp,outn) v(xdut.ibn)
.endc"""
    if ramp:
        ngspice(name, deck(title, body, code, dict(params, ramp=1), pins=pins))
    else:
        simulate(name, title, body, code, pins, params=dict(params, ramp=0))
    t, (vout, vbn) = measure.read_wrdata(folder() / f"{name}.txt")
    if np.mean(vbn[t > 0.8 * t[-1]]) < 0.25:
        raise BenchError(f"{name}: the bias is dead at the end of the run (ibn low)")
    return t, vout


def settled_window(names, values, nodes, what):
    """The kept end of a power-up: time and each node's record, and their
    time averages, once the window holds 20 points over 100 us or more and
    the bias is alive in it."""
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


def test_pins(en=0, short=0, sel=0, en_i=None, en_q=None):
    """The test pins driven through 1 kOhm; the pair's channel enables too
    where en_i and en_q are given."""
    level = {0: "0", 1: "{vdd}"}
    lines = [f"* test pins driven through 1 kOhm: test_en {en}, test_short {short}, test_sel {sel}",
             f"Vten ten 0 dc {level[en]}", "Rten ten test_en 1k",
             f"Vtsh tsh 0 dc {level[short]}", "Rtsh tsh test_short 1k",
             f"Vtsl tsl 0 dc {level[sel]}", "Rtsl tsl test_sel 1k"]
    if en_i is not None:
        lines += [f"* channel enables: test_en_i {en_i}, test_en_q {en_q}",
                  f"Vtei tei 0 dc {level[en_i]}", "Rtei tei test_en_i 1k",
                  f"Vteq teq 0 dc {level[en_q]}", "Rteq teq test_en_q 1k"]
    return "\n".join(lines)


def use_top(levels, fixture, **params):
    """Every deck of this run on another top level (the I/Q pair): the
    levels above the leaf cells that it needs, children first, its fixture,
    and that fixture's own parameters."""
    global LEVELS, FIXTURE
    LEVELS, FIXTURE = tuple(levels), Path(fixture)
    PARAMS.update(params)


def main(bench):
    """Run a bench function; a failure prints its reason and exits 1."""
    try:
        bench()
    except (BenchError, ValueError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


def header_copy(tag, edit):
    """A copy of signoff's header in SIGNOFF_DIR, its lines passed through
    edit(lines) -> lines."""
    lines = Path(env("SIGNOFF_HEADER")).read_text().split("\n")
    path = folder() / f"header_{tag}.spice"
    path.write_text("\n".join(edit(lines)))
    return path


@contextlib.contextmanager
def using_header(path):
    old = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = old


def mismatch_header(seed=1):
    """The corner's header with the kit's mismatch sections and this seed,
    as signoff writes a mismatch sample's."""
    def edit(lines):
        out, libs, seeds = [], 0, 0
        for line in lines:
            m = re.match(r"(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", line, re.I)
            if m:
                line, libs = f"{m.group(1)}{m.group(2)}_mismatch", libs + 1
            elif re.match(r"\.option\s", line, re.I) and "seed=" in line:
                line, seeds = re.sub(r"seed=\d+", f"seed={seed}", line), seeds + 1
            out.append(line)
        if libs != 5 or seeds != 1:
            raise BenchError(f"the header has {libs} MOS, resistor, capacitor and HBT sections and {seeds} seed "
                             f"options, not 5 and 1")
        return out
    return header_copy(f"seed{seed}", edit)
