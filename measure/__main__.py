import argparse
import sys

from .wrdata import read_wrdata
from .noise import integrated_noise_uvrms
from .response import (mag_db, gain_at_db, ripple_db, attenuation_db,
                       f3db_hz, notch_frequencies_hz)
from .thd import thd_dbc
from .trim import pick_trim_code


def _response(path, db, single):
    if db:
        f, ys = read_wrdata(path, single_scale=single)
        return f, ys[0]
    f, ys = read_wrdata(path, complex_data=True, single_scale=single)
    return f, mag_db(ys[0])


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure")
    sub = p.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("noise")
    n.add_argument("file")
    n.add_argument("--f-lo", type=float, default=1e3)
    n.add_argument("--f-hi", type=float, default=8e3)
    a = sub.add_parser("ac")
    a.add_argument("file")
    a.add_argument("--db", action="store_true")
    a.add_argument("--prefix", default="")
    t = sub.add_parser("thd")
    t.add_argument("file")
    t.add_argument("--f0", type=float, required=True)
    t.add_argument("--harmonics", type=int, default=5)
    t.add_argument("--settle", type=float, default=0.0)
    t.add_argument("--diff", action="store_true")
    r = sub.add_parser("trim")
    r.add_argument("files", nargs="+")
    r.add_argument("--db", action="store_true")
    for s in (n, a, t, r):
        s.add_argument("--single-scale", action="store_true")
    o = p.parse_args(argv)
    try:
        if o.cmd == "noise":
            f, ys = read_wrdata(o.file, single_scale=o.single_scale)
            print(f"in_uvrms = {integrated_noise_uvrms(f, ys[0], o.f_lo, o.f_hi):.6g}")
        elif o.cmd == "ac":
            f, m = _response(o.file, o.db, o.single_scale)
            x = o.prefix
            print(f"{x}gain_db = {gain_at_db(f, m):.6g}")
            print(f"{x}ripple_db = {ripple_db(f, m):.6g}")
            print(f"{x}atten_db = {attenuation_db(f, m):.6g}")
            print(f"{x}f3db_khz = {f3db_hz(f, m) / 1e3:.6g}")
            z1, z2 = notch_frequencies_hz(f, m)
            print(f"{x}notch1_khz = {z1 / 1e3:.6g}")
            print(f"{x}notch2_khz = {z2 / 1e3:.6g}")
        elif o.cmd == "thd":
            tt, ys = read_wrdata(o.file, single_scale=o.single_scale)
            v = ys[0] - ys[1] if o.diff else ys[0]
            thd, hd = thd_dbc(tt, v, o.f0, o.harmonics, o.settle)
            print(f"thd_dbc = {thd:.6g}")
            for k, val in hd.items():
                print(f"hd{k}_dbc = {val:.6g}")
        elif o.cmd == "trim":
            if len(o.files) != 8:
                raise ValueError(f"{len(o.files)} files given, one for each "
                                 f"code 0..7 needed")
            resp = {c: _response(fn, o.db, o.single_scale)
                    for c, fn in enumerate(o.files)}
            code, f3 = pick_trim_code(resp)
            print(f"trim_code = {code}")
            print(f"trim_f3db_khz = {f3[code] / 1e3:.6g}")
    except (ValueError, OSError) as exc:
        print(f"measure {o.cmd}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
