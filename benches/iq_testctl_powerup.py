import circuit
from circuit import ROOT, main
from testctl_powerup import powerup

LEVELS = ("nl_ladder", "nl_chan", "nl_iq")
MEAN = "sqrt(v(outip,outin)*v(outqp,outqn))"     # the pick on the pair, as the iq bench


def bench():
    # the pair: test_en to nl_bias's follower bias, each channel's enable to its
    # path; the patterns select channel I, then channel Q
    circuit.use_top(LEVELS, ROOT / "benches/fixture_iq.inc", rsup=0)
    powerup("iq_testctl_powerup",
            {"en": "test_en", "en_i": "test_en_i", "en_q": "test_en_q", "short": "test_short", "sel": "test_sel"},
            {"i": "v(outip,outin)", "q": "v(outqp,outqn)"}, [[1, 0, 0, 0], [1, 0, 0, 1]], probe=MEAN)


if __name__ == "__main__":
    main(bench)
