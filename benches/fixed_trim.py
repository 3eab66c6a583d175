"""fixed_trim: the whole circuit at the corner's own temperature with the trim
code picked at the tester's 27 C (design review R2-4; architecture, Closing
the corners).

    signoff sim signoff/nesbit.toml fixed_trim --corner fast

The part is trimmed once, at 27 C, and keeps that code at every temperature.
The bench
  1. runs .ac at trim codes 0..7 at 27 C, in the corner's own process,
     passives, supply and mismatch seed, and picks the code with the shared
     rule (measure.pick_trim_code through benches/run.py's pick): code_27c;
  2. runs .ac at codes 0..7 at the corner's own temperature, and judges the
     response at code_27c: gain_db, ripple_db, atten_db, f3db_khz,
     notch2_khz; it prints, for reference, the code the corner would pick at
     its own temperature (code_own), as the ac bench does.
How it runs at 27 C: the header signoff writes ($SIGNOFF_HEADER: models,
options and seed, .temp, .param vdd) is copied to header_27c.spice in
$SIGNOFF_DIR with its one .temp line changed to `.temp 27` and nothing else;
SIGNOFF_HEADER points at that copy while benches/run.py's deck and
sweep_codes write and run the 27 C sweep, and is restored after. Where the
corner is itself at 27 C the two sweeps would be the same deck, so the first
serves for both. ngspice's own "Doing analysis at TEMP" lines are checked
against 27 C and the corner's temperature.
Both sweeps use the ac bench's grid (100 Hz to 1 MHz, 100 points a decade).
"""
import contextlib
import io
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402
from run import BenchError, sweep_codes, pick, emit, env  # noqa: E402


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
    """Every deck of the sweep (one a code, benches/run.py) ran at temp."""
    logs = [Path(env("SIGNOFF_DIR")) / f"{name}_{code}.log" for code in range(8)]
    missing = [p.name for p in logs if not p.exists()]
    if missing:
        raise BenchError(f"fixed_trim: no log {', '.join(missing)}")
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
    run.emit_response(*resp_own[code27])
    emit("code_27c", code27)
    emit("code_own", code_own)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
