import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402


def main(folder, out):
    t, (vout, vbn, ok, en, unk) = measure.read_wrdata(Path(folder) / "testctl_powerup.txt")
    fig, (a, b) = plt.subplots(1, 2, figsize=(9, 3.4), gridspec_kw={"width_ratios": [1, 1.4]})
    early = t < 20e-6
    a.plot(t[early] * 1e6, ok[early], label="bias_ok (nl_top)")
    a.plot(t[early] * 1e6, vbn[early], label="ibn (nl_bias)")
    a.plot(t[early] * 1e6, en[early], label="test_en")
    a.plot(t[early] * 1e6, unk[early], ":", label="$isunknown flag")
    a.set_xlabel("time (us)")
    a.set_ylabel("V")
    a.set_title("power-up, trst_n high", fontsize=9)
    a.legend(fontsize=7)
    late = t > 2.2e-3
    b.plot(t[late] * 1e3, vout[late], label="outp - outn")
    b.plot(t[late] * 1e3, en[late], label="test_en")
    b.set_xlabel("time (ms)")
    b.set_title("one pattern (1, 0, 0, 0) loaded at 2.5 ms", fontsize=9)
    b.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 records/plot_testctl.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
