from circuit import emit, logged, main, simulate, test_pins

# the shorted state's pad noise for `make mismatch`; the code moves the
# ladder's band edge, not the stage's noise that dominates there
CODE = 3


def bench():
    pins = test_pins(en=1, short=1)
    body = pins + """
.control
set num_threads=1
noise v(tpadp,tpadn) vin1 lin 141 1k 8k
let onz = onoise_total * 1e6
echo "short_onoise_uvrms = $&onz"
.endc"""
    log = simulate("short_noise", f"short_noise: the shorted state's pad noise 1-8 kHz, trim code {CODE}", body,
                   CODE, pins, klu=False)
    emit("short_onoise_uvrms", logged(log, "short_onoise_uvrms", "short_noise"))


if __name__ == "__main__":
    main(bench)
