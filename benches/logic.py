"""Command bench `logic`: nl_testctl in Icarus (iverilog -g2012).

    python3 benches/logic.py

Compiles rtl/nl_testctl.sv with the self-checking bench
(tests/logic/tb_nl_testctl.sv) and with the reset test
(tests/logic/tb_reset.sv), runs both in SIGNOFF_DIR (or build/logic outside
signoff) and prints

    failures = N        mismatches against the reference model
    reset_unknown = N   outputs left x or z after reset

Each figure is the count that its bench printed on its last lines. A
compile error, a run that does not reach its summary, or a bench that made
fewer looks than it should prints no figure and exits non-zero.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/nl_testctl.sv"


def run(folder, name, bench):
    """Compile and run one bench; return its log."""
    exe = folder / name
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(exe), str(RTL), str(bench)],
                          capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench.name}:\n{comp.stdout}{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=folder)
    log = sim.stdout + sim.stderr
    (folder / f"{name}.log").write_text(log)
    if sim.returncode != 0 or "$finish called" not in log:
        raise RuntimeError(f"vvp did not finish {bench.name} (exit {sim.returncode}); see {folder / name}.log")
    return log


def count(log, name, bench):
    m = re.findall(rf"^{name} = (\d+)$", log, re.M)
    if len(m) != 1:
        raise RuntimeError(f"{bench}: no single `{name} = N` line in its log")
    return int(m[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench = run(folder, "tb_nl_testctl", ROOT / "tests/logic/tb_nl_testctl.sv")
        reset = run(folder, "tb_reset", ROOT / "tests/logic/tb_reset.sv")
        failures = count(bench, "failures", "tb_nl_testctl")
        checks = count(bench, "checks", "tb_nl_testctl")
        unknown = count(reset, "reset_unknown", "tb_reset")
        looks = count(reset, "looks", "tb_reset")
        not_low = count(reset, "not_low", "tb_reset")
        # the directed part alone makes about a hundred checks, three random
        # seeds of 3000 cycles each about 9000 more; the reset test 64 looks
        if checks < 9000 or looks != 64:
            raise RuntimeError(f"too few checks ({checks}) or looks ({looks}): the benches ended early")
    except (OSError, RuntimeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    # each failure is in the benches' logs; the first 40 here
    bad = [line for line in bench.splitlines() + reset.splitlines()
           if line.startswith(("FAIL", "UNKNOWN", "NOT LOW"))]
    for line in bad[:40]:
        print(f"# {line}")
    if len(bad) > 40:
        print(f"# ... {len(bad) - 40} more in {folder}")
    print(f"# self-checking bench: {checks} checks; reset test: {looks} looks, {not_low} known outputs not low")
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
