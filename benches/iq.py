import numpy as np

import circuit
from circuit import ROOT, BenchError, db, emit, folder, main, pick, simulate, sweep_codes
import measure  # noqa: E402

LEVELS = ("nl_ladder", "nl_chan", "nl_iq")
SUPPLY_OHM = 10
OUTPUTS = "v(outip,outin) v(outqp,outqn)"
# the pick rule on the mean of the two channels' responses in dB (both
# driven, each from its own EMF)
MEAN = "sqrt(v(outip,outin)*v(outqp,outqn))"


def responses(code):
    """.ac from 2 to 25 kHz in 1 kHz steps, channel I driven, then channel
    Q: {driven: (f, {channel: output over the driven channel's EMF})}."""
    body = f"""
.control
set num_threads=1
alter vqin1 acmag=0
ac lin 24 2k 25k
wrdata iq_i.txt {OUTPUTS}
alter vin1 acmag=0
alter vqin1 acmag=1
ac lin 24 2k 25k
wrdata iq_q.txt {OUTPUTS}
.endc"""
    simulate("iq", f"iq: .ac of the pair at trim code {code}, each channel driven in turn", body, code)
    out = {}
    for driven in "iq":
        f, (hi, hq) = measure.read_wrdata(folder() / f"iq_{driven}.txt", complex_data=True)
        out[driven] = (f, {"i": hi, "q": hq})
    return out


def at(f, h, hz):
    k = np.flatnonzero(np.isclose(f, hz, rtol=1e-6))
    if k.size != 1:
        raise BenchError(f"iq: no single point at {hz:g} Hz in the .ac")
    return h[k[0]]


def bench():
    circuit.use_top(LEVELS, ROOT / "benches/fixture_iq.inc", rsup=SUPPLY_OHM)
    code = pick(sweep_codes("iq_pick", lo=2e3, hi=4e4, per_decade=25, probe=MEAN))
    resp = responses(code)

    gain = {(ch, hz): at(resp[ch][0], resp[ch][1][ch], hz) for ch in "iq" for hz in (2e3, 7e3)}
    for ch in "iq":
        emit(f"gain_{ch}_2k_db", db(gain[(ch, 2e3)]))
    emit("gain_2k_db", db(gain[("i", 2e3)]) - db(gain[("q", 2e3)]))
    emit("gain_7k_db", db(gain[("i", 7e3)]) - db(gain[("q", 7e3)]))
    emit("phase_7k_deg", float(np.degrees(np.angle(gain[("i", 7e3)] / gain[("q", 7e3)]))))

    # the other channel's output per the driven EMF, against the driven
    # channel's own gain at 2 kHz
    worst = {}
    for driven, other in (("i", "q"), ("q", "i")):
        f, h = resp[driven]
        for hz in (2e3, 25e3):
            x = db(at(f, h[other], hz)) - db(gain[(driven, 2e3)])
            print(f"# channel {driven} driven: channel {other} at {hz / 1e3:g} kHz {x:.2f} dB")
            worst[hz] = max(worst.get(hz, -np.inf), x)
    emit("xtalk_2k_db", worst[2e3])
    emit("xtalk_25k_db", worst[25e3])
    emit("xtalk_db", max(worst.values()))


if __name__ == "__main__":
    main(bench)
