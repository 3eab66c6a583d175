import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import skews  # noqa: E402

ROOT = skews.ROOT
WORK = ROOT / "build/crossings"

CASES = {
    "ff_85c_1v14": dict(words="ff, 85 C, 1.14 V (passives bcs, as the fast corner)",
                        how="signoff sim signoff/nesbit.toml BENCH --corner fast --at vdd=1.14 --samples 0",
                        corner="fast", vdd="1.14"),
    "ss_m20c_1v32": dict(words="ss, -20 C, 1.32 V (passives wcs, as the slow corner)",
                         how="signoff sim signoff/nesbit.toml BENCH --corner slow --at vdd=1.32 --samples 0",
                         corner="slow", vdd="1.32"),
    "ssbcs": dict(words=skews.SKEWS["ssbcs"]["words"],
                  how="benches/skews.py header ssbcs", skew="ssbcs"),
    "ffwcs": dict(words=skews.SKEWS["ffwcs"]["words"],
                  how="benches/skews.py header ffwcs", skew="ffwcs"),
}

# (what it stands for, bench): each block's shortest bench, then the whole circuit's
BENCHES = [("nl_bias", "startup"), ("nl_input", "input_block"), ("nl_gm", "gm_cell"),
           ("nl_capbank", "capbank"), ("nl_testpath", "testpath_block"),
           ("whole circuit", "op_margins"), ("whole circuit", "ac"), ("whole circuit", "stab_input")]


def rows():
    """Every [[spec]] row of the configuration and the file it includes."""
    with open(skews.CONFIG, "rb") as fh:
        top = tomllib.load(fh)
    found = list(top.get("spec", []))
    if "include" in top:
        with open(ROOT / top["include"], "rb") as fh:
            found = list(tomllib.load(fh).get("spec", [])) + found
    return found


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} .. {row['max']:g}"
    return f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"


def within(row, value):
    return (("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"]))


class Failed(Exception):
    pass


# Block benches that probe a drawn block's devices by their schematic names:
# they run on the schematics (--schematic), and their skew cases on the
# netlist that signoff wrote for that run. The whole circuit's benches run
# on the extracted input stage.
SCHEMATIC = {"input_block"}


def signoff_case(bench, case):
    """Run one signoff case; returns (figures, failed measures, netlist
    words, run folder)."""
    c = CASES[case]
    cmd = ["signoff", "sim", "signoff/nesbit.toml", bench, "--corner", c["corner"], "--at", f"vdd={c['vdd']}", "--samples", "0", "-j", "1"]
    if bench in SCHEMATIC:
        cmd.append("--schematic")
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    out = run.stdout + run.stderr
    label = f"{bench} {c['corner']} vdd={float(c['vdd']):g}: "
    summary = next((line[len(label):] for line in out.split("\n") if line.startswith(label)), None)
    if summary is None:
        tail = (out.strip().split("\n") or ["no output"])[-1]
        raise Failed(f"signoff sim printed no result (exit {run.returncode}): {tail}")
    if not re.match(r"[A-Za-z_]\w*=", summary):
        raise Failed(f"signoff: {summary}")
    where = next((line for line in out.split("\n") if line.startswith("Not a sign-off.")), "")
    netlist = where.split(";")[0].replace("Not a sign-off. ", "") if where else "not said"
    folder = ROOT / "build/signoff" / f"nesbit.sim.{bench}" / "spec" / bench / f"{c['corner']}_vdd_{float(c['vdd']):g}"
    log = folder / ("command.log" if (folder / "command.log").exists() else "run.log")
    if not log.exists():
        raise Failed(f"no log in {folder.relative_to(ROOT)}")
    text = log.read_text(errors="replace")
    failed = [a or b for a, b in skews._FAILED_MEASURE.findall(text)]
    return skews.figures(text), failed, netlist, folder


def keep_netlist(bench, folder):
    """Copy the cells and the start-up file that signoff wrote for this bench,
    for its skew cases (signoff empties its folder at the next run)."""
    dest = WORK / bench
    dest.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "cells.spice", dest / "cells.spice")
    init = ROOT / "build/signoff" / f"nesbit.sim.{bench}" / "spice/.spiceinit"
    (WORK / "spice").mkdir(parents=True, exist_ok=True)
    shutil.copy(init, WORK / "spice/.spiceinit")
    return dest / "cells.spice"


def skew_case(bench, case, netlist):
    if netlist is None:
        raise Failed("no signoff case of this bench gave a netlist in this run (it failed or was not run), so there is none of signoff's to simulate")
    os.environ["SPICE_USERINIT_DIR"] = str(WORK / "spice")
    try:
        found = skews.run_bench(bench, CASES[case]["skew"], WORK / bench / case, netlist,
                                schematic=bench in SCHEMATIC)
    except skews.SkewError as err:
        raise Failed(str(err)) from None
    return found, []


def judge(bench, found, failed, all_rows):
    """Table lines (figure, value, row, limit, verdict) and the other
    figures; a row whose figure is missing is a failure."""
    lines, bad = [], 0
    named = set()
    for row in all_rows:
        b, _, fig = row.get("figure", "").partition(".")
        if b != bench or row.get("samples"):
            continue
        named.add(fig)
        values = found.get(fig)
        kind = " (stretch)" if row.get("stretch") else ""
        if not values:
            why = "its measure failed" if fig in failed else "not printed"
            lines.append((fig, "none", row["name"] + kind, limit_text(row), f"no value: {why}"))
            bad += not row.get("stretch")
            continue
        worst_ok = all(within(row, v) for v in values)
        shown = f"{values[0]:.5g}" if len(set(values)) == 1 else f"{min(values):.5g} .. {max(values):.5g}"
        lines.append((fig, shown, row["name"] + kind, limit_text(row), "met" if worst_ok else "missed"))
        bad += not worst_ok and not row.get("stretch")
    others = [f"{k} = {v[0]:.5g}" if len(set(v)) == 1 else f"{k} = {min(v):.5g} .. {max(v):.5g}"
              for k, v in sorted(found.items()) if k not in named]
    others += [f"{k}: measure failed" for k in failed if k not in named]
    return lines, others, bad


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.rstrip()


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cases", default=",".join(CASES))
    ap.add_argument("--benches", default=",".join(b for _, b in BENCHES))
    ap.add_argument("--out", default=str(ROOT / "doc/crossings.md"))
    args = ap.parse_args(argv)
    cases = args.cases.split(",")
    benches = args.benches.split(",")
    unknown = [c for c in cases if c not in CASES] + [b for b in benches if b not in dict((b, 1) for _, b in BENCHES)]
    if unknown:
        ap.error(f"unknown case or bench: {', '.join(unknown)}")
    # signoff cases first: the skew cases take the netlist signoff wrote
    cases = [c for c in CASES if c in cases and "skew" not in CASES[c]] + \
            [c for c in CASES if c in cases and "skew" in CASES[c]]
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain")
    started = datetime.datetime.now()
    all_rows = rows()
    results = {}         # (case, bench) -> dict
    WORK.mkdir(parents=True, exist_ok=True)
    for block, bench in BENCHES:
        if bench not in benches:
            continue
        netlist, networds = None, ""
        for case in cases:
            print(f"== {bench} at {case}", flush=True)
            try:
                if "skew" in CASES[case]:
                    found, failed = skew_case(bench, case, netlist)
                else:
                    found, failed, words, folder = signoff_case(bench, case)
                    if netlist is None:
                        netlist, networds = keep_netlist(bench, folder), words
                lines, others, bad = judge(bench, found, failed, all_rows)
                results[case, bench] = dict(lines=lines, others=others, bad=bad, netlist=networds)
                print(f"   {len(lines)} row figures, {bad} failed or missed", flush=True)
            except Failed as err:
                results[case, bench] = dict(failed=str(err))
                print(f"   failed: {err}", flush=True)
    finished = datetime.datetime.now()
    text = write(results, cases, [b for _, b in BENCHES if b in benches], commit, dirty, started, finished,
                 partial=(len(cases) < len(CASES) or len(benches) < len(BENCHES)))
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return int(any("failed" in r or r["bad"] for r in results.values()))


def write(results, cases, benches, commit, dirty, started, finished, partial):
    block_of = {b: k for k, b in BENCHES}
    out = ["# Crossings record", "",
           "Generated by records/crossings.py (`make crossings`); not edited by hand.",
           "Architecture, Closing the corners; design review R2-2 and R2-10.", "",
           f"- commit {commit}" + (" with uncommitted changes (git status):" if dirty else ", clean tree"),
           *([f"  {', '.join(line[3:] for line in dirty.split(chr(10)) if line.strip())}"] if dirty else []),
           f"- run {started:%Y-%m-%d %H:%M} to {finished:%H:%M}",
           "- netlists: " + "; ".join(sorted({f"{b}: {r['netlist']}" for (c, b), r in results.items()
                                              if r.get("netlist")})),
           "  (a skew case simulates the netlist signoff wrote for the same bench's first signoff case)",
           ]
    if partial:
        out += ["- partial: only the cases and benches below were run"]
    out += ["", "## Cases", ""]
    out += [f"- **{c}**: {CASES[c]['words']}; {CASES[c]['how']}" for c in cases]
    out += ["", "## Summary", "", "| bench | " + " | ".join(cases) + " |", "|---|" + "---|" * len(cases)]
    for b in benches:
        cells = []
        for c in cases:
            r = results.get((c, b))
            cells.append("not run" if r is None else "FAILED" if "failed" in r else
                         f"{r['bad']} missed" if r["bad"] else "met" if r["lines"] else "no row")
        out.append(f"| {b} ({block_of[b]}) | " + " | ".join(cells) + " |")
    for c in cases:
        out += ["", f"## {c}: {CASES[c]['words']}", "",
                "| bench | figure | value | row | limit | verdict |", "|---|---|---|---|---|---|"]
        notes = []
        for b in benches:
            r = results.get((c, b))
            if r is None:
                continue
            if "failed" in r:
                out.append(f"| {b} | | | | | failed: {r['failed'].replace('|', '/')} |")
                continue
            for fig, value, row, lim, verdict in r["lines"]:
                out.append(f"| {b} | {fig} | {value} | {row} | {lim} | {verdict} |")
            if r["others"]:
                notes.append(f"- {b}: " + ", ".join(r["others"]))
        if notes:
            out += ["", "Figures that no row names:", "", *notes]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
