import re

from circuit import LEVELS, BenchError, ROOT, emit, env, logged, main, simulate, test_pins
from netlist import mos_paths, read_subckts

# Devices with no Vds - Vdsat to keep: (pattern on the device path, reason).
# Every pattern must name a device of the netlist simulated.
EXEMPT = [
    (r"\.xlad\.xc\w+\.", "nl_capbank: trim switches (transmission gates, in triode or off) and their inverters (logic)"),
    (r"\.xbias\.xmnd\.", "nl_bias: MND holds sd low against MPU while the loop runs, in triode"),
    (r"\.xbias\.xmst\.", "nl_bias: MST, the start device, is off while the loop runs"),
    (r"\.xbias\.xm(sw|hy)\.", "nl_bias: MSW holds lowv low once the supply is up, and MHY shorts RH while bias_ok "
                              "is high: both in triode"),
    (r"\.xbias\.xmqs\.", "nl_bias: MQS charges CQ and is in triode once q is high"),
    (r"\.xbias\.xm(q[12]|qn[12]|ip|in|op|on)\.", "nl_bias: bias_ok's NOR and inverters, logic"),
    (r"\.xbias\.xm(nts|pto)\.", "nl_bias: the tbias switches, in triode when on, off otherwise"),
    (r"\.xtp\.xmpd_\w+\.", "nl_testpath: weak pull-downs that only hold an open test pin low, at Vds 0 while it is low"),
    (r"\.xtp\.xm(i\d[pn]|n\d[pn][ab])\.", "nl_testpath: the gating logic"),
    (r"\.xtp\.xmsh[np]\.", "nl_testpath: the input short, a transmission gate, off in normal mode"),
    (r"\.xtp\.xmm[01][pn][pn]\.", "nl_testpath: the mux, transmission gates in triode or off"),
    (r"\.xtp\.xmpk\w*\.", "nl_testpath: the park switches, in triode in normal mode, off in test mode"),
    (r"\.xtp\.xslp\.", "nl_testpath: the pad-load switch, in triode when on"),
    (r"\.xtp\.xmc0s\.", "nl_testpath: the tbias copy's switch, in triode when on"),
]
# devices that carry current only in test mode, judged at its operating point
TEST_MODE = r"^n\.xdut\.xch\.xtp\.|^n\.xdut\.xbias\.xm(pt|nt)\."
BLOCK_OF = [(r"^n\.xdut\.xbias\.xm(pt|nt)\.", "testpath"), (r"^n\.xdut\.xbias\.", "bias"),
            (r"^n\.xdut\.xch\.xin\.", "input"), (r"^n\.xdut\.xch\.xlad\.xg", "gm"),
            (r"^n\.xdut\.xch\.xtp\.", "testpath")]


def devices(netlist):
    """Every MOS of nl_top in the netlist simulated, and those whose margin
    counts: not dummies, not diodes (saturated by construction; PSP's vdss
    reads a false miss in weak inversion), not exempt. An exemption that
    names no device fails."""
    subckts = read_subckts(netlist, *(ROOT / "cells" / f"{name}.spice" for name in LEVELS))
    every = mos_paths(subckts, "nl_top", "xdut")
    stale = [rx for rx, _ in EXEMPT if not any(re.search(rx, p) for p, _ in every)]
    if stale:
        raise BenchError(f"op_margins: exemptions that name no device: {', '.join(stale)}")
    counted = [p for p, kind in every
               if kind not in ("diode", "dummy") and not any(re.search(rx, p) for rx, _ in EXEMPT)]
    return every, counted


def bench():
    every, counted = devices(env("SIGNOFF_NETLIST"))
    dummies = sum(kind == "dummy" for _, kind in every)
    print(f"# {len(every)} MOS in the netlist simulated; {dummies} dummies (drain tied to source) left out")
    modes = {"normal": ([p for p in counted if not re.search(TEST_MODE, p)], test_pins()),
             "test": ([p for p in counted if re.search(TEST_MODE, p)], test_pins(en=1))}

    log = ""
    for mode, (paths, pins) in modes.items():
        prints = "\n".join(f"print @{p}[vds] @{p}[vdss]" for p in paths)
        body = f"""{pins}
.control
set num_threads=1
op
let vbn = v(xdut.ibn)
echo "vbn_{mode} = $&vbn"
{prints}
.endc"""
        text = simulate(f"op_margins_{mode}", f"op_margins: Vds - Vdsat of every block, {mode} mode", body, pins=pins)
        vbn = logged(text, f"vbn_{mode}", "op_margins")
        if vbn < 0.25:
            raise BenchError(f"op_margins: the bias is dead at the {mode}-mode operating point (ibn {vbn:.4g} V)")
        log += text

    values = {}
    for path, par, val in re.findall(r"^@(\S+)\[(vds|vdss)\] = (\S+)", log, re.M):
        values.setdefault(path, {})[par] = float(val)
    worst = {}
    for path in counted:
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


if __name__ == "__main__":
    main(bench)
