import numpy as np

from circuit import BenchError, deck, emit, env, folder, ngspice
from netlist import break_stoppers
import measure  # noqa: E402  (circuit puts the project's root on the path)


def loop_gain(name, probes, make_deck, control=""):
    """Loop gain T(f) by Middlebrook's double injection at `probes`: [(gate
    node, sign)], each gate with its brk_ twin on the feedback side. A
    differential loop has two probes of opposite sign, each driven at 0.5.
    make_deck(body) returns the deck around the bench's lines; `control`
    runs before the operating point. Returns (f, T)."""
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
    f, (vxs, vys) = measure.read_wrdata(folder() / f"{name}_v.txt", complex_data=True)
    f2, (iys,) = measure.read_wrdata(folder() / f"{name}_i.txt", complex_data=True)
    if len(f2) != len(f) or np.any(f2 != f):
        raise BenchError(f"{name}: the two injections ran on different frequency axes")
    tv, ti = measure.injection_ratios(vxs, vys, iys, i_inj=1.0)
    return f, measure.double_injection(tv, ti)


def emit_loop(f, t, at_hz, tname):
    """|T| at `at_hz`, the phase at the lowest frequency (0 deg for negative
    feedback), the unity-gain frequency and the phase margin."""
    emit(tname, float(np.interp(np.log(at_hz), np.log(f), np.abs(t))))
    emit("t_ph_100", float(np.degrees(np.angle(t[0]))))
    emit("fu_mhz", measure.unity_gain_hz(f, t) / 1e6)
    emit("pm_deg", measure.phase_margin_deg(f, t))


def whole_circuit_loop(name, pairs, probes):
    """A loop of nl_input broken at its gate stoppers `pairs` inside the
    whole nl_top in the receiver's fixture (the source's EMF at AC ground),
    trim code 3."""
    cut = folder() / f"cells_{name}.spice"
    cut.write_text(break_stoppers(env("SIGNOFF_NETLIST"), "nl_input", pairs))
    return loop_gain(name, probes, lambda body: deck(
        f"{name}: loop gain of nl_input by double injection, in the whole circuit",
        body, 3, netlist=cut), control="alter vin1 acmag=0")
