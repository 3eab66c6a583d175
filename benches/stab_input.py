from circuit import main
from loops import emit_loop, whole_circuit_loop

# the differential loop, broken at both gate stoppers and driven
# antisymmetrically; T at 2 kHz is DR-1's figure
PAIRS = [("gx", "g1x"), ("gy", "g1y")]
PROBES = [("xdut.xch.xin.g1x", +1), ("xdut.xch.xin.g1y", -1)]


def bench():
    f, t = whole_circuit_loop("stab_input", PAIRS, PROBES)
    emit_loop(f, t, 2e3, "t_2k")


if __name__ == "__main__":
    main(bench)
