import contextlib
import io
import os
import re
import sys
from pathlib import Path

from circuit import BenchError, emit, emit_response, env, pick, sweep_codes


TESTER_C = 27.0


def header_at(temp):
    """A copy of signoff's header with its .temp line set to `temp`; returns
    (path of the copy, the corner's own temperature)."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    lines = text.split("\n")
    at = [i for i, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    if len(at) != 1:
        raise BenchError(f"fixed_trim: the header has {len(at)} .temp lines, not one")
    own = float(lines[at[0]].split()[1])
    lines[at[0]] = f".temp {temp:g}"
    path = Path(env("SIGNOFF_DIR")) / f"header_{temp:g}c.spice"
    path.write_text("\n".join(lines))
    return path, own


@contextlib.contextmanager
def header(path):
    old = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = old


def ran_at(name, temp):
    """Every deck of the sweep ran at temp."""
    logs = sorted(Path(env("SIGNOFF_DIR")).glob(f"{name}*.log"))
    if not logs:
        raise BenchError(f"fixed_trim: no log of {name}")
    log = "".join(p.read_text(errors="replace") for p in logs)
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temps or any(abs(t - temp) > 0.01 for t in temps):
        raise BenchError(f"fixed_trim: {name} ran at {sorted(temps)} C, not {temp:g} C")


def quiet_pick(responses, label):
    """run.pick, with its lines printed as comments (they would otherwise
    print `code = N` twice under one name)."""
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        code = pick(responses)
    for line in buf.getvalue().strip().split("\n"):
        print(f"# {label}: {line.lstrip('# ')}")
    return code


def main():
    path, own_temp = header_at(TESTER_C)
    with header(path):
        resp27 = sweep_codes("fixed_trim_27c")
    ran_at("fixed_trim_27c", TESTER_C)
    code27 = quiet_pick(resp27, "at 27 C")
    if abs(own_temp - TESTER_C) < 1e-9:
        print("# the corner is at 27 C: its own sweep is the 27 C sweep")
        resp_own = resp27
    else:
        resp_own = sweep_codes("fixed_trim_own")
        ran_at("fixed_trim_own", own_temp)
    code_own = quiet_pick(resp_own, f"at {own_temp:g} C")
    print(f"# judged at {own_temp:g} C with the 27 C code {code27}")
    emit_response(*resp_own[code27])
    emit("code_27c", code27)
    emit("code_own", code_own)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
