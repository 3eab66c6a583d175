import subprocess

import numpy as np

from circuit import ROOT, BenchError, emit, env, folder, main, ngspice, deck, pick, sweep_codes
import measure  # noqa: E402

EDGE = 5e-9          # the tester's edges
TCK = 1e-6           # the tester's tck period for the releasing patterns (1 MHz)
TCK_EARLY = 0.5e-6   # and for the early one (2 MHz), which must end early in the ramp
EARLY = 0.5e-6       # the early pattern starts here, during the supply ramp
LOAD = 2.5e-3        # the first pattern after bias_ok starts here
HOLD = 50e-6         # each pattern's enable held this long before the next or the end
WANTED = 2e3
AMP = 0.01
# the register's outputs, in the wrapper's order
OUTPUTS = ["en", "en_i", "en_q", "short", "sel", "tdo", "unknown"]


def pattern(start, bits, period):
    """The tester's tck, tdi and tld for one pattern from `start`: two tck
    edges for the reset synchroniser, one for each bit of `bits` (tdi set
    half a period before its edge, on tck's falling edge), then one with tld
    high. Returns the three PWL point lists and the time of the loading
    edge."""
    tck, tdi, tld = [], [], []
    seq = [(0, 0), (0, 0)] + [(b, 0) for b in bits] + [(0, 1)]
    for k, (d, ld) in enumerate(seq):
        t0 = start + k * period           # a falling edge (or the start): data changes
        rise, fall = t0 + period / 2, t0 + period
        tck += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
        tdi += [(t0, None), (t0 + EDGE, d)]
        tld += [(t0, None), (t0 + EDGE, ld)]
    end = start + len(seq) * period
    tdi += [(end, None), (end + EDGE, 0)]
    tld += [(end, None), (end + EDGE, 0)]
    return tck, tdi, tld, start + (len(seq) - 1) * period + period / 2


def pwl(points, vdd):
    """PWL text from (t, level) points; a level None holds the previous one."""
    out, level = ["0 0"], 0
    for t, lv in points:
        level = level if lv is None else lv
        out.append(f"{t:.9g} {level * vdd:.6g}")
    return " ".join(out)


def powerup(name, pins, channels, loads, probe="v(outp,outn)"):
    """The circuit powered up from 0 V with nl_testctl in Icarus through
    d_cosim, trst_n high, the wanted tone from t = 0: while bias_ok is low
    the tester clocks and loads 1, 1, 1, 1; from LOAD it loads each pattern
    of `loads` in turn, HOLD apart. pins: {register output: the pin it drives
    through 1 kOhm}; channels: {label: differential output}; probe: what the
    code sweep reads. Prints the
    flag's rise, every enable before bias_ok and in normal mode, each
    enable after each load, the unknown flag and each channel's gain."""
    vdd = float(env("SIGNOFF_VDD"))
    vvp = folder() / "nl_testctl_cosim.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/nl_testctl.sv"),
                           str(ROOT / "benches/nl_testctl_cosim.sv")], capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"iverilog failed: {comp.stdout}{comp.stderr}")

    code = pick(sweep_codes(f"{name}_pick", lo=1e3, hi=1e5, per_decade=50, probe=probe))

    ck, di, ld, t_early = pattern(EARLY, [1, 1, 1, 1], TCK_EARLY)
    t_loads = []
    for k, bits in enumerate(loads):
        c, d, l, t = pattern(LOAD + k * (HOLD + 10 * TCK), bits, TCK)
        ck, di, ld = ck + c, di + d, ld + l
        t_loads.append(t)
    stop = t_loads[-1] + HOLD
    drivers = [f"{out}_drv" if out in pins else out for out in OUTPUTS]
    enables = [p for p in pins.values() if p.startswith("test_en")]
    watched = ["v(xdut.ibn)", "v(bias_ok)", *[f"v({p})" for p in enables], "v(unknown)"]
    reads = [*channels.values(), *watched]
    saves = [f"v({node})" for out in channels.values() for node in out[2:-1].split(",")] + watched
    body = "\n".join([
        "* ---- nl_testctl in Icarus, through d_cosim ----",
        f"* the tester: trst_n high throughout; tck, tdi, tld with {EDGE * 1e9:g} ns edges",
        f"Vtrst trst_n 0 dc {vdd}",
        f"Vtck tck 0 pwl({pwl(ck, vdd)})",
        f"Vtdi tdi 0 pwl({pwl(di, vdd)})",
        f"Vtld tld 0 pwl({pwl(ld, vdd)})",
        "* the register's inputs: one threshold at vdd/2 (in_low = in_high, so no",
        "* unknown state reaches Verilog between them) and 0.2 ns, about an input",
        "* buffer's delay in the flow's slow corner; bias_ok loads the circuit with",
        "* 5 fF, an input buffer's 2.3 fF (sg13g2_buf_1, typical Liberty) and its wire",
        "CBOK bias_ok 0 5f",
        "AIN [tck trst_n tdi tld bias_ok] [d_tck d_trst_n d_tdi d_tld d_bias_ok] bridge_in",
        f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.2n fall_delay=0.2n",
        f"ATC [d_tck d_trst_n d_tdi d_tld d_bias_ok] [{' '.join('d_' + o for o in OUTPUTS)}] testctl",
        "* the compiled register by its name in the run's folder (ngspice's working",
        "* folder): ngspice lowercases the netlist, so a path with capitals fails",
        f'.model testctl d_cosim simulation="ivlng" sim_args=["{vvp.name}"]',
        "* the register's outputs: CMOS levels with 1 ns edges, into the test pins",
        "* through 1 kOhm (as the trim drivers); the others unloaded",
        f"AOUT [{' '.join('d_' + o for o in OUTPUTS)}] [{' '.join(drivers)}] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n",
        *[f"R{out.upper()} {out}_drv {pin} 1k" for out, pin in pins.items()],
        ".option method=gear reltol=1e-4",
        ".save " + " ".join(saves),
        "* steps up to 5 us (the PWL edges and the bridges' events set their own",
        "* steps): at tt every figure of nl_top read as with 2 us, gain to 0.001 dB",
        ".control",
        "set num_threads=1",
        f"tran 0.5u {stop:.9g} 0 5u",
        f"wrdata {name}.txt {' '.join(reads)}",
        ".endc"])
    ngspice(name, deck(f"{name}: power-up with nl_testctl (d_cosim, Icarus), trst_n high, 2 kHz wanted tone",
                       body, code, dict(ramp=1, a1=AMP)))
    t, cols = measure.read_wrdata(folder() / f"{name}.txt")
    out = dict(zip([*channels, "vbn", "ok", *enables, "unknown"], cols))
    vbn, ok = out["vbn"], out["ok"]

    before = (t > 0.8 * LOAD) & (t < LOAD)
    if np.mean(vbn[before]) < 0.25:
        raise BenchError(f"{name}: the bias is dead before the patterns (ibn low)")
    # the last rise of bias_ok through vdd/2, after which it stays high, counts
    above = ok > vdd / 2
    rises = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    if len(rises) == 0 or not above[-1]:
        raise BenchError(f"{name}: bias_ok is not high at the end")
    t_ok = t[rises[-1]]
    if t_ok > LOAD:
        raise BenchError(f"{name}: bias_ok rose at {t_ok:.4g} s, after the patterns began")
    for k in rises[:-1]:
        print(f"# bias_ok rose through vdd/2 at {t[k] * 1e6:.3f} us and fell again")
    if t_ok < t_early:
        print(f"# bias_ok rose at {t_ok * 1e6:.3f} us, before the early pattern's load ({t_early * 1e6:.3f} us)")
    if not np.any(t < t_ok) or t[-1] < stop - 1e-6:
        raise BenchError(f"{name}: the record misses its start or its end")
    normal = (t >= t_ok) & (t < t_loads[0])

    emit("bias_ok_us", t_ok * 1e6)
    emit("bias_ok_rises", len(rises))
    emit("ibn_at_ok", float(np.interp(t_ok, t, vbn)) / np.mean(vbn[before]))
    emit("en_before_ok", max(np.max(out[p][t < t_ok]) for p in enables) / vdd)
    emit("en_normal", max(np.max(out[p][normal]) for p in enables) / vdd)
    for k, t_load in enumerate(t_loads):
        held = (t > t_load + 10e-6) & (t < t_load + HOLD - 1e-6)
        if not np.any(held):
            raise BenchError(f"{name}: no record after load {k + 1}")
        for p in enables:
            emit(f"{p.replace('test_', '')}_after{k + 1 if len(t_loads) > 1 else ''}", np.mean(out[p][held]) / vdd)
    emit("unknown", 1.0 if np.max(out["unknown"]) > vdd / 2 else 0.0)
    for label, _ in channels.items():
        amp = measure.tone_amplitudes(t[t < t_loads[0]], out[label][t < t_loads[0]], [WANTED], settle=1.5e-3)
        emit(f"gain{'_' + label if label else ''}_db", 20 * np.log10(amp[WANTED] / AMP))


def bench():
    # nl_top: one channel, test_en on its pin; the releasing pattern sets test_en
    powerup("testctl_powerup", {"en": "test_en", "short": "test_short", "sel": "test_sel"},
            {"": "v(outp,outn)"}, [[1, 0, 0, 0]])


if __name__ == "__main__":
    main(bench)
