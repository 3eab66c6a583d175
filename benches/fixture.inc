.if (ramp == 1)
Vdd vdd 0 dc 0 pwl(0 0 {tramp} {vdd})
Vcm cmsrc 0 dc 0 pwl(0 0 {tramp} {vdd/2})
.else
Vdd vdd 0 dc {vdd}
Vcm cmsrc 0 dc {vdd/2}
.endif
* differential EMF: two tones in series; the .ac/.noise input is vin1
Vin1 vin vin2 dc 0 ac 1 sin(0 {a1} {f1} {tdel})
Vin2 vin2 0 dc 0 sin(0 {a2} {f2} {tdel})
Esp sp cmsrc vin 0 0.5
Esn sn cmsrc vin 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k
XDUT vdd 0 inp inn outp outn trim2 trim1 trim0 test_en test_short test_sel tpadp tpadn bias_ok nl_top
COP outp 0 2p
CON outn 0 2p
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
