import json
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
# tests/test_procedure_slips.py points NESBIT_TESTPROC at a patched copy
SCRIPT = os.environ.get("NESBIT_TESTPROC") or os.path.join(ROOT, "testproc", "nesbit_testproc.py")
sys.path.insert(0, os.path.join(ROOT, "records"))
sys.path.insert(0, os.path.dirname(os.path.abspath(SCRIPT)))
import nesbit_testproc as tp  # noqa: E402
import testproc_figures  # noqa: E402

TABLE = os.path.join(CASES, "testproc_table.json")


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


# ---- a table with a negative residual mean and unequal pads ------------------

UNEVEN = case("testproc_table_uneven.json")


def limits_uneven(corner):
    return tp.limits(tp.load_table(UNEVEN), corner)


def test_guard_band_takes_the_magnitude_of_a_negative_mean():
    # 4 mV x T less (|mean| + 3 sigma) of the residual
    assert limits_uneven("tt").offset_max_v == pytest.approx(36.1e-3)      # 38 - (0.4 + 1.5)
    assert limits_uneven("slow").offset_max_v == pytest.approx(34.0e-3)    # 36 - (0.2 + 1.8)
    assert limits_uneven("fast").offset_max_v == pytest.approx(38.2e-3)    # 40 - (0.6 + 1.2)


def test_lower_noise_limit_is_the_least_of_three():
    # tt: least sample 17.0 (mean - 3 sigma 18.5, nominal 19.0)
    assert limits_uneven("tt").noise_min_v == pytest.approx(0.5 * 17.0e-6)
    # slow: mean - 3 sigma 16.4 (least sample 17.5, nominal 18.0)
    assert limits_uneven("slow").noise_min_v == pytest.approx(0.5 * 16.4e-6)
    # fast: nominal 16.5 (least sample 17.5, mean - 3 sigma 18.5)
    assert limits_uneven("fast").noise_min_v == pytest.approx(0.5 * 16.5e-6)


def test_upper_noise_limit_on_the_uneven_table():
    assert limits_uneven("tt").noise_max_v == pytest.approx(6e-6 * 9.5 * 0.925)     # 1 - 3 x 0.5/20
    assert limits_uneven("slow").noise_max_v == pytest.approx(6e-6 * 9.0 * 0.82)    # 1 - 3 x 1.2/20
    assert limits_uneven("fast").noise_max_v == pytest.approx(6e-6 * 7.5 * 0.925)   # 16.5 / 2.2


def test_each_pad_has_its_own_window():
    lim = limits_uneven("tt")
    assert lim.padp_v == pytest.approx((0.85, 1.05))
    assert lim.padn_v == pytest.approx((0.80, 1.00))
    lim = limits_uneven("fast")
    assert lim.padp_v == pytest.approx((0.80, 1.00))
    assert lim.padn_v == pytest.approx((0.86, 1.06))


def test_uneven_parts():
    with open(case("testproc_uneven.csv")) as fh:
        got = {v.part: v for v in tp.run(fh.read(), limits_uneven("tt"))}
    assert {k: v.verdict for k, v in got.items()} == {
        "u1": "PASS", "u2": "FAIL", "u3": "FAIL", "u4": "PASS", "u5": "FAIL", "u6": "FAIL"}
    assert got["u2"].reasons == ["offset |-36.500| mV over 36.100 mV (input-referred about 3.84 mV)"]
    assert [r.split()[0] for r in got["u3"].reasons] == ["padp_dc", "padn_dc"]
    assert got["u5"].reasons[0].startswith("noise 8.400 uV under 8.500 uV")


def test_lower_noise_limit_at_each_corner():
    # a part 1 % above the lower limit passes and 1 % below fails, at each corner
    for corner, least_uv in (("tt", 17.0), ("slow", 16.4), ("fast", 16.5)):
        lim = limits_uneven(corner)
        pads = dict(padp_dc=f"{sum(lim.padp_v) / 2} V", padn_dc=f"{sum(lim.padn_v) / 2} V")
        for factor, verdict in ((1.01, "PASS"), (0.99, "FAIL")):
            row = dict(part="n", offset="1 mV", noise=f"{0.5 * least_uv * factor:.4f} uV", **pads)
            assert tp.judge(1, row, lim).verdict == verdict, (corner, factor)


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


def test_header_only_file_is_refused():
    run = cli("--corner", "tt", case("testproc_header_only.csv"))
    assert run.returncode == 2 and "no parts" in run.stderr and not run.stdout


def test_repeated_part_id_is_not_judged(tmp_path):
    with open(case("testproc_repeated.csv")) as fh:
        got = [(v.part, v.verdict) for v in tp.run(fh.read(), limits_tt())]
    assert got == [("r1", "NOT JUDGED"), ("r2", "PASS"), ("r1", "NOT JUDGED"), ("r3", "PASS")]
    out = tmp_path / "report.csv"
    run = cli("--corner", "tt", case("testproc_repeated.csv"), "--out", str(out))
    assert run.returncode == 1
    text = out.read_text()
    assert "part id 'r1' repeated on line(s) 5" in text and "part id 'r1' repeated on line(s) 3" in text


def test_units_are_matched_as_written():
    assert tp.parse_reading("3 mV", "offset") == pytest.approx(3e-3)
    for bad in ("3 MV", "3 mv", "3 Mv", "3 v"):
        with pytest.raises(tp.ReadingError, match="case-sensitive"):
            tp.parse_reading(bad, "offset")
    with pytest.raises(tp.ReadingError):
        tp.parse_reading("19 UV", "noise")
    got = verdicts("testproc_units.csv")
    assert {k: v.verdict for k, v in got.items()} == {
        "k1": "NOT JUDGED", "k2": "NOT JUDGED", "k3": "NOT JUDGED", "k4": "NOT JUDGED", "k5": "PASS"}
    assert got["k1"].reasons == ["offset: unit 'MV' is not one the procedure knows (V, mV, uV, case-sensitive)"]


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
    samples, head = testproc_figures.read_record(case("testproc_mismatch_record.md"))
    assert head[0] == "commit 0000000, clean tree"
    slow = testproc_figures.mismatch_at(samples, "slow", 10.0)
    res = slow["pad_residual_mv"]
    # seeds 1-3 hold both figures: 1.5 - 1, -1.5 + 2, 4 - 3
    assert res["n"] == 3 and res["mean"] == pytest.approx(2 / 3)
    assert res["sigma"] == pytest.approx(math.sqrt(1 / 12))
    assert "seed by seed" in res["how"]
    tt = testproc_figures.mismatch_at(samples, "tt", 10.0)
    assert tt["pad_residual_mv"]["n"] == 4 and "bounds" in tt["pad_residual_mv"]["how"]
    assert tt["short_onoise_uvrms"]["least"] == 18
    assert testproc_figures.mismatch_at(samples, "fast", 10.0) is None


def test_committed_table():
    with open(os.path.join(ROOT, "testproc", "data", "figures.json")) as fh:
        text = fh.read()
    assert text.startswith('{\n  "generated": "by records/testproc_figures.py')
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
