import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, ROOT)
import synth  # noqa: E402
from measure.trim import TARGET_HZ  # noqa: E402

GOOD = {"gu_us": 20.0, "rout_mohm": 40.0, "c_out_ff": 100.0, "c_in_ff": 300.0,
        "ron_ohm": 300.0, "cunit_pf": 100.0, "bp_frac": 0.004}


def test_ideal_ladder_matches_prototype():
    p = synth.ideal_params()
    c = synth.fit(p)
    got = synth.figures(lambda f: synth.ladder_response(c, p, f))
    ref = synth.figures(synth.proto_response)
    assert abs(got["f3db_hz"] / ref["f3db_hz"] - 1) < 0.01
    assert abs(ref["f3db_hz"] - 9150) < 50
    assert len(got["notches_hz"]) == 2
    for g, r, nominal in zip(got["notches_hz"], ref["notches_hz"], (16.7e3, 25.9e3)):
        assert abs(g / r - 1) < 0.01
        assert abs(r / nominal - 1) < 0.01
    assert abs(got["dc_gain"] - 1) < 1e-3


# cutoff at one code against typical's, from the ac bench's trim tables
FAST_HOT, SLOW_COLD = 1.68, 0.66


def test_trim_range_spares_a_code_at_each_end():
    """Fast-hot picks code 6 or below and slow-cold code 1 or above, the
    target at least 3 % (log) inside the boundary with the end code."""
    p = synth.ideal_params()
    c = synth.fit(p)
    f3 = np.array([synth.figures(lambda f, k=k: synth.ladder_response(c, p, f, k))["f3db_hz"] for k in range(8)])
    fast, slow = FAST_HOT * f3, SLOW_COLD * f3
    assert math.log(TARGET_HZ / math.sqrt(fast[6] * fast[7])) > 0.03
    assert math.log(math.sqrt(slow[0] * slow[1]) / TARGET_HZ) > 0.03


def test_lossy_fit_keeps_cutoff():
    p = dict(GOOD, c_load=2e-12)
    c = synth.fit(p)
    got = synth.figures(lambda f: synth.ladder_response(c, p, f))
    assert abs(got["f3db_hz"] / 9150 - 1) < 0.02
    assert got["dc_gain"] < 1


def write(tmp_path, values):
    path = tmp_path / "cell_params.json"
    path.write_text(json.dumps({"generated": "test", "values": values}).replace("NaN", "NaN"))
    return str(path)


@pytest.mark.parametrize("key", sorted(GOOD))
def test_missing_key_refused(tmp_path, key):
    v = dict(GOOD)
    del v[key]
    with pytest.raises(synth.ParamError, match=f"missing key '{key}'"):
        synth.load_params(write(tmp_path, v))


def test_nan_refused(tmp_path):
    v = dict(GOOD, rout_mohm=math.nan)
    with pytest.raises(synth.ParamError, match="not finite"):
        synth.load_params(write(tmp_path, v))


def test_negative_refused(tmp_path):
    v = dict(GOOD, c_out_ff=-132.5)
    with pytest.raises(synth.ParamError, match="negative"):
        synth.load_params(write(tmp_path, v))


def test_main_refuses_with_message(tmp_path, capsys):
    v = dict(GOOD, gu_us="twenty")
    rc = synth.main(["--params", write(tmp_path, v), "--no-write"])
    assert rc == 2
    assert "not a number" in capsys.readouterr().err
