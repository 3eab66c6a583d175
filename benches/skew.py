"""skew: op_margins and the unit transconductor at the passive-against-
transistor skews (design review R2-10; architecture, Closing the corners).

    signoff sim signoff/nesbit.toml skew --corner tt

signoff's corners and `at` vary temperature, supply and parameters only, not
the MOS corner against the passives' corner, so this bench writes its own
model header for each skew (benches/skews.py):

    ssbcs  ss MOS with bcs passives, -20 C, 1.14 V: IREF rises about 1.7x
           over slow and each weak-inversion Vgs with it
    ffwcs  ff MOS with wcs passives, 85 C, 1.32 V

and in each runs the op_margins bench (`python3 benches/run.py op_margins`
with SIGNOFF_HEADER set to the skew's header and SIGNOFF_DIR to a
subfolder) and the gm_cell deck (benches/gm_cell.sp after the header and
$SIGNOFF_NETLIST; {vdd} from the header). It prints their figures renamed:
SKEW_margin_v (op_margins.least_v), SKEW_margin_BLOCK_v, SKEW_gm_NAME
(gm_cell.NAME: rout_mohm, margin_v, ...). Any simulation that fails ends
the bench with a non-zero exit, and nothing of that skew is printed.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import skews  # noqa: E402


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as err:
        print(f"error: {err.args[0]} is not set: run this through signoff", file=sys.stderr)
        return 1
    try:
        for name, s in skews.SKEWS.items():
            print(f"# skew {name}: {s['words']}")
            margins = skews.run_bench("op_margins", name, folder / name / "op_margins", netlist)
            gm = skews.run_bench("gm_cell", name, folder / name / "gm_cell", netlist)
            out = []
            for fig, values in sorted(margins.items()):
                if fig == "least_v":
                    out.append((f"{name}_margin_v", values))
                elif fig.endswith("_v"):
                    out.append((f"{name}_margin_{fig}", values))
            out += [(f"{name}_gm_{fig}", values) for fig, values in sorted(gm.items())]
            if not any(k == f"{name}_margin_v" for k, _ in out) or "rout_mohm" not in gm:
                raise skews.SkewError(f"{name}: op_margins printed no least_v or gm_cell no rout_mohm")
            for key, values in out:
                for v in values:
                    print(f"{key} = {v:.6g}")
    except skews.SkewError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
