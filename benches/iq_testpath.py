import circuit
from circuit import ROOT, emit, logged, main, pick, simulate, sweep_codes, test_pins

LEVELS = ("nl_ladder", "nl_chan", "nl_iq")
MEAN = "sqrt(v(outip,outin)*v(outqp,outqn))"
OUT = {"i": "v(outip,outin)", "q": "v(outqp,outqn)"}
PARKED = {"i": "q", "q": "i"}


def pads(on, pins, code):
    """.ac at 4 kHz with channel `on`'s path selected: the pads over each
    channel's own output, that channel driven. {driven: dB}"""
    body = pins + f"""
.control
set num_threads=1
alter vqin1 acmag=0
ac lin 1 4k 4k
let rel_i = 20*log10(abs(v(tpadp,tpadn)) / abs({OUT['i']}))
echo "rel_i = $&rel_i"
alter vin1 acmag=0
alter vqin1 acmag=1
ac lin 1 4k 4k
let rel_q = 20*log10(abs(v(tpadp,tpadn)) / abs({OUT['q']}))
echo "rel_q = $&rel_q"
.endc"""
    name = f"iq_testpath_{on}"
    log = simulate(name, f"{name}: the pads over each channel's output at 4 kHz, channel {on.upper()}'s path on",
                   body, code, pins)
    return {ch: logged(log, f"rel_{ch}", name) for ch in "iq"}


def bench():
    circuit.use_top(LEVELS, ROOT / "benches/fixture_iq.inc", rsup=0)
    pins = {"i": test_pins(en=1, en_i=1, en_q=0), "q": test_pins(en=1, en_i=0, en_q=1)}
    code = pick(sweep_codes("iq_testpath_pick", pins=pins["i"], lo=2e3, hi=4e4, per_decade=25, probe=MEAN))
    rel, parked = {}, {}
    for on in "iq":
        got = pads(on, pins[on], code)
        rel[on], parked[PARKED[on]] = got[on], got[PARKED[on]]
    for ch in "iq":
        emit(f"rel_gain_{ch}_db", rel[ch])
        emit(f"parked_{ch}_db", parked[ch])
    # each channel's figure under one name for the rows
    for ch in "iq":
        emit("rel_gain_db", rel[ch])
    for ch in "iq":
        emit("parked_db", parked[ch])


if __name__ == "__main__":
    main(bench)
