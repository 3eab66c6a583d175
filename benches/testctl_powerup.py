import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import circuit as run  # noqa: E402
from circuit import BenchError, emit, env  # noqa: E402

import measure  # noqa: E402  (run put the project's root on the path)

EDGE = 5e-9          # the tester's edges
TCK = 1e-6           # the tester's tck period for the releasing pattern (1 MHz)
TCK_EARLY = 0.5e-6   # and for the early one (2 MHz), which must end early in the ramp
EARLY = 0.5e-6       # the early pattern starts here, during the supply ramp
LOAD = 2.5e-3        # the pattern that releases test_en starts here
STOP = LOAD + 50e-6  # test_en has stayed high for about 44 us by then
WANTED = 2e3
AMP = 0.01


def pattern(start, bits, period):
    """The tester's tck, tdi and tld for one pattern from `start`: two tck
    edges for the reset synchroniser, one for each bit of `bits` (tdi set
    half a period before its edge, on tck's falling edge), then one with tld
    high. Returns the three PWL point lists and the time of the last edge."""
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


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    vvp = folder / "nl_testctl_cosim.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/nl_testctl.sv"),
                           str(ROOT / "benches/nl_testctl_cosim.sv")], capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"iverilog failed: {comp.stdout}{comp.stderr}")

    code = run.pick(run.sweep_codes("testctl_pick", lo=1e3, hi=1e5, per_decade=50))

    ck1, di1, ld1, t_early = pattern(EARLY, [1, 1, 1, 1], TCK_EARLY)
    ck2, di2, ld2, t_load = pattern(LOAD, [1, 0, 0, 0], TCK)
    body = f"""* ---- nl_testctl in Icarus, through d_cosim ----
* the tester: trst_n high throughout; tck, tdi, tld with {EDGE * 1e9:g} ns edges
Vtrst trst_n 0 dc {vdd}
Vtck tck 0 pwl({pwl(ck1 + ck2, vdd)})
Vtdi tdi 0 pwl({pwl(di1 + di2, vdd)})
Vtld tld 0 pwl({pwl(ld1 + ld2, vdd)})
* the register's inputs: one threshold at vdd/2 (in_low = in_high, so no
* unknown state reaches Verilog between them) and 0.2 ns, about an input
* buffer's delay in the flow's slow corner; bias_ok loads nl_top with 5 fF,
* an input buffer's 2.3 fF (sg13g2_buf_1, typical Liberty) and its wire
CBOK bias_ok 0 5f
AIN [tck trst_n tdi tld bias_ok] [d_tck d_trst_n d_tdi d_tld d_bias_ok] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.2n fall_delay=0.2n
ATC [d_tck d_trst_n d_tdi d_tld d_bias_ok] [d_en d_en_i d_en_q d_short d_sel d_tdo d_unknown] testctl
* the compiled register by its name in the run's folder (ngspice's working
* folder): ngspice lowercases the netlist, so a path with capitals fails
.model testctl d_cosim simulation="ivlng" sim_args=["{vvp.name}"]
* the register's outputs: CMOS levels with 1 ns edges, into nl_top's test
* pins through 1 kOhm (as the trim drivers); the channel enables, tdo and
* unknown unloaded
AOUT [d_en d_en_i d_en_q d_short d_sel d_tdo d_unknown] [en_drv en_i en_q short_drv sel_drv tdo unknown] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
RTEN en_drv test_en 1k
RTSH short_drv test_short 1k
RTSE sel_drv test_sel 1k
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xdut.ibn) v(bias_ok) v(test_en) v(unknown)
* steps up to 5 us (the PWL edges and the bridges' events set their own
* steps): at tt every figure read as with 2 us, gain_db to 0.001 dB
.control
set num_threads=1
tran 0.5u {STOP:.9g} 0 5u
wrdata testctl_powerup.txt v(outp,outn) v(xdut.ibn) v(bias_ok) v(test_en) v(unknown)
.endc"""
    text = run.deck("testctl_powerup: power-up with nl_testctl (d_cosim, Icarus), trst_n high, "
                    "2 kHz wanted tone", body, code, dict(ramp=1, a1=AMP))
    run.ngspice("testctl_powerup", text)
    t, (vout, vbn, ok, en, unk) = measure.read_wrdata(folder / "testctl_powerup.txt")

    if np.mean(vbn[(t > 0.8 * LOAD) & (t < LOAD)]) < 0.25:
        raise BenchError("testctl_powerup: the bias is dead before the pattern (ibn low)")
    # bias_ok's rises through vdd/2; the last one, after which it stays high,
    # is the one that counts (it may follow the supply up early in the ramp
    # and fall again before the bias runs)
    above = ok > vdd / 2
    rises = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    if len(rises) == 0 or not above[-1]:
        raise BenchError("testctl_powerup: bias_ok is not high at the end")
    t_ok = t[rises[-1]]
    if t_ok > LOAD:
        raise BenchError(f"testctl_powerup: bias_ok rose at {t_ok:.4g} s, after the pattern")
    for k in rises[:-1]:
        print(f"# bias_ok rose through vdd/2 at {t[k] * 1e6:.3f} us and fell again")
    if t_ok < t_early:
        print(f"# bias_ok rose at {t_ok * 1e6:.3f} us, before the early pattern's load "
              f"({t_early * 1e6:.3f} us)")
    end = t >= STOP - 1e-6
    if not np.any(end) or not np.any(t < t_ok):
        raise BenchError("testctl_powerup: the record misses its start or its end")
    normal = (t >= t_ok) & (t < t_load)
    amp = measure.tone_amplitudes(t[t < t_load], vout[t < t_load], [WANTED], settle=1.5e-3)[WANTED]

    emit("bias_ok_us", t_ok * 1e6)
    emit("bias_ok_rises", len(rises))
    # how far the bias had come when bias_ok rose: ibn then, over ibn before the load
    emit("ibn_at_ok", float(np.interp(t_ok, t, vbn)) / np.mean(vbn[(t > 0.8 * LOAD) & (t < LOAD)]))
    emit("en_before_ok", np.max(en[t < t_ok]) / vdd)
    emit("en_normal", np.max(en[normal]) / vdd)
    emit("en_after", np.mean(en[end]) / vdd)
    emit("unknown", 1.0 if np.max(unk) > vdd / 2 else 0.0)
    emit("gain_db", 20 * np.log10(amp / AMP))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
