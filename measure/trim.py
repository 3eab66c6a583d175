import numpy as np

from .response import f3db_hz

TARGET_HZ = 9.15e3


def pick_trim_code(responses, target=TARGET_HZ, codes=range(8)):
    """responses: {code: (f, mag_db)} for codes 0..7. Returns (code, {code:
    f3db}) with the code whose -3 dB frequency (re its own 2 kHz gain) is
    nearest `target` on a log scale."""
    codes = list(codes)
    missing = [c for c in codes if c not in responses]
    if missing:
        raise ValueError(f"trim code(s) {missing} missing")
    extra = sorted(set(responses) - set(codes))
    if extra:
        raise ValueError(f"unknown trim code(s) {extra}")
    f3 = {}
    for c in codes:
        f, m = responses[c]
        try:
            f3[c] = f3db_hz(f, m)
        except ValueError as exc:
            raise ValueError(f"trim code {c}: {exc}") from None
    best = min(codes, key=lambda c: abs(np.log(f3[c] / target)))
    return best, f3
