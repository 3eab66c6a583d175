import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402


def main(folder, out):
    folder = Path(folder)
    log = (folder / "command.log").read_text()
    m = re.search(r"^code = (\d)", log, re.M)
    if not m:
        raise SystemExit(f"{folder}/command.log has no picked code: did the ac bench run?")
    picked = int(m.group(1))
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    for code in range(8):
        f, (h,) = measure.read_wrdata(folder / f"ac_{code}.txt", complex_data=True)
        mag = 20 * np.log10(np.abs(h))
        if code == picked:
            ax.semilogx(f, mag, color="C0", lw=2, label=f"picked trim code {code}", zorder=3)
            g2k = measure.gain_at_db(f, mag, 2e3)
        else:
            ax.semilogx(f, mag, color="0.75", lw=0.8, label="codes 0-7" if code == 0 else None)
    ax.fill_between([500, 7000], [19, 19], [21, 21], color="C2", alpha=0.15, label="gain 20 +/- 1 dB")
    ax.plot([20e3, 1e6], [g2k - 40] * 2, color="C3", lw=1.2, ls="--", label="40 dB below the 2 kHz gain")
    ax.set_xlim(100, 1e6)
    ax.set_ylim(-60, 30)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain, source EMF to output (dB)")
    ax.set_title(f"nesbit-ladder at {folder.name}, schematic, ac bench")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 records/plot_response.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
