import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/nl_testctl.sv"


def run(folder, name, bench):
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
        # about 9000 checks come from the random seeds alone; the reset test
        # looks at six outputs of two instances eight times
        if checks < 9000 or looks != 96:
            raise RuntimeError(f"too few checks ({checks}) or looks ({looks}): the benches ended early")
    except (OSError, RuntimeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    # first 40 failures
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
