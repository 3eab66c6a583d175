import math

import numpy as np

from circuit import BenchError, emit, env, folder, logged, main, pick, simulate, sweep_codes, test_pins
from netlist import break_stoppers
import measure  # noqa: E402

STEP = 2e-3    # the offset source's step, V
HOLD = 100e-6  # the shorted state held from its operating point


def stepped(name, expr):
    """.control lines: `expr` at the operating point with the offset source
    at 0, +STEP and -STEP, echoed as NAME_z, NAME_p, NAME_m."""
    lines = []
    for tag, value in (("z", 0), ("p", STEP), ("m", -STEP)):
        lines += [f"alter vos dc = {value:g}", "op", f"let {name}_{tag} = {expr}", f'echo "{name}_{tag} = $&{name}_{tag}"']
    return "\n".join(lines)


def bench():
    open_, sel1, short = test_pins(en=1), test_pins(en=1, sel=1), test_pins(en=1, short=1)
    code = pick(sweep_codes("testpath_pick", pins=open_, lo=1e3, hi=1e5, per_decade=50))

    # ---- pad gain over the main output and over the input stage's ----
    body = open_ + """
.control
set num_threads=1
ac lin 1 4k 4k
let rel_db = 20*log10(abs(v(tpadp,tpadn)) / abs(v(outp,outn)))
echo "rel_gain_db = $&rel_db"
let gopen = abs(v(tpadp,tpadn))
echo "gopen = $&gopen"
.endc"""
    log = simulate("testpath_open", "testpath_open: pad gain over the main output at 4 kHz, test_en high", body,
                   code, open_)
    emit("rel_gain_db", logged(log, "rel_gain_db", "testpath_open"))
    gopen = logged(log, "gopen", "testpath_open")
    if gopen <= 0:
        raise BenchError(f"testpath: the open state's pad gain is {gopen:g}")
    body = sel1 + """
.control
set num_threads=1
ac lin 1 4k 4k
let rel1_db = 20*log10(abs(v(tpadp,tpadn)) / abs(v(xdut.xch.aop,xdut.xch.aon)))
echo "rel_gain_sel1_db = $&rel1_db"
.endc"""
    log = simulate("testpath_sel1", "testpath_sel1: pad gain over the input stage's output at 4 kHz, test_en and "
                   "test_sel high", body, code, sel1)
    emit("rel_gain_sel1_db", logged(log, "rel_gain_sel1_db", "testpath_sel1"))

    # ---- the shorted-input state that the test procedure reads ----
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
    log = simulate("testpath", "testpath: the shorted-input state: the source's leak to the pads at 4 kHz and the "
                   "pads' noise", body, code, short, klu=False)
    emit("short_rel_db", 20 * math.log10(logged(log, "gshort", "testpath") / gopen))
    emit("short_onoise_uvrms", logged(log, "short_onoise_uvrms", "testpath"))

    # ---- its offset transfer and pad levels (design review R2-7, R2-8) ----
    # A DC source in series with one gate of the input pair (the rppd gate
    # stopper between gx and g1x moved to a new node) is stepped in .op, with
    # the short on and off. The pads' levels are the shorted operating point
    # held for 100 us in a transient.
    cut = folder() / "cells_testpath_vos.spice"
    cut.write_text(break_stoppers(env("SIGNOFF_NETLIST"), "nl_input", [("gx", "g1x")]))
    source = "Vos xdut.xch.xin.g1x xdut.xch.xin.brk_g1x dc 0"
    body = short + f"""
{source}
.option method=gear
.save v(tpadp) v(tpadn) v(xdut.ibn)
.control
set num_threads=1
tran 1u {HOLD:g} 0 10u
wrdata testpath_hold.txt v(tpadp) v(tpadn) v(xdut.ibn)
op
let vbn_op = v(xdut.ibn)
echo "vbn_op = $&vbn_op"
let padp_op = v(tpadp)
echo "padp_op = $&padp_op"
let padn_op = v(tpadn)
echo "padn_op = $&padn_op"
{stepped("pad", "v(tpadp) - v(tpadn)")}
.endc"""
    log = simulate("testpath_vos", "testpath_vos: the shorted state's pad DC per volt of a DC source in series with "
                   "one gate of the input pair, and its pads held", body, code, short, netlist=cut)
    v = {k: logged(log, k, "testpath_vos") for k in ("vbn_op", "padp_op", "padn_op", "pad_z", "pad_p", "pad_m")}
    body = open_ + f"""
{source}
.control
set num_threads=1
op
let vbn_open = v(xdut.ibn)
echo "vbn_open = $&vbn_open"
{stepped("out", "v(outp) - v(outn)")}
alter vos dc = 0
ac lin 1 200 200
let gdb = vdb(outp,outn)
echo "gain_200hz_db = $&gdb"
.endc"""
    log = simulate("testpath_vos_open", "testpath_vos_open: the main output's DC per volt of the same source, short "
                   "off; the gain from the EMF at 200 Hz", body, code, open_, netlist=cut)
    v.update({k: logged(log, k, "testpath_vos_open") for k in ("vbn_open", "out_z", "out_p", "out_m",
                                                                "gain_200hz_db")})

    t, (padp, padn, vbn) = measure.read_wrdata(folder() / "testpath_hold.txt")
    if t[-1] < 0.99 * HOLD or len(t) < 10:
        raise BenchError(f"testpath_vos: the held state ran {t[-1]:.3g} s in {len(t)} points")
    mean = {n: np.trapezoid(x, t) / t[-1] for n, x in (("padp", padp), ("padn", padn), ("vbn", vbn))}
    if mean["vbn"] < 0.25:
        raise BenchError(f"testpath_vos: the bias is dead in the held state (ibn {mean['vbn']:.4g} V)")
    if np.ptp(padp - padn) > 2e-3 or max(np.ptp(padp), np.ptp(padn)) > 5e-3:
        raise BenchError(f"testpath_vos: the pads moved in the held state ({np.ptp(padp - padn):.3g} V "
                         f"differential)")
    for name in ("vbn_op", "vbn_open"):
        if abs(v[name] - mean["vbn"]) > 0.02 * mean["vbn"]:
            raise BenchError(f"testpath_vos: the operating point's ibn ({name} {v[name]:.4g} V) is not the held "
                             f"state's ({mean['vbn']:.4g} V)")
    for side in "pn":
        if abs(v[f"pad{side}_op"] - mean[f"pad{side}"]) > 5e-3:
            raise BenchError(f"testpath_vos: pad {side} at {v[f'pad{side}_op']:.4g} V in the .op, "
                             f"{mean[f'pad{side}']:.4g} V held")
    halves = {"short": ((v["pad_p"] - v["pad_z"]) / STEP, (v["pad_z"] - v["pad_m"]) / STEP),
              "open": ((v["out_p"] - v["out_z"]) / STEP, (v["out_z"] - v["out_m"]) / STEP)}
    for state, (up, down) in halves.items():
        if not (math.isfinite(up) and math.isfinite(down)) or abs(up - down) > 0.02 * max(abs(up), abs(down)):
            raise BenchError(f"testpath_vos: the {state} state's DC transfer is not linear over +/-{STEP:g} V "
                             f"({up:.4g} and {down:.4g} V/V)")
    short_gate = (v["pad_p"] - v["pad_m"]) / (2 * STEP)
    open_gate = (v["out_p"] - v["out_m"]) / (2 * STEP)
    g200 = 10 ** (v["gain_200hz_db"] / 20)
    emit("short_gate_gain", short_gate)
    emit("open_gate_gain", open_gate)
    emit("gain_200hz_db", v["gain_200hz_db"])
    # a gate volt is open_gate / g200 volts of EMF-referred offset
    emit("short_offset_gain", short_gate * g200 / open_gate)
    emit("short_padp_v", mean["padp"])
    emit("short_padn_v", mean["padn"])


if __name__ == "__main__":
    main(bench)
