import math
import re
from pathlib import Path

from circuit import BenchError, db, emit, emit_response, env, header_copy, main, sweep_codes, using_header
import measure  # noqa: E402
from measure.trim import TARGET_HZ  # noqa: E402


TESTER_C = 27.0
NEAR_BOUNDARY = 0.03  # log distance within which a tester's error can give the other code


def header_at(temp):
    """A copy of signoff's header at `temp`, and the corner's own
    temperature."""
    own = []

    def edit(lines):
        at = [i for i, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
        if len(at) != 1:
            raise BenchError(f"fixed_trim: the header has {len(at)} .temp lines, not one")
        own.append(float(lines[at[0]].split()[1]))
        return lines[:at[0]] + [f".temp {temp:g}"] + lines[at[0] + 1:]
    path = header_copy(f"{temp:g}c", edit)
    return path, own[0]


def ran_at(name, temp):
    """Every deck of the sweep ran at temp."""
    logs = sorted(Path(env("SIGNOFF_DIR")).glob(f"{name}*.log"))
    if not logs:
        raise BenchError(f"fixed_trim: no log of {name}")
    log = "".join(p.read_text(errors="replace") for p in logs)
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temps or any(abs(t - temp) > 0.01 for t in temps):
        raise BenchError(f"fixed_trim: {name} ran at {sorted(temps)} C, not {temp:g} C")


def pick_commented(responses, label):
    """The shared pick rule, with its code table on comment lines (the two
    sweeps would otherwise print `code = N` twice under one name)."""
    code, f3 = measure.pick_trim_code({c: (f, db(h)) for c, (f, h) in responses.items()})
    print(f"# {label}: -3 dB frequency by code: " + ", ".join(f"{c}: {f3[c] / 1e3:.3f} kHz" for c in sorted(f3)))
    print(f"# {label}: code {code}")
    return code, f3


def nearest_boundary(f3, code):
    """(the neighbouring code across the boundary nearest the target, the
    target's log distance from that boundary); a boundary is the geometric
    mean of two neighbouring codes' f-3dB."""
    return min(((abs(math.log(TARGET_HZ / math.sqrt(f3[code] * f3[n]))), n)
                for n in (code - 1, code + 1) if n in f3))[::-1]


def rejection_25k_db(f, h):
    mag = db(h)
    return measure.gain_at_db(f, mag, 2e3) - measure.gain_at_db(f, mag, 25e3)


def alt_summary(f, h):
    """The other code's response in words, for a comment line."""
    mag = db(h)
    words = (f"gain {measure.gain_at_db(f, mag, 2e3):.3f} dB, ripple {measure.ripple_db(f, mag):.3f} dB, "
             f"attenuation {measure.attenuation_db(f, mag):.2f} dB, f-3dB {measure.f3db_hz(f, mag) / 1e3:.3f} kHz")
    try:
        notches = measure.notch_frequencies_hz(f, mag)
    except ValueError as err:
        return f"{words}, notches not found ({err})"
    return f"{words}, notches " + " and ".join(f"{n / 1e3:.2f}" for n in notches) + " kHz"


def bench():
    path, own_temp = header_at(TESTER_C)
    with using_header(path):
        resp27 = sweep_codes("fixed_trim_27c")
    ran_at("fixed_trim_27c", TESTER_C)
    code27, f3_27 = pick_commented(resp27, "at 27 C")
    if abs(own_temp - TESTER_C) < 1e-9:
        print("# the corner is at 27 C: its own sweep is the 27 C sweep")
        resp_own = resp27
    else:
        resp_own = sweep_codes("fixed_trim_own")
        ran_at("fixed_trim_own", own_temp)
    code_own, _ = pick_commented(resp_own, f"at {own_temp:g} C")

    alt, distance = nearest_boundary(f3_27, code27)
    if distance < NEAR_BOUNDARY:
        print(f"# at 27 C the target lies {100 * distance:.2f} % from the boundary of codes {code27} and {alt}: "
              f"a tester that far off trims code {alt}, so both are judged")
    else:
        print(f"# at 27 C the target lies {100 * distance:.2f} % from the nearest boundary (codes {code27} and "
              f"{alt}), beyond {100 * NEAR_BOUNDARY:g} %: code {alt} is judged all the same")

    print(f"# judged at {own_temp:g} C with the 27 C code {code27}")
    emit_response(*resp_own[code27])
    print(f"# at code {alt}, {own_temp:g} C: {alt_summary(*resp_own[alt])}")
    emit("rej25_pick_db", rejection_25k_db(*resp_own[code27]))
    emit("rej25_alt_db", rejection_25k_db(*resp_own[alt]))
    emit("boundary_pct", 100 * distance)
    emit("code_27c", code27)
    emit("code_alt", alt)
    emit("code_own", code_own)


if __name__ == "__main__":
    main(bench)
