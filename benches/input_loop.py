from pathlib import Path

from circuit import KLU, POWER_UP_S, ROOT, BenchError, emit, env, folder, logged, main, ngspice
from loops import emit_loop, loop_gain
from netlist import break_stoppers, read_subckts, without_subckt
import measure  # noqa: E402


def bench():
    """nl_input from the netlist simulated (extracted where drawn), fed by
    nl_bias, driven from the mixer's 2 kOhm differential source at vdd/2 and
    loaded as in the receiver: the ladder's two input cells (outputs held at
    the common mode), the test path off and nl_chan's and nl_top's estimated
    wires; blocks the configuration does not list come from cells/. The
    differential loop is broken at the gate stoppers; the closed-loop gain
    from the EMF at 2 kHz is compared with the schematic's in the same
    fixture, where a drawn Rf or Rin of the wrong length shows (LVS lets a
    straight resistor differ from a bent one by 2 w a bend)."""
    netlist = Path(env("SIGNOFF_NETLIST"))
    listed = read_subckts(netlist)
    if "nl_input" not in listed:
        raise BenchError("input_loop: SIGNOFF_NETLIST holds no nl_input")
    cut = folder() / "cells_input_loop.spice"
    cut.write_text(break_stoppers(netlist, "nl_input", [("gx", "g1x"), ("gy", "g1y")]))
    others = folder() / "cells_input_loop_others.spice"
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
            "* the ladder's two input cells",
            "XGI1 vdd 0 aop aon v1p v1n v1p v1n vcm ibn ibp nl_gm",
            "XGI2 vdd 0 aop aon v1p v1n v1p v1n vcm ibn ibp nl_gm",
            "Vv1p v1p cmsrc dc 0",
            "Vv1n v1n cmsrc dc 0",
            "* the test path, off",
            "XTP vdd 0 inp inn aop aon cmsrc cmsrc tpadp tpadn 0 0 0 tbias nl_testpath",
            "CPP tpadp 0 10p",
            "CPN tpadn 0 10p",
            "* nl_chan's and nl_top's estimated wires on these nets",
            "CWAP aop 0 32f", "CWAN aon 0 32f", "CWIP inp 0 16f", "CWIN inn 0 16f",
            "CWBN ibn 0 40f", "CWBP ibp 0 40f", "CWCM vcm 0 40f",
            KLU, *start, body, ".end", ""])

    def powered(cells, tag):
        # at slow, Newton and its homotopies on KLU missed this fixture's
        # operating point (failure notes, Benches 23): start from a power-up
        name = f"input_loop_powerup_{tag}"
        body = f"""
.option method=gear
.control
set num_threads=1
tran 1u {POWER_UP_S:g} {0.99 * POWER_UP_S:g} 10u
set filetype=ascii
write {name}.raw
.endc"""
        ngspice(name, make(cells, body, "power-up", ramp=True))
        _, names, values = measure.read_raw(folder() / f"{name}.raw")
        if "v(ibn)" not in names or values[-1, names.index("v(ibn)")] < 0.25:
            raise BenchError(f"{name}: the bias is dead at the end of the power-up")
        path = folder() / f"{name}.inc"
        path.write_text(f"* the end of {name}, as .nodeset\n" + "\n".join(measure.nodesets(names, values[-1])) + "\n")
        return [f".include {path}"]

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

    drawn = powered([netlist], "drawn")
    f, t = loop_gain("input_loop", [("xin.g1x", +1), ("xin.g1y", -1)],
                     lambda body: make([cut], body, "differential loop gain", drawn))
    emit_loop(f, t, 2e3, "t_2k")
    g = gain("gain_db", [netlist], drawn)
    schematic = [others, ROOT / "cells/nl_input.spice"]
    g_sch = gain("gain_schematic_db", schematic, powered(schematic, "schematic"))
    emit("gain_db", g)
    emit("gain_schematic_db", g_sch)
    emit("gain_err_db", g - g_sch)


if __name__ == "__main__":
    main(bench)
