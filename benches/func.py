import math

from circuit import emit, main, pick, sweep_codes, tran
import measure  # noqa: E402

# both tones have settled 1.5 ms after the ramp; the adjacent tone sits near
# the upper notch, where a longer step moves its figure
STOP, SETTLE, STEP, METHOD = "3.5m", 1.5e-3, "1u", "trap"
AMP = 0.01


def bench():
    code = pick(sweep_codes("func_pick", lo=1e3, hi=1e5, per_decade=50))
    t, v = tran("func", "func: power-up, 2 kHz wanted and 25 kHz adjacent tones, test pins open", code,
                dict(a1=AMP, a2=AMP), STOP, "v(outp) v(outn) v(xdut.ibn)", step=STEP, method=METHOD)
    amp = measure.tone_amplitudes(t, v, [2e3, 25e3], settle=SETTLE)
    wanted, adjacent = amp[2e3], amp[25e3]
    emit("gain_db", 20 * math.log10(wanted / AMP))
    emit("adjacent_dbc", 20 * math.log10(adjacent / wanted))


if __name__ == "__main__":
    main(bench)
