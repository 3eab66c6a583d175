from circuit import main
from loops import emit_loop, whole_circuit_loop


def bench():
    # the common-mode loop, broken at the CMFB pair's gate stopper
    f, t = whole_circuit_loop("stab_input_cm", [("cms", "cmg")], [("xdut.xch.xin.cmg", +1)])
    emit_loop(f, t, 1e3, "t_1k")


if __name__ == "__main__":
    main(bench)
