import numpy as np

from circuit import ROOT, BenchError, code_bits, emit, env, folder, main, simulate
from netlist import ladder_variant
import measure  # noqa: E402

# node groups that the capacitors tie together at high frequency (design
# review DR-3): {V1, V3, V5} (bridged by C2 and C4), {VL2}, {VL4}
GROUPS = {"v135": ("v1", "v3", "v5"), "l2": ("l2",), "l4": ("l4",)}
CODES = (0, 7)


def ladder_with_break(nodes):
    """nl_ladder with the sense pins (cmsp, cmsn) of every cell that drives
    one of `nodes` cut from its outputs: each pin takes its node's voltage
    through a buffer and a 1e6 s low-pass (closed at DC, open at every test
    frequency), plus the group's one probe cminj. Returns the netlist and
    {node: number of cells sensing it}."""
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


def bench():
    """The probe drives every sense pin of the group; what returns is the
    common mode those pins would have sensed, averaged over the cells (a
    node sensed by four cells counts four times): T = -return / probe."""
    vdd = float(env("SIGNOFF_VDD"))
    worst = None
    for group, nodes in GROUPS.items():
        path = folder() / f"ladder_cmbreak_{group}.spice"
        text, count = ladder_with_break(nodes)
        path.write_text(text)
        ends = {n: (f"xdut.xch.xlad.{n}p", f"xdut.xch.xlad.{n}n") if n != "v5" else ("outp", "outn") for n in nodes}
        ret = " + ".join(f"{count[n]}*(v({p})+v({q}))/2" for n, (p, q) in ends.items())
        steps = []
        for code in CODES:
            bits = code_bits(code)
            steps += [f"alter vtr{k} dc = {bits[f'b{k}'] * vdd:g}" for k in range(3)]
            steps += ["ac dec 40 100 1g", f"let t = -({ret}) / {sum(count.values())}",
                      f"wrdata cm_{group}_{code}.txt t"]
        body = "\n".join(["Vinj cminj 0 dc 0 ac 1", ".control", "set num_threads=1", "alter vin1 ac = 0",
                          *steps, ".endc"])
        simulate(f"cm_{group}", f"stab_gm_cm: common-mode loops of group {group}, trim codes {CODES}", body,
                 ladder=path, any_code=True)
        group_pm = None
        for code in CODES:
            f, (t,) = measure.read_wrdata(folder() / f"cm_{group}_{code}.txt", complex_data=True)
            pm = measure.phase_margin_deg(f, t)
            print(f"# group {group}, trim code {code}: pm {pm:.1f} deg, loop gain {abs(t[0]):.3g} at {f[0]:g} Hz")
            group_pm = pm if group_pm is None else min(group_pm, pm)
        emit(f"pm_{group}_deg", group_pm)
        worst = group_pm if worst is None else min(worst, group_pm)
        emit(f"step_{group}_overshoot_pct", cm_step(group, nodes, ends))
    emit("pm_deg", worst)


def cm_step(group, nodes, ends):
    """DR-3's transient check: every loop closed, a 100 nA common-mode
    current step into each node of the group at 20 us, from the operating
    point at trim code 0 (the least capacitance); the overshoot of the
    group's mean common mode over its final shift, in percent."""
    inj = [f"Ginj_{n}{side} 0 {n}{side} cmstep 0 100n" for n in nodes for side in "pn"]
    path = folder() / f"ladder_cmstep_{group}.spice"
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
    simulate(f"cmstep_{group}", f"stab_gm_cm: common-mode current step into group {group}, from the operating point",
             body, 0, ladder=path)
    t, (cm,) = measure.read_wrdata(folder() / f"cmstep_{group}.txt")
    before = np.mean(cm[(t > 10e-6) & (t < 20e-6)])
    after = cm[t > 20e-6] - before
    final = np.mean(after[-20:])
    if abs(final) < 1e-6:
        raise BenchError(f"stab_gm_cm: the step moved group {group}'s common mode by {final:.3g} V, too little to judge")
    return 100.0 * max(0.0, (np.max(after * np.sign(final)) - abs(final)) / abs(final))


if __name__ == "__main__":
    main(bench)
