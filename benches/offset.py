import numpy as np

from circuit import BenchError, emit, logged, main, power_up, settled_window, simulate


def bench():
    # the figure is the operating point's; the power-up's settled window
    # must agree with it, so it is the powered-up state
    names, values = power_up(keep=0.9e-3)
    col, mean = settled_window(names, values, ("v(outp)", "v(outn)"), "offset: the power-up")
    vd = col["v(outp)"] - col["v(outn)"]
    vout_tran = mean["v(outp)"] - mean["v(outn)"]
    vbn_tran = mean["v(xdut.ibn)"]
    drift = float(np.ptp(vd))
    if drift > 2e-3:
        raise BenchError(f"offset: the output has not settled ({drift:.3g} V of drift over the last 100 us)")
    body = """
.control
set num_threads=1
op
let vbn_op = v(xdut.ibn)
let vout_op = v(outp) - v(outn)
echo "vbn_op = $&vbn_op"
echo "vout_op = $&vout_op"
ac lin 1 200 200
let gdb = vdb(outp,outn)
echo "gain_200hz_db = $&gdb"
.endc"""
    log = simulate("offset", "offset: the operating point and the gain at 200 Hz after the power-up", body)
    vbn_op = logged(log, "vbn_op", "offset")
    vout_op = logged(log, "vout_op", "offset")
    gdb = logged(log, "gain_200hz_db", "offset")
    if abs(vbn_op - vbn_tran) > 0.02 * vbn_tran:
        raise BenchError(f"offset: the operating point's ibn ({vbn_op:.4g} V) is not the power-up's ({vbn_tran:.4g} V)")
    if abs(vout_op - vout_tran) > max(0.05 * abs(vout_tran), 20e-6):
        raise BenchError(f"offset: the operating point's output DC ({vout_op:.4g} V) is not the power-up's "
                         f"({vout_tran:.4g} V)")
    emit("vout_v", vout_op)
    emit("vbn_v", vbn_tran)
    emit("vdrift_v", drift)
    emit("gain_200hz_db", gdb)
    emit("vos_mv", 1e3 * vout_op / 10 ** (gdb / 20))


if __name__ == "__main__":
    main(bench)
