import math
import sys

from circuit import BenchError, emit, folder, pick, simulate, sweep_codes
import measure  # noqa: E402

WANTED_V = 1e-3
LEVELS_MV = [10, 14, 20, 28, 40, 57, 80, 113, 160]


def wanted_out(code, a2, name):
    """The wanted tone's output amplitude: a 3 ms transient from the
    operating point (Newton from the power-up's .nodeset),
    the tones starting at 0; whole 1 ms periods after 1 ms (the ladder's
    slowest mode, about 0.3 ms, has settled)."""
    body = """.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xdut.ibn)
.control
set num_threads=1
tran 0.5u 3m 0 0.5u
wrdata {0}.txt v(outp,outn) v(xdut.ibn)
.endc""".format(name)
    simulate(name, f"blocker: 2 kHz wanted at {WANTED_V * 1e3:g} mV and 25 kHz at {a2 * 1e3:g} mV peak EMF, from "
             "the operating point", body, code, params=dict(a1=WANTED_V, a2=f"{a2:.6g}"))
    t, (v, vbn) = measure.read_wrdata(folder() / f"{name}.txt")
    if vbn[-1] < 0.25:
        raise BenchError(f"{name}: the bias is dead at the end of the run (ibn {vbn[-1]:.3g} V)")
    return measure.tone_amplitudes(t, v, [2e3, 25e3], settle=1e-3)[2e3]


def main():
    try:
        code = pick(sweep_codes("blocker_pick", lo=1e3, hi=1e5, per_decade=50))
        ref = wanted_out(code, 0.0, "blocker_0mv")
        emit("wanted_gain_db", 20 * math.log10(ref / WANTED_V))
        prev = None
        for mv in LEVELS_MV:
            drop = 20 * math.log10(ref / wanted_out(code, mv * 1e-3, f"blocker_{mv}mv"))
            emit(f"drop_db_{mv}mv", drop)
            if drop > 1.0:
                if prev is None:
                    raise BenchError(f"blocker: the first level, {mv} mV, already falls {drop:.3g} dB")
                (m0, d0) = prev
                if drop <= d0:
                    raise BenchError(f"blocker: the fall does not grow from {m0} mV ({d0:.3g} dB) "
                                     f"to {mv} mV ({drop:.3g} dB); no level to interpolate")
                if d0 > 0.01:
                    k = math.log(drop / d0) / math.log(mv / m0)
                    emit("desense_1db_mv", m0 * (1.0 / d0) ** (1.0 / k))
                else:
                    # the lower level fell by too little to take its log: linear in dB on log(A)
                    x = math.log(m0) + (1.0 - d0) / (drop - d0) * math.log(mv / m0)
                    emit("desense_1db_mv", math.exp(x))
                return 0
            prev = (mv, drop)
        raise BenchError(f"blocker: no 1 dB fall up to {LEVELS_MV[-1]} mV")
    except (BenchError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
