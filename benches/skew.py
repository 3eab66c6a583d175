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
