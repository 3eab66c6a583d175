import datetime
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import circuit  # noqa: E402
import model  # noqa: E402
import measure  # noqa: E402

ROOT = circuit.ROOT
CONFIG = "signoff/nesbit.toml"
CORNERS = ["tt", "slow", "fast"]
LEVELS_MV = [1, 3, 10, 20, 30, 40, 50, 60, 80, 100, 150, 200, 300]
TONE_HZ = 2e3
OUT = ROOT / "build/model_records"
RECORD = ROOT / "doc/model_records.md"
IMG_CODES = ROOT / "doc/img/model_codes.png"
IMG_COMP = ROOT / "doc/img/model_compression.png"
PAIR = re.compile(r"([A-Za-z_]\w*)=([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


class RecordError(RuntimeError):
    pass


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def spice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (folder / f"{name}.log").write_text(log)
    bad = circuit._ERRORS.search(log)
    if r.returncode != 0 or bad:
        raise RecordError(f"ngspice failed in {folder / name}.sp: {bad.group(0).strip() if bad else r.returncode}")
    return log


def model_bench(corner):
    """Step 1: the model bench at `corner`. Returns (figures, its folder)."""
    cmd = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1"]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = r.stdout + r.stderr
    own = [line for line in text.split("\n") if line.partition(":")[0].strip() == f"model {corner}"]
    figures = {k: float(v) for k, v in PAIR.findall(own[0].partition(":")[2])} if len(own) == 1 else {}
    if "f3db_err_pct" not in figures:
        tail = " / ".join(line.strip() for line in text.strip().split("\n")[-4:])
        raise RecordError(f"`{' '.join(cmd)}` gave no figures: {tail}")
    folder = ROOT / "build/signoff/nesbit.sim.model/spec/model" / corner
    log = (folder / "command.log").read_text() if (folder / "command.log").exists() else ""
    stage = re.search(r"^# input stage: 1 dB compression at (\S+) mV of EMF", log, re.M)
    if not stage:
        raise RecordError(f"{folder}/command.log: no line on the input stage's 1 dB compression")
    figures["stage_p1db_mv"] = float(stage.group(1))
    keep = OUT / corner
    if keep.exists():
        shutil.rmtree(keep)
    keep.mkdir(parents=True)
    incs = sorted(folder.glob("model_params_*.inc"))
    if len(incs) != 1 or not (folder / "nesbit.osdi").exists():
        raise RecordError(f"{folder}: no single model_params_*.inc and nesbit.osdi")
    shutil.copy(folder / "nesbit.osdi", keep / "nesbit.osdi")
    shutil.copy(incs[0], keep / "model_params.inc")
    code = int(re.search(r"model_params_(\d)\.inc", incs[0].name).group(1))
    return figures, keep, code


def params_at(folder, code):
    """model_params.inc with its trim code set to `code`."""
    text = (folder / "model_params.inc").read_text()
    new, n = re.subn(r"\bcode=\d\b", f"code={code}", text)
    if n != 1:
        raise RecordError(f"{folder}/model_params.inc: {n} code= fields, not one")
    path = folder / f"params_code{code}.inc"
    path.write_text(new)
    return path


def codes_response(folder):
    """.ac of the model at each code: {code: (f, H)}."""
    out = {}
    for code in range(8):
        deck = model.model_deck(f"model_records: the model at trim code {code}", params_at(folder, code),
                                folder / "nesbit.osdi", f"ac dec 100 100 1e6\nwrdata ac{code}.txt v(outp,outn)")
        spice(folder, f"ac{code}", deck)
        f, (h,) = measure.read_wrdata(folder / f"ac{code}.txt", complex_data=True)
        out[code] = (f, h)
    return out


def response_figures(f, h):
    m = 20 * np.log10(np.abs(h))
    f3 = measure.f3db_hz(f, m)
    # the notches lie above the cutoff; at slow, code 7, the first is below
    # the 10 kHz where the ac bench starts looking
    n1, n2 = measure.notch_frequencies_hz(f, m, f_min=f3)
    return {"gain_db": measure.gain_at_db(f, m, 2e3), "f3db_khz": f3 / 1e3,
            "ripple_db": measure.ripple_db(f, m), "atten_db": measure.attenuation_db(f, m),
            "notch1_khz": n1 / 1e3, "notch2_khz": n2 / 1e3}


def compression(folder, code):
    """Gain of the 2 kHz fundamental (dB, output over EMF) at each level."""
    params = params_at(folder, code)
    gains = {}
    for mv in LEVELS_MV:
        name = f"tone{mv}mv"
        a = mv * 1e-3
        deck = model.model_deck(f"model_records: a 2 kHz tone of {mv} mV peak, trim code {code}", params,
                                folder / "nesbit.osdi",
                                f"tran 1u 3m 0 1u\nwrdata {name}.txt v(outp,outn)",
                                source=f"dc 0 sin(0 {a:g} {TONE_HZ:g})")
        spice(folder, name, deck)
        t, (v,) = measure.read_wrdata(folder / f"{name}.txt")
        amp = measure.tone_amplitudes(t, v, [TONE_HZ], settle=1e-3)[TONE_HZ]
        gains[mv] = 20 * math.log10(amp / a)
    return gains


def p1db(gains):
    """The EMF level (mV peak) where the gain is 1 dB below its small-signal
    value (the lowest level), by log interpolation; None if not reached."""
    levels = sorted(gains)
    g0 = gains[levels[0]]
    for lo, hi in zip(levels, levels[1:]):
        if gains[hi] <= g0 - 1 < gains[lo]:
            x = (gains[lo] - (g0 - 1)) / (gains[lo] - gains[hi])
            return math.exp(math.log(lo) + x * (math.log(hi) - math.log(lo)))
    return None


def plot(codes, comps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    have = [c for c in CORNERS if c in codes]
    if have:
        fig, axes = plt.subplots(1, len(have), figsize=(4.2 * len(have), 3.6), sharey=True, squeeze=False)
        for ax, corner in zip(axes[0], have):
            for code, (f, h) in sorted(codes[corner].items()):
                ax.semilogx(f, 20 * np.log10(np.abs(h)), lw=0.9, label=f"code {code}")
            ax.set_title(f"{corner} (model)")
            ax.set_xlim(1e3, 1e5)
            ax.set_ylim(-60, 25)
            ax.set_xlabel("Hz")
            ax.grid(True, which="both", lw=0.3)
        axes[0][0].set_ylabel("dB, output / source EMF")
        axes[0][-1].legend(fontsize=7, loc="lower left")
        fig.suptitle("nesbit-ladder, Verilog-A model: the response at the eight trim codes", fontsize=10)
        fig.tight_layout()
        fig.savefig(IMG_CODES, dpi=90)
        plt.close(fig)
    if comps:
        fig, ax = plt.subplots(figsize=(5.5, 3.6))
        for corner, (code, gains) in comps.items():
            lv = sorted(gains)
            ax.semilogx(lv, [gains[x] for x in lv], "o-", ms=3, label=f"{corner}, code {code}")
        ax.set_xlabel("2 kHz tone, EMF mV peak")
        ax.set_ylabel("gain of the fundamental, dB")
        ax.set_title("nesbit-ladder, Verilog-A model: gain against input level", fontsize=10)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(IMG_COMP, dpi=90)
        plt.close(fig)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    started = datetime.datetime.now(datetime.timezone.utc)
    bench, codes, figs, comps, failures = {}, {}, {}, {}, []
    for corner in CORNERS:
        try:
            bench[corner], folder, code = model_bench(corner)
        except RecordError as err:
            failures.append((corner, "model bench", str(err)))
            print(f"{corner}: model bench failed: {err}", file=sys.stderr)
            continue
        try:
            codes[corner] = codes_response(folder)
            figs[corner] = {c: response_figures(*codes[corner][c]) for c in range(8)}
        except (RecordError, ValueError) as err:
            failures.append((corner, "the eight codes", str(err)))
        try:
            comps[corner] = (code, compression(folder, code))
        except (RecordError, ValueError) as err:
            failures.append((corner, "gain against input level", str(err)))
    plot(codes, comps)
    lines = [
        "# Records from the Verilog-A model",
        "",
        f"Generated by records/model_records.py (`make model-records`) on "
        f"{started:%Y-%m-%d %H:%M} UTC at commit {commit}"
        + (" with uncommitted changes in tracked files" if dirty else "") + "; do not edit.",
        "Every figure below comes from the Verilog-A model (model/nesbit.va), its parameters from",
        "the block benches (gm_cell, capbank, input_block) at each corner, run by the model bench;",
        "only the columns marked _tr come from the transistors (the whole circuit, the input stage",
        "extracted, as signoff/nesbit.toml simulates it). Failures are recorded at the end.",
        "",
        "## The model against the transistors (the model bench, row model_f3db: at most 5 %)",
        "",
        "| corner | code | f3db_tr_khz | f3db_model_khz | f3db_err_pct | gain_tr_db | gain_model_db | "
        "noise_tr_uvrms | noise_model_uvrms | vos_tr_mv | vos_model_mv |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    keys = ["f3db_tr_khz", "f3db_model_khz", "f3db_err_pct", "gain_tr_db", "gain_model_db",
            "noise_tr_uvrms", "noise_model_uvrms", "vos_tr_mv", "vos_model_mv"]
    for corner, fig in bench.items():
        lines.append(f"| {corner} | {int(fig.get('code', -1))} | "
                     + " | ".join(f"{fig[k]:.4g}" if k in fig else "-" for k in keys) + " |")
    lines += ["", "Noise is input-referred, 1 to 8 kHz, from .noise, source resistors included.", "",
              "## The response at the eight trim codes (model)", "",
              "![the model's response at each code and corner](img/model_codes.png)", "",
              "Ripple is read over 0.5 to 7 kHz and attenuation from 20 kHz, as the ac bench reads them:",
              "at codes whose cutoff falls below 7 kHz or above 20 kHz those figures show where the code",
              "puts the cutoff, not a miss; the rows judge only the code that the pick rule takes.", ""]
    for corner, by_code in figs.items():
        lines += [f"### {corner}", "",
                  "| code | gain_db | f3db_khz | ripple_db | atten_db | notch1_khz | notch2_khz |",
                  "|---|---|---|---|---|---|---|"]
        for c, fg in by_code.items():
            lines.append(f"| {c} | " + " | ".join(f"{fg[k]:.4g}" for k in
                                                  ("gain_db", "f3db_khz", "ripple_db", "atten_db",
                                                   "notch1_khz", "notch2_khz")) + " |")
        lines.append("")
    lines += ["## Gain against input level (model)", "",
              "A 2 kHz tone from the mixer's EMF (2 kOhm differential source, 2 pF a side on the outputs),",
              "a 3 ms transient, the fundamental measured over the last 2 ms; the gain is compressed by the",
              "model's tanh limits: the input stage's output limit (fitted to input_block's .dc transfer)",
              "and each unit cell's linear range (from gm_cell's HD3 at 150 mV peak). The input stage's tanh",
              "is set to compress 1 dB where the stage's own .dc transfer does; the stage clips hard near its",
              "output limit (about 1 V differential in that transfer), while the tanh goes on rising towards",
              "vlin: past the 1 dB level the figures are the model's, not a prediction of the stage's.", "",
              "![the model's gain against input level](img/model_compression.png)", ""]
    if comps:
        lines += ["| EMF mV peak | " + " | ".join(f"{c} (code {k}) dB" for c, (k, _) in comps.items()) + " |",
                  "|---|" + "---|" * len(comps)]
        for mv in LEVELS_MV:
            lines.append(f"| {mv} | " + " | ".join(f"{g[mv]:.3f}" for _, g in comps.values()) + " |")
        lines.append("")
        for corner, (_, g) in comps.items():
            p = p1db(g)
            lines.append(f"- {corner}: the model compresses 1 dB at "
                         + (f"{p:.3g} mV peak of EMF" if p else f"no level up to {LEVELS_MV[-1]} mV")
                         + f"; the input stage alone, in input_block's .dc transfer (transistors), at "
                         f"{bench[corner]['stage_p1db_mv']:.3g} mV of DC EMF (a static level, which the "
                         "model's input stage matches; the figure before it is a sine's peak, measured "
                         "on its fundamental, a different measure).")
        lines.append("")
    lines += ["## Failures", ""]
    lines += [f"- {c}, {what}: {why}" for c, what, why in failures] or ["None in this run."]
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)}, {IMG_CODES.relative_to(ROOT)}, {IMG_COMP.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
