"""Tests of the test procedure (testproc/nesbit_testproc.py) and of its
table's generator, on the cases in tests/cases/ (testproc_*): a hand-written
table with round numbers, good parts, parts that must fail (second review
of the plan, case 3; design review R2-8), rows and files that cannot be
read. The committed table itself is checked for its form."""
import json
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "testproc"))
import nesbit_testproc as tp  # noqa: E402
import make_figures  # noqa: E402

TABLE = os.path.join(CASES, "testproc_table.json")
SCRIPT = os.path.join(ROOT, "testproc", "nesbit_testproc.py")


def case(name):
    return os.path.join(CASES, name)


def limits_tt():
    return tp.limits(tp.load_table(TABLE), "tt")


def verdicts(name):
    with open(case(name)) as fh:
        return {v.part or f"line {v.line}": v for v in tp.run(fh.read(), limits_tt())}


def cli(*args):
    return subprocess.run([sys.executable, SCRIPT, "--table", TABLE, *args], capture_output=True, text=True)


# ---- the limits, by hand from the test table ------------------------------

def test_limits_from_the_table():
    lim = limits_tt()
    # 4 mV x 9.5 less |0| + 3 x 0.5 mV
    assert lim.offset_max_v == pytest.approx(36.5e-3)
    # 6 uV x 19/2 x (1 - 3 x 0.95/19)
    assert lim.noise_max_v == pytest.approx(6e-6 * 9.5 * 0.85)
    # half of the least of: least sample 17.5, mean - 3 sigma 16.15, nominal 19
    assert lim.noise_min_v == pytest.approx(0.5 * 16.15e-6)
    assert lim.padp_v == pytest.approx((0.84, 1.04))
    assert lim.padn_v == pytest.approx((0.84, 1.04))


def test_offset_is_referred_by_the_offset_transfer_not_the_leak():
    # a 1 sigma part (0.26 mV) reads 2.5 mV at the pads and passes (R2-7)
    lim = limits_tt()
    row = dict(part="s1", offset=f"{0.26 * 9.5:.4f} mV", noise="19 uV", padp_dc="0.94 V", padn_dc="0.94 V")
    assert tp.judge(1, row, lim).verdict == "PASS"


# ---- good and bad parts ----------------------------------------------------

def test_good_parts_pass():
    got = verdicts("testproc_good.csv")
    assert set(got) == {"g1", "g2", "g3", "g4"}
    assert all(v.verdict == "PASS" for v in got.values()), {k: v.reasons for k, v in got.items()}


def test_case3_fails_in_both_orders():
    # 4.4 mV read through a follower mismatch of -4 mV: 37.8 mV, p above n and below
    got = verdicts("testproc_bad.csv")
    for part in ("b1", "b2"):
        assert got[part].verdict == "FAIL"
        assert any(r.startswith("offset") for r in got[part].reasons)


def test_case3_from_the_transfer():
    # the same case built from the table's own transfer, at every sign
    lim = limits_tt()
    for sign in (+1, -1):
        reading = sign * (4.4e-3 * lim.offset_gain - 4e-3)
        row = dict(part="c3", offset=f"{reading * 1e3:.6f} mV", noise="19 uV", padp_dc="0.94 V", padn_dc="0.94 V")
        assert tp.judge(1, row, lim).verdict == "FAIL"


def test_dead_and_broken_parts_fail():
    got = verdicts("testproc_bad.csv")
    assert got["b3"].verdict == "FAIL" and any("dead" in r for r in got["b3"].reasons)      # (0 mV, 2 uV)
    assert got["b4"].verdict == "FAIL"                                                      # (NaN, NaN)
    assert sum("not finite" in r for r in got["b4"].reasons) == 2
    assert got["b5"].verdict == "FAIL" and got["b5"].reasons == ["noise missing"]
    assert got["b6"].verdict == "FAIL" and got["b6"].reasons[0].startswith("padp_dc")
    assert got["b7"].verdict == "FAIL" and got["b7"].reasons[0].startswith("noise")


def test_every_bad_part_is_reported():
    assert [v.verdict for v in verdicts("testproc_bad.csv").values()] == ["FAIL"] * 7


def test_readings_with_units():
    assert tp.parse_reading("38.1 mV", "offset") == pytest.approx(38.1e-3)
    assert tp.parse_reading("-2e-3V", "offset") == pytest.approx(-2e-3)
    assert tp.parse_reading("18 µV", "noise") == pytest.approx(18e-6)
    assert tp.parse_reading("18 uV rms", "noise") == pytest.approx(18e-6)
    assert tp.parse_reading("940 mV", "padp_dc") == pytest.approx(0.94)
    assert tp.parse_reading("  ", "offset") is None
    assert math.isnan(tp.parse_reading("nan", "offset"))
    for bad in ("3..1 mV", "3.1 mA", "3.1", "mV", "1 uV", "0x10 mV"):
        col = "padp_dc" if bad == "1 uV" else "offset"
        with pytest.raises(tp.ReadingError):
            tp.parse_reading(bad, col)


# ---- input that can't be read -----------------------------------------------

def test_garbled_rows_are_reported_not_dropped():
    got = verdicts("testproc_garbled.csv")
    assert got["ok1"].verdict == "PASS"
    assert got["ok2"].verdict == "FAIL"
    bad = [v for k, v in got.items() if k not in ("ok1", "ok2")]
    assert len(bad) == 4 and all(v.verdict == "NOT JUDGED" for v in bad)


def test_garbled_file_fails_on_the_command_line(tmp_path):
    out = tmp_path / "report.csv"
    run = cli("--corner", "tt", case("testproc_garbled.csv"), "--out", str(out))
    assert run.returncode == 1
    assert "could not be judged" in run.stderr
    text = out.read_text()
    assert text.count(",NOT JUDGED,") == 4 and "ok1,PASS" in text and "ok2,FAIL" in text
    assert "unit 'mA'" in text and "has no unit" in text


def test_missing_column():
    run = cli("--corner", "tt", case("testproc_no_noise.csv"))
    assert run.returncode == 2 and "lacks the column(s) noise" in run.stderr


def test_unknown_corner():
    run = cli("--corner", "ff", case("testproc_good.csv"))
    assert run.returncode == 2 and "unknown corner 'ff'" in run.stderr


def test_no_spread_no_limits():
    # the test table's slow corner has no mismatch spread: no guard band, no limits
    run = cli("--corner", "slow", case("testproc_good.csv"))
    assert run.returncode == 2 and "no mismatch spread" in run.stderr


def test_command_line_passes_and_fails():
    run = cli("--corner", "tt", case("testproc_bad.csv"))
    assert run.returncode == 0
    assert run.stdout.count(",FAIL,") == 7 and "# 7 rows: 0 PASS, 7 FAIL, 0 NOT JUDGED" in run.stdout
    assert "# offset: |V(tpadp) - V(tpadn)| <= 36.500 mV" in run.stdout


# ---- the generator and the committed table ------------------------------------

def test_record_spreads():
    samples, head = make_figures.read_record(case("testproc_mismatch_record.md"))
    assert head[0] == "commit 0000000, clean tree"
    slow = make_figures.mismatch_at(samples, "slow", 10.0)
    res = slow["pad_residual_mv"]
    # seeds 1-3 hold both figures: 1.5 - 1, -1.5 + 2, 4 - 3
    assert res["n"] == 3 and res["mean"] == pytest.approx(2 / 3)
    assert res["sigma"] == pytest.approx(math.sqrt(1 / 12))
    assert "seed by seed" in res["how"]
    tt = make_figures.mismatch_at(samples, "tt", 10.0)
    assert tt["pad_residual_mv"]["n"] == 4 and "bounds" in tt["pad_residual_mv"]["how"]
    assert tt["short_onoise_uvrms"]["least"] == 18
    assert make_figures.mismatch_at(samples, "fast", 10.0) is None


def test_committed_table():
    with open(os.path.join(ROOT, "testproc", "data", "figures.json")) as fh:
        text = fh.read()
    assert text.startswith('{\n  "generated": "by testproc/make_figures.py')
    table = json.loads(text)
    assert "commit" in table["simulated"] and table["simulated"]["commands"]
    for corner in tp.CORNERS:
        fig = table["corners"][corner]
        for name in ("short_offset_gain", "short_onoise_uvrms", "in_uvrms", "short_padp_v", "short_padn_v"):
            assert math.isfinite(fig[name]), (corner, name)
        assert 5 < abs(fig["short_offset_gain"]) < 15


def test_failed_corner_no_limits():
    # the test table's fast corner lists a failed simulation
    run = cli("--corner", "fast", "--limits")
    assert run.returncode == 2 and "failed, so it has no limits there" in run.stderr


def test_byte_order_mark_and_typographic_minus():
    text = "\ufeffpart,offset,noise,padp_dc,padn_dc\nm1,\u221237.8 mV,19 uV,0.94 V,0.94 V\nm2,\u22121 mV,19 uV,0.94 V,0.94 V\n"
    got = {v.part: v.verdict for v in tp.run(text, limits_tt())}
    assert got == {"m1": "FAIL", "m2": "PASS"}


def test_committed_table_limits():
    # at each corner of the committed table: limits only with a mismatch
    # spread; where they stand, case 3 fails and a 1-sigma-of-the-offset-row
    # part passes, in both orders of the pads
    table = tp.load_table(os.path.join(ROOT, "testproc", "data", "figures.json"))
    for corner in tp.CORNERS:
        if not table["corners"][corner].get("mismatch"):
            with pytest.raises(tp.ProcedureError, match="no mismatch spread"):
                tp.limits(table, corner)
            continue
        lim = tp.limits(table, corner)
        pads = dict(noise="19 uV", padp_dc=f"{lim.padp_v[0] + 0.1} V", padn_dc=f"{lim.padn_v[0] + 0.1} V")
        for sign in (+1, -1):
            bad = sign * (4.4e-3 * lim.offset_gain - 4e-3)
            good = sign * 0.26e-3 * lim.offset_gain
            assert tp.judge(1, dict(part="c3", offset=f"{bad * 1e3:.6f} mV", **pads), lim).verdict == "FAIL"
            assert tp.judge(1, dict(part="s1", offset=f"{good * 1e3:.6f} mV", **pads), lim).verdict == "PASS"
