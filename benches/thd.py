from circuit import db, emit, main, pick, sweep_codes, tran
import measure  # noqa: E402

# the tone starts on the settled circuit at t = 0; four periods are read
# after 1.5 ms (the ladder's slowest mode is about 0.3 ms)
STOP, SETTLE, STEP, METHOD = "3.5m", 1.5e-3, "4u", "trap"


def bench():
    responses = sweep_codes("thd_pick", lo=1e3, hi=1e5, per_decade=50)
    code = pick(responses)
    f, h = responses[code]
    amp = 0.1 / 10 ** (measure.gain_at_db(f, db(h), 2e3) / 20)    # 200 mVpp differential at the output
    t, v = tran("thd", "thd: 2 kHz for 200 mVpp differential output, from the operating point", code,
                dict(a1=f"{amp:.6g}"), STOP, "v(outp) v(outn) v(xdut.ibn)", ramp=False, step=STEP,
                method=METHOD)
    thd, hd = measure.thd_dbc(t, v, 2e3, harmonics=5, settle=SETTLE)
    emit("thd_dbc", thd)
    emit("hd3_dbc", hd[3])
    emit("vout_mvpp", 2e3 * measure.tone_amplitudes(t, v, [2e3], settle=SETTLE)[2e3])


if __name__ == "__main__":
    main(bench)
