"""make mismatch: the offset at slow and fast with the offset row's 30 fixed
seeds, and the test path's shorted state at every corner with 30 samples
(architecture, Mismatch: the pad offset's spread, which the test
procedure's guard band needs) and its pad noise (short_noise: one power-up
and a .noise at trim code 3; the testpath bench's own figure takes about
5 minutes a sample with the extracted input stage), written to
doc/mismatch.md with its commit and date.

    python3 benches/mismatch.py [--samples N] [--out FILE]

Runs, through signoff (two simulations at a time):
    signoff sim signoff/nesbit.toml offset --corner slow --samples 30 -j 2
    signoff sim signoff/nesbit.toml offset --corner fast --samples 30 -j 2
    signoff sim signoff/nesbit.toml short_dc --corner tt,slow,fast --samples 30 -j 2
    signoff sim signoff/nesbit.toml short_noise --corner tt,slow,fast --samples 30 -j 2
The offset row (samples = 30) draws seeds 1..30 in `signoff run`; `signoff
sim --samples 30` draws the same (signoff's points(): seed = sample + 1
with no --seed), and this script reads the `.option seed` of every
sample's header and stops if sample k was not run with seed k.

For each corner and figure (offset.vos_mv, short_dc.pad_dc_mv: the DC
between the pads with the short on, from a settled transient;
short_noise.short_onoise_uvrms) it
writes the count, mean, sigma, the 3-sigma range about the mean, the least
and greatest sample, and lists every sample that gave no figure, with its
reason. Statistics are of the samples that gave a figure; the failures are
never dropped from the record. Exits 1 if any sample failed.
"""
import argparse
import datetime
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import skews  # noqa: E402

# (bench, corners, figures)
JOBS = [("offset", ["slow"], ["vos_mv"]),
        ("offset", ["fast"], ["vos_mv"]),
        ("short_dc", ["tt", "slow", "fast"], ["pad_dc_mv"]),
        ("short_noise", ["tt", "slow", "fast"], ["short_onoise_uvrms"])]
WORDS = {"vos_mv": "input-referred offset, untrimmed (mV)",
         "pad_dc_mv": "DC between the pads, short on, settled transient (mV)",
         "short_onoise_uvrms": "pad noise 1-8 kHz, short on, from .noise (uVrms)"}


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.rstrip()


def seed_of(folder):
    deck = next((p for p in (folder / "run.sp", folder / "header.spice") if p.exists()), None)
    if deck is None:
        return None
    m = re.search(r"^\.option seed=(\d+)", deck.read_text(), re.M)
    return int(m.group(1)) if m else None


def reason(folder, figure):
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.exists():
            text = log.read_text(errors="replace")
            lines = [ln.strip() for ln in text.split("\n")
                     if re.search(r"error|no figure|dead|failed|not settled", ln, re.I)]
            return lines[-1][:200] if lines else f"no line '{figure} = number' in {name}"
    return "the run left no log"


def run_job(bench, corners, figures, samples, jobs):
    cmd = ["signoff", "sim", "signoff/nesbit.toml", bench, "--corner", ",".join(corners),
           "--samples", str(samples), "-j", str(jobs)]
    print("== " + " ".join(cmd), flush=True)
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    summary = [ln for ln in (done.stdout + done.stderr).split("\n")
               if ln.startswith((f"{bench} ", "row ", "Not a sign-off."))]
    base = ROOT / "build/signoff" / f"nesbit.sim.{bench}" / "spec" / bench
    out = {}
    for corner in corners:
        got = {f: [] for f in figures}
        failed = []
        for k in range(1, samples + 1):
            folder = base / f"{corner}_sample_{k}"
            if not folder.exists():
                failed.append((k, "signoff ran no such sample: " + "; ".join(summary)[:200]))
                continue
            seed = seed_of(folder)
            if seed != k:
                raise SystemExit(f"mismatch: {bench} {corner} sample {k} ran with seed {seed}, not the row's {k}")
            log = folder / ("command.log" if (folder / "command.log").exists() else "run.log")
            text = log.read_text(errors="replace") if log.exists() else ""
            found = skews.figures(text)
            missing = [f for f in figures if not found.get(f) or not math.isfinite(found[f][-1])]
            if missing:
                failed.append((k, reason(folder, missing[0])))
                continue
            for f in figures:
                got[f].append((k, found[f][-1]))
        out[corner] = dict(values=got, failed=failed, summary=summary)
        print(f"   {corner}: {samples - len(failed)} of {samples} samples gave figures", flush=True)
    return out


def stats(pairs):
    v = [x for _, x in pairs]
    if len(v) < 2:
        return None
    m, s = statistics.fmean(v), statistics.stdev(v)
    lo = min(pairs, key=lambda p: p[1])
    hi = max(pairs, key=lambda p: p[1])
    return dict(n=len(v), mean=m, sigma=s, lo3=m - 3 * s, hi3=m + 3 * s, min=lo, max=hi)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--samples", type=int, default=30)
    ap.add_argument("--jobs", type=int, default=2, help="cores for signoff sim (one ngspice run a core)")
    ap.add_argument("--out", default=str(ROOT / "doc/mismatch.md"))
    args = ap.parse_args(argv)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain")
    started = datetime.datetime.now()
    results = []
    for bench, corners, figures in JOBS:
        for corner, r in run_job(bench, corners, figures, args.samples, args.jobs).items():
            results.append((bench, corner, figures, r))
    finished = datetime.datetime.now()
    out = ["# Mismatch record", "",
           "Generated by benches/mismatch.py (`make mismatch`); not edited by hand.",
           "Architecture, Mismatch; the test procedure's guard bands need the pad offset's spread.", "",
           f"- commit {commit}" + (" with uncommitted changes (git status):" if dirty else ", clean tree"),
           *([f"  {', '.join(line[3:] for line in dirty.split(chr(10)) if line.strip())}"] if dirty else []),
           f"- run {started:%Y-%m-%d %H:%M} to {finished:%H:%M}",
           f"- {args.samples} samples a corner, fixed seeds 1 to {args.samples} (the offset row's; each "
           "sample's header was read back)",
           "- netlists: the schematics or layouts that signoff sim simulates (its own line below)",
           "", "| bench | corner | figure | ok | mean | sigma | mean - 3 sigma | mean + 3 sigma | least (sample) | greatest (sample) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for bench, corner, figures, r in results:
        for f in figures:
            s = stats(r["values"][f])
            ok = f"{len(r['values'][f])} of {args.samples}"
            if s is None:
                out.append(f"| {bench} | {corner} | {f} | {ok} | | | | | | |")
                continue
            out.append(f"| {bench} | {corner} | {f} | {ok} | {s['mean']:.4g} | {s['sigma']:.4g} | {s['lo3']:.4g} | "
                       f"{s['hi3']:.4g} | {s['min'][1]:.4g} ({s['min'][0]}) | {s['max'][1]:.4g} ({s['max'][0]}) |")
    out += ["", "Figures: " + "; ".join(f"{k}: {v}" for k, v in WORDS.items()) + ".",
            "The offset row (at most 4 mV at 3 sigma about the mean) judges the typical corner in CI; "
            "slow and fast are recorded here.", "", "## Failed samples", ""]
    fails = [(b, c, k, why) for b, c, _, r in results for k, why in r["failed"]]
    out += [f"- {b} {c} sample {k} (seed {k}): {why}" for b, c, k, why in fails] or ["none"]
    out += ["", "## Every sample", ""]
    for bench, corner, figures, r in results:
        for f in figures:
            vals = ", ".join(f"{k}: {x:.4g}" for k, x in r["values"][f])
            out.append(f"- {bench} {corner} {f}: {vals}")
    out += ["", "## What signoff sim printed (its figures, rows and netlists)", "", "```"]
    out += sorted({ln for _, _, _, r in results for ln in r["summary"]})
    out += ["```", ""]
    Path(args.out).write_text("\n".join(out))
    print(f"wrote {args.out}")
    return int(bool(fails))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
