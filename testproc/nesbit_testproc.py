import argparse
import csv
import io
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "testproc/data/figures.json"

CORNERS = ("tt", "slow", "fast")
# the specification's binding rows that the tester screens
SPEC_OFFSET_V = 4e-3        # input-referred offset, untrimmed, at most 4 mV
SPEC_NOISE_V = 6e-6         # input-referred noise 1 to 8 kHz, at most 6 uVrms
# derived-limit choices (doc/test_procedure.md, Limits)
LOWER_NOISE_FRACTION = 0.5  # lower noise limit: half the least simulated pad noise
PAD_WINDOW_V = 0.1          # each pad's DC within 0.1 V of its simulated level
SIGMAS = 3                  # guard bands: 3 sigma of the mismatch record's spread
MIN_SAMPLES = 20            # a spread from fewer samples is not used

COLUMNS = ("part", "offset", "noise", "padp_dc", "padn_dc")
READINGS = COLUMNS[1:]
# units each reading may carry, to volts; case-sensitive, so "3 MV" is
# refused rather than read as 3 mV
UNITS = {
    "offset": {"V": 1.0, "mV": 1e-3, "uV": 1e-6},
    "noise": {"V": 1.0, "mV": 1e-3, "uV": 1e-6, "nV": 1e-9,
              "Vrms": 1.0, "mVrms": 1e-3, "uVrms": 1e-6, "nVrms": 1e-9},
    "padp_dc": {"V": 1.0, "mV": 1e-3},
    "padn_dc": {"V": 1.0, "mV": 1e-3},
}
_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NONFINITE = r"[+-]?(?:nan|inf|infinity)"
_CELL = re.compile(rf"^({_NUMBER}|{_NONFINITE})\s*([^\s\d.+-].*)?$", re.I)


class ProcedureError(Exception):
    """Nothing can be judged: the file, the corner or the table."""


class ReadingError(Exception):
    """One cell cannot be read: the row is reported as not judged."""


# ---------------------------------------------------------------------------
# the limits

@dataclass
class Limits:
    corner: str
    offset_max_v: float          # |V(tpadp) - V(tpadn)| at most
    noise_min_v: float           # pad noise 1-8 kHz at least
    noise_max_v: float           # and at most
    padp_v: tuple                # (low, high) window of pad p's DC
    padn_v: tuple
    offset_gain: float           # pad DC per volt of input-referred offset (magnitude)
    noise_gain: float            # pad noise per volt of input-referred noise
    lines: list                  # how each limit was derived, for the report


def _figure(fig, name, corner):
    value = fig.get(name)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProcedureError(f"the table has no finite {name} at corner {corner}")
    return float(value)


def load_table(path=TABLE):
    try:
        table = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ProcedureError(f"no table of simulated figures at {path} (records/testproc_figures.py writes it)") from None
    except json.JSONDecodeError as err:
        raise ProcedureError(f"{path} is not a readable table: {err}") from None
    if not isinstance(table, dict) or not isinstance(table.get("corners"), dict):
        raise ProcedureError(f"{path} holds no 'corners'")
    return table


def limits(table, corner):
    """The tester limits at `corner` from the table's simulated figures and
    the mismatch record's spread (doc/test_procedure.md, Limits)."""
    if corner not in CORNERS:
        raise ProcedureError(f"unknown corner {corner!r}: the procedure knows {', '.join(CORNERS)}")
    fig = table["corners"].get(corner)
    if not isinstance(fig, dict):
        raise ProcedureError(f"the table holds no figures at corner {corner}")
    if fig.get("failed"):
        raise ProcedureError(f"the table's simulations at {corner} failed, so it has no limits there: "
                             + "; ".join(map(str, fig["failed"])))
    t_off = abs(_figure(fig, "short_offset_gain", corner))
    pad_noise = _figure(fig, "short_onoise_uvrms", corner) * 1e-6
    in_noise = _figure(fig, "in_uvrms", corner) * 1e-6
    padp = _figure(fig, "short_padp_v", corner)
    padn = _figure(fig, "short_padn_v", corner)
    if t_off < 1 or pad_noise <= 0 or in_noise <= 0:
        raise ProcedureError(f"the table's figures at {corner} make no sense: offset transfer {t_off:g}, "
                             f"pad noise {pad_noise:g} V, input noise {in_noise:g} V")
    spread = fig.get("mismatch")
    if not isinstance(spread, dict):
        raise ProcedureError(f"the table holds no mismatch spread at corner {corner} (the mismatch record, "
                             f"make mismatch, was not read when it was generated): no guard band, so no limits")
    res = spread.get("pad_residual_mv") or {}
    nz = spread.get("short_onoise_uvrms") or {}
    for what, s, keys in (("pad offset residual", res, ("n", "mean", "sigma")),
                          ("pad noise", nz, ("n", "mean", "sigma", "least"))):
        bad = [k for k in keys if not isinstance(s.get(k), (int, float)) or not math.isfinite(s[k])]
        if bad:
            raise ProcedureError(f"the table's {what} spread at {corner} lacks {', '.join(bad)}")
        if s["n"] < MIN_SAMPLES:
            raise ProcedureError(f"the table's {what} spread at {corner} comes from {s['n']} samples, "
                                 f"fewer than {MIN_SAMPLES}")
    guard = (abs(res["mean"]) + SIGMAS * res["sigma"]) * 1e-3
    if guard <= 0:
        raise ProcedureError(f"the offset guard band at {corner} is {guard:g} V: no spread to guard with")
    offset_max = SPEC_OFFSET_V * t_off - guard
    rel = nz["sigma"] / nz["mean"]
    if SIGMAS * rel >= 1:
        raise ProcedureError(f"the pad noise spread at {corner} ({rel:.3g} of its mean) leaves no upper limit")
    ratio = pad_noise / in_noise
    noise_max = SPEC_NOISE_V * ratio * (1 - SIGMAS * rel)
    least = min(nz["least"], nz["mean"] - SIGMAS * nz["sigma"], fig["short_onoise_uvrms"]) * 1e-6
    noise_min = LOWER_NOISE_FRACTION * least
    if offset_max <= 0 or noise_min >= noise_max:
        raise ProcedureError(f"the limits at {corner} leave no room: offset at most {offset_max:g} V, "
                             f"noise from {noise_min:g} to {noise_max:g} V")
    lines = [
        f"corner {corner}",
        f"offset: |V(tpadp) - V(tpadn)| <= {offset_max * 1e3:.3f} mV = {SPEC_OFFSET_V * 1e3:g} mV x "
        f"{t_off:.4g} (pad DC per volt of input-referred offset, short on) - {guard * 1e3:.3f} mV "
        f"(guard: |mean| + {SIGMAS} sigma of the pad offset the input offset does not explain, "
        f"{res['n']} samples: {res.get('how', '')})",
        f"noise: {noise_min * 1e6:.3f} uV <= pad noise 1-8 kHz <= {noise_max * 1e6:.3f} uV; upper = "
        f"{SPEC_NOISE_V * 1e6:g} uV x {ratio:.4g} (simulated pad noise {pad_noise * 1e6:.4g} uV over input-referred "
        f"{in_noise * 1e6:.4g} uV) x (1 - {SIGMAS} x {rel:.3g}, the pad noise's sigma/mean over {nz['n']} samples); "
        f"lower = {LOWER_NOISE_FRACTION:g} x {least * 1e6:.4g} uV (the least simulated pad noise)",
        f"pad p DC within {padp - PAD_WINDOW_V:.3f} to {padp + PAD_WINDOW_V:.3f} V, pad n DC within "
        f"{padn - PAD_WINDOW_V:.3f} to {padn + PAD_WINDOW_V:.3f} V (simulated {padp:.4f} / {padn:.4f} V "
        f"+/- {PAD_WINDOW_V:g} V)",
    ]
    return Limits(corner, offset_max, noise_min, noise_max, (padp - PAD_WINDOW_V, padp + PAD_WINDOW_V),
                  (padn - PAD_WINDOW_V, padn + PAD_WINDOW_V), t_off, ratio, lines)


# ---------------------------------------------------------------------------
# the readings

def parse_reading(text, column):
    """A reading in volts from a cell like '38.1 mV'; None for an empty
    cell (a missing reading); nan or inf as read (non-finite readings are
    judged, and fail). Raises ReadingError on a garbled number, a missing
    unit or a unit that this column does not know."""
    cell = (text or "").strip().replace("\u2212", "-")     # a typographic minus reads as '-'
    if not cell:
        return None
    m = _CELL.match(cell)
    if not m:
        raise ReadingError(f"{column}: {cell!r} is not a number with a unit")
    number, unit = m.group(1), (m.group(2) or "").strip()
    value = float(number)
    if not unit:
        if not math.isfinite(value):
            return value
        raise ReadingError(f"{column}: {cell!r} has no unit")
    key = unit.replace("µ", "u").replace("μ", "u").replace(" ", "")
    if key not in UNITS[column]:
        raise ReadingError(f"{column}: unit {unit!r} is not one the procedure knows "
                           f"({', '.join(UNITS[column])}, case-sensitive)")
    return value * UNITS[column][key]


def read_rows(text):
    """[(line number, {column: cell} or None, (error, part id) or None)] from the
    CSV's text: the header checked for every column, each later line one
    row; blank lines and '#' lines skipped."""
    text = text.removeprefix("\ufeff")                    # a byte-order mark before the header
    lines = [(k + 1, line) for k, line in enumerate(text.splitlines())
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ProcedureError("the file holds no header line")
    head_no, head = lines[0]
    header = [h.strip().lower() for h in next(csv.reader([head]))]
    missing = [c for c in COLUMNS if c not in header]
    if missing:
        raise ProcedureError(f"line {head_no}: the header lacks the column(s) {', '.join(missing)} "
                             f"(it has {', '.join(header)}; wanted {', '.join(COLUMNS)})")
    twice = sorted({h for h in header if header.count(h) > 1 and h in COLUMNS})
    if twice:
        raise ProcedureError(f"line {head_no}: the column(s) {', '.join(twice)} appear twice in the header")
    if len(lines) == 1:
        raise ProcedureError(f"the file holds a header (line {head_no}) and no parts")
    rows = []
    for no, line in lines[1:]:
        cells = next(csv.reader([line]))
        if len(cells) != len(header):
            first = cells[header.index("part")].strip() if len(cells) > header.index("part") else ""
            rows.append((no, None, (f"{len(cells)} fields where the header has {len(header)}: {line.strip()!r}",
                                    first)))
            continue
        rows.append((no, {h: c for h, c in zip(header, cells)}, None))
    return rows


@dataclass
class Verdict:
    line: int
    part: str
    verdict: str                 # PASS, FAIL or NOT JUDGED
    reasons: list
    values: dict                 # readings in volts (None where missing)


def judge(no, row, lim):
    """One part's verdict against the limits."""
    part = row.get("part", "").strip()
    values, errors = {}, []
    for col in READINGS:
        try:
            values[col] = parse_reading(row.get(col), col)
        except ReadingError as err:
            errors.append(str(err))
    if not part:
        errors.insert(0, "no part id")
    if errors:
        return Verdict(no, part, "NOT JUDGED", errors, values)
    fails = []
    for col in READINGS:
        v = values[col]
        if v is None:
            fails.append(f"{col} missing")
        elif not math.isfinite(v):
            fails.append(f"{col} not finite ({v})")
    off, nz, vp, vn = (values[c] for c in READINGS)
    ok = {c: values[c] is not None and math.isfinite(values[c]) for c in READINGS}
    if ok["offset"] and abs(off) > lim.offset_max_v:
        fails.append(f"offset |{off * 1e3:.3f}| mV over {lim.offset_max_v * 1e3:.3f} mV "
                     f"(input-referred about {abs(off) / lim.offset_gain * 1e3:.2f} mV)")
    if ok["noise"]:
        if nz > lim.noise_max_v:
            fails.append(f"noise {nz * 1e6:.3f} uV over {lim.noise_max_v * 1e6:.3f} uV "
                         f"(input-referred about {nz / lim.noise_gain * 1e6:.2f} uV)")
        if nz < lim.noise_min_v:
            fails.append(f"noise {nz * 1e6:.3f} uV under {lim.noise_min_v * 1e6:.3f} uV (a dead or broken part)")
    for col, v, (lo, hi) in (("padp_dc", vp, lim.padp_v), ("padn_dc", vn, lim.padn_v)):
        if ok[col] and not lo <= v <= hi:
            fails.append(f"{col} {v:.4f} V outside {lo:.3f} to {hi:.3f} V")
    return Verdict(no, part, "FAIL" if fails else "PASS", fails, values)


def run(text, lim):
    """Verdicts of every row of the CSV text, in the file's order."""
    rows = read_rows(text)
    lines_of = {}
    for no, row, err in rows:
        part = row.get("part", "").strip() if row is not None else err[1]
        if part:
            lines_of.setdefault(part, []).append(no)
    out = []
    for no, row, err in rows:
        if row is None:
            v = Verdict(no, err[1], "NOT JUDGED", [err[0]], {})
        else:
            v = judge(no, row, lim)

        # a repeated id cannot be told apart from a retest or a mislabelled
        # part, so none of its rows is judged
        seen = lines_of.get(v.part, [])
        if len(seen) > 1:
            others = ", ".join(str(k) for k in seen if k != no)
            why = f"part id {v.part!r} repeated on line(s) {others}: no row of a repeated id is judged"
            v = Verdict(no, v.part, "NOT JUDGED", [why] + (v.reasons if v.verdict == "NOT JUDGED" else []),
                        v.values)
        out.append(v)
    return out


def report(verdicts, lim, source):
    buf = io.StringIO()
    buf.write(f"# nesbit-ladder test procedure: {source}\n")
    buf.write("".join(f"# {line}\n" for line in lim.lines))
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["line", "part", "verdict", "offset_mv", "noise_uv", "padp_v", "padn_v",
                "offset_in_mv", "noise_in_uv", "reasons"])

    def fmt(v, scale):
        return "" if v is None else f"{v * scale:.6g}"
    for v in verdicts:
        off, nz = v.values.get("offset"), v.values.get("noise")
        w.writerow([v.line, v.part, v.verdict, fmt(off, 1e3), fmt(nz, 1e6), fmt(v.values.get("padp_dc"), 1),
                    fmt(v.values.get("padn_dc"), 1),
                    "" if off is None else f"{abs(off) / lim.offset_gain * 1e3:.6g}",
                    "" if nz is None else f"{nz / lim.noise_gain * 1e6:.6g}",
                    "; ".join(v.reasons)])
    counts = {k: sum(v.verdict == k for v in verdicts) for k in ("PASS", "FAIL", "NOT JUDGED")}
    buf.write(f"# {len(verdicts)} rows: " + ", ".join(f"{n} {k}" for k, n in counts.items()) + "\n")
    return buf.getvalue(), counts


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("readings", nargs="?", help="CSV of pad readings, one part a line")
    ap.add_argument("--corner", required=True, help="the corner the parts are judged at: " + ", ".join(CORNERS))
    ap.add_argument("--table", default=str(TABLE), help="the table of simulated figures")
    ap.add_argument("--out", help="write the report here (default: standard output)")
    ap.add_argument("--limits", action="store_true", help="print the limits at the corner and stop")
    args = ap.parse_args(argv)
    try:
        lim = limits(load_table(args.table), args.corner)
        if args.limits:
            print("\n".join(lim.lines))
            return 0
        if not args.readings:
            raise ProcedureError("no readings file given")
        try:
            text = Path(args.readings).read_text()
        except (OSError, UnicodeDecodeError) as err:
            raise ProcedureError(f"cannot read {args.readings}: {err}") from None
        verdicts = run(text, lim)
    except ProcedureError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    text, counts = report(verdicts, lim, f"{args.readings} at corner {args.corner}, table {args.table}")
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    if counts["NOT JUDGED"]:
        print(f"error: {counts['NOT JUDGED']} row(s) could not be judged (listed as NOT JUDGED)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
