#!/usr/bin/env python3
import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
CU_BENCH_PF = 80.0  # the capbank bench's cu; its largest half is 2*cu


def run_bench(config, bench, corner):
    cmd = ["signoff", "sim", config, bench, "--corner", corner]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = r.stdout + r.stderr
    # signoff sim exits non-zero when a row is missed, which is no reason to
    # refuse the figures; a run that printed none is. A row with `at` adds
    # lines for its crossings ("gm_cell tt vdd=1.14: ..."): the figures are
    # those of the corner's own line, "gm_cell tt: ..."
    own = [line for line in text.strip().split("\n")
           if line.partition(":")[0].strip() == f"{bench} {corner}"]
    line = own[0] if len(own) == 1 else ""
    vals = {k: float(v) for k, v in PAIR.findall(line.partition(":")[2])}
    if not vals or "error" in line.lower():
        raise SystemExit(f"cell_params: {' '.join(cmd)} printed no figures:\n{text}")
    return vals, " ".join(cmd)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("config")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=os.path.join(ROOT, "model", "cell_params.json"))
    a = ap.parse_args(argv)
    gm, c1 = run_bench(a.config, "gm_cell", a.corner)
    cb, c2 = run_bench(a.config, "capbank", a.corner)
    need = {"gu_us": gm, "rout_mohm": gm, "c_out_ff": gm, "c_in_ff": gm, "ron_ohm": cb}
    for k, src in need.items():
        if k not in src or not math.isfinite(src[k]):
            raise SystemExit(f"cell_params: figure {k} missing from the bench output")
    values = {k: need[k][k] for k in need}
    values["cunit_pf"] = 2 * CU_BENCH_PF
    values["bp_frac"] = 0.004
    doc = {
        "generated": "by model/cell_params.py, do not edit",
        "when": datetime.datetime.now().isoformat(timespec="seconds"),
        "corner": a.corner,
        "commands": [c1, c2],
        "source": "schematic",
        "notes": {"cunit_pf": "half of the capbank bench's 4*cu unit, which ron_ohm serves",
                  "bp_frac": "estimated bottom-plate share, as in cells/nl_capbank.spice"},
        "values": values,
        "all_figures": {"gm_cell": gm, "capbank": cb},
    }
    with open(a.out, "w") as f:
        json.dump(doc, f, indent=2)
        f.write("\n")
    print(f"wrote {os.path.relpath(a.out, ROOT)}: {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
