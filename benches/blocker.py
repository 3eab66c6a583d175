"""blocker: the adjacent-channel level that desensitises the wanted tone by
1 dB (design review R2-3), at one corner. No row: a recorded figure of the
datasheet (`make blocker` runs it at tt, slow and fast and writes
doc/blocker.md).

    signoff sim signoff/nesbit.toml blocker --corner slow
    python3 benches/blocker.py --record [--jobs N]   (make blocker)

The whole circuit at the code it picks at this corner (benches/run.py's
sweep and pick rule), driven from the mixer's 2 kOhm source: a wanted tone
of 1 mV peak EMF at 2 kHz, and an adjacent tone at 25 kHz of peak EMF A.
Each level is a 3 ms transient from the operating point (4.5 ms from
power-up took about 6 minutes a level, extracted, slow); the tones'
amplitudes come from whole 1 ms periods after 1 ms
(measure.tone_amplitudes). The reference is the same run with A = 0. A
rises by steps of sqrt(2) from 10 mV (a level of 40 mV took over 17
minutes at slow, the cells far past their linear range) until the wanted
tone's output falls by more than 1 dB; the level for 1 dB is interpolated
between the two levels that straddle it, on log(fall) against log(A) (a
third-order fall goes as A squared), or on the fall in dB against log(A)
where the lower level fell by under 0.01 dB. Prints drop_db_<A>mv for each level,
desense_1db_mv, and the code. A level past 160 mV without a 1 dB fall, or a
fall that does not grow with A, ends the bench with no figure.
"""
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import circuit as run  # noqa: E402
from circuit import BenchError, emit  # noqa: E402
import measure  # noqa: E402

WANTED_V = 1e-3
LEVELS_MV = [10, 14, 20, 28, 40, 57, 80, 113, 160]


def wanted_out(code, a2, name):
    """The wanted tone's output amplitude: a 3 ms transient from the
    operating point (Newton from the power-up's .nodeset, benches/run.py),
    the tones starting at 0; whole 1 ms periods after 1 ms (the ladder's
    slowest mode, about 0.3 ms, has settled)."""
    body = """.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xdut.ibn)
.control
set num_threads=1
tran 0.5u 3m 0 0.5u
wrdata {0}.txt v(outp,outn) v(xdut.ibn)
.endc""".format(name)
    run.ngspice(name, run.deck(f"blocker: 2 kHz wanted at {WANTED_V * 1e3:g} mV and 25 kHz at {a2 * 1e3:g} mV "
                               "peak EMF, from the operating point", body, code,
                               dict(a1=WANTED_V, a2=f"{a2:.6g}")))
    t, (v, vbn) = measure.read_wrdata(Path(run.env("SIGNOFF_DIR")) / f"{name}.txt")
    if vbn[-1] < 0.25:
        raise BenchError(f"{name}: the bias is dead at the end of the run (ibn {vbn[-1]:.3g} V)")
    return measure.tone_amplitudes(t, v, [2e3, 25e3], settle=1e-3)[2e3]


def main():
    try:
        code = run.pick(run.sweep_codes("blocker_pick", lo=1e3, hi=1e5, per_decade=50))
        ref = wanted_out(code, 0.0, "blocker_0mv")
        emit("wanted_gain_db", 20 * math.log10(ref / WANTED_V))
        prev = None
        for mv in LEVELS_MV:
            drop = 20 * math.log10(ref / wanted_out(code, mv * 1e-3, f"blocker_{mv}mv"))
            emit(f"drop_db_{mv}mv", drop)
            if drop > 1.0:
                if prev is None:
                    raise BenchError(f"blocker: the first level, {mv} mV, already falls {drop:.3g} dB")
                (m0, d0) = prev
                if drop <= d0:
                    raise BenchError(f"blocker: the fall does not grow from {m0} mV ({d0:.3g} dB) "
                                     f"to {mv} mV ({drop:.3g} dB); no level to interpolate")
                if d0 > 0.01:
                    k = math.log(drop / d0) / math.log(mv / m0)
                    emit("desense_1db_mv", m0 * (1.0 / d0) ** (1.0 / k))
                else:
                    # the lower level fell by too little to take its log: linear in dB on log(A)
                    x = math.log(m0) + (1.0 - d0) / (drop - d0) * math.log(mv / m0)
                    emit("desense_1db_mv", math.exp(x))
                return 0
            prev = (mv, drop)
        raise BenchError(f"blocker: no 1 dB fall up to {LEVELS_MV[-1]} mV")
    except (BenchError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def record(jobs):
    """Run the bench at tt, slow and fast through signoff and write
    doc/blocker.md with the commit, every level's fall, and each corner's
    failure if any."""
    root = Path(__file__).resolve().parents[1]
    git = lambda *a: subprocess.run(["git", *a], cwd=root, capture_output=True, text=True).stdout.strip()
    commit, dirty = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain")
    started = datetime.datetime.now()
    corners = ["tt", "slow", "fast"]
    cmd = ["signoff", "sim", "signoff/nesbit.toml", "blocker", "--corner", ",".join(corners), "-j", str(jobs)]
    done = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    out = ["# Adjacent-channel blocker record", "",
           "Generated by benches/blocker.py --record (`make blocker`); not edited by hand.",
           "Design review R2-3: the 25 kHz level (peak EMF of the 2 kOhm source) that lowers a 1 mV",
           "2 kHz wanted tone by 1 dB, from transients of the whole circuit (input stage extracted),",
           "at the code each corner picks.", "",
           f"- commit {commit}" + (" with uncommitted changes" if dirty else ", clean tree"),
           f"- run {started:%Y-%m-%d %H:%M} to {datetime.datetime.now():%H:%M}: `{' '.join(cmd)}`", "",
           "| corner | code | 1 dB level (mV peak) | fall at each level (dB) |", "|---|---|---|---|"]
    bad = 0
    for corner in corners:
        log = root / "build/signoff/nesbit.sim.blocker/spec/blocker" / corner / "command.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        fig = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}
        falls = ", ".join(f"{k[8:-2]} mV: {v:.3f}" for k, v in fig.items() if k.startswith("drop_db_"))
        if "desense_1db_mv" in fig:
            out.append(f"| {corner} | {fig.get('code', float('nan')):.0f} | {fig['desense_1db_mv']:.1f} | {falls} |")
        else:
            bad += 1
            why = [ln for ln in text.split("\n") if ln.startswith("error")] or ["the run left no figure"]
            out.append(f"| {corner} | - | no figure: {why[-1][:150]} | {falls} |")
    (root / "doc/blocker.md").write_text("\n".join(out) + "\n")
    print("\n".join(out))
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--record":
        sys.exit(record(int(sys.argv[3]) if len(sys.argv) > 3 and sys.argv[2] == "--jobs" else 2))
    sys.exit(main())
