* fixture.inc: nl_top as the receiver sees it, shared by the whole-circuit
* benches. Included by plain decks and by benches/run.py.
*
* Supply: with ramp=1, a power-up: the supply, the mixer's common mode and
* the trim drivers rise from 0 V (the supply in {tramp}), for a transient
* from power-up; their dc values are 0 V too, since ngspice takes the dc
* value for the operating point at t = 0 (with the final values there, a
* run started powered and stepped to 0 V at its first point). With ramp=0, DC sources only, for decks that find an
* operating point (.op, .ac, .noise) by Newton from the end of a power-up
* run with ramp=1 (benches/run.py, power_up).
* The mixer model: a differential EMF v(vin) split about a common mode of
* vdd/2 (which follows the supply ramp, as the mixer's own does), 1 kOhm a
* side (2 kOhm differential source). Loads: 2 pF a side on
* the outputs, 10 pF a pad. Trim pins are driven through 1 kOhm by CMOS
* drivers that rise with 10 ns edges once the supply is up (at {tramp}).
* Test pins are the
* bench's own business (left open unless a bench drives them).
* The including deck sets .param ramp tramp f1 a1 f2 a2 tdel b2 b1 b0.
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
* trim drivers: CMOS outputs, 10 ns edges, through 1 kOhm
.if (ramp == 1)
Vtr2 tr2s 0 dc 0 pwl(0 0 {tramp} 0 {tramp+10n} {b2*vdd})
Vtr1 tr1s 0 dc 0 pwl(0 0 {tramp} 0 {tramp+10n} {b1*vdd})
Vtr0 tr0s 0 dc 0 pwl(0 0 {tramp} 0 {tramp+10n} {b0*vdd})
.else
Vtr2 tr2s 0 dc {b2*vdd}
Vtr1 tr1s 0 dc {b1*vdd}
Vtr0 tr0s 0 dc {b0*vdd}
.endif
Rtr2 tr2s trim2 1k
Rtr1 tr1s trim1 1k
Rtr0 tr0s trim0 1k
