* supply: straight to vdd, or through rsup (the crosstalk bench's 10 Ohm)
.if (rsup > 0)
.if (ramp == 1)
Vdd vsup 0 dc 0 pwl(0 0 {tramp} {vdd})
.else
Vdd vsup 0 dc {vdd}
.endif
Rsup vsup vdd {rsup}
.else
.if (ramp == 1)
Vdd vdd 0 dc 0 pwl(0 0 {tramp} {vdd})
.else
Vdd vdd 0 dc {vdd}
.endif
.endif
.if (ramp == 1)
Vcm cmsrc 0 dc 0 pwl(0 0 {tramp} {vdd/2})
.else
Vcm cmsrc 0 dc {vdd/2}
.endif
* channel I: differential EMF of two tones in series; the .ac/.noise input is vin1
Vin1 vin vin2 dc 0 ac 1 sin(0 {a1} {f1} {tdel})
Vin2 vin2 0 dc 0 sin(0 {a2} {f2} {tdel})
Esp sp cmsrc vin 0 0.5
Esn sn cmsrc vin 0 -0.5
Rsp sp inip 1k
Rsn sn inin 1k
* channel Q: its own mixer, the wanted tone as channel I's, .ac input vqin1; each .ac drives both
* channels unless a bench turns one source off
Vqin1 vqin 0 dc 0 ac 1 sin(0 {a1} {f1} {tdel})
Esqp sqp cmsrc vqin 0 0.5
Esqn sqn cmsrc vqin 0 -0.5
Rsqp sqp inqp 1k
Rsqn sqn inqn 1k
XDUT vdd 0 inip inin outip outin inqp inqn outqp outqn trim2 trim1 trim0 test_en test_en_i test_en_q test_short test_sel tpadp tpadn bias_ok nl_iq
COIP outip 0 2p
COIN outin 0 2p
COQP outqp 0 2p
COQN outqn 0 2p
CPP tpadp 0 10p
CPN tpadn 0 10p
* trim drivers: CMOS outputs on the same supply, through 1 kOhm
.if (ramp == 1)
Vtr2 tr2s 0 dc 0 pwl(0 0 {tramp} {b2*vdd})
Vtr1 tr1s 0 dc 0 pwl(0 0 {tramp} {b1*vdd})
Vtr0 tr0s 0 dc 0 pwl(0 0 {tramp} {b0*vdd})
.else
Vtr2 tr2s 0 dc {b2*vdd}
Vtr1 tr1s 0 dc {b1*vdd}
Vtr0 tr0s 0 dc {b0*vdd}
.endif
Rtr2 tr2s trim2 1k
Rtr1 tr1s trim1 1k
Rtr0 tr0s trim0 1k
