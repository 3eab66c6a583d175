stab_input: differential loop gain of nl_input, real source and load
* The mixer is 1 kOhm a side at CM vdd/2 (its EMF at AC ground); each output
* carries 0.3 pF, a placeholder for the ladder input until integration.
* Loop break: nl_input has an ~80 Ohm rppd gate stopper (xrgx, xrgy) between
* each feedback node gx/gy and its input-pair gate g1x/g1y. The bench opens
* both stoppers (their r3_cmc length set to 1 m: ~100 MOhm) and closes the
* loop again through the probe below, so the DC point is the closed loop's.
* Middlebrook double injection (exact for any impedance on either side),
* applied in differential mode by antisymmetric sources:
*   run 1: series voltages +-0.5 (vinjx, vinjy)   Tv = -v(y)/v(x)
*   run 2: shunt currents +-0.5 (iinjx, iinjy)     Ti = -i(y)/i(x)
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)
* with x the gate side (into the loop) and y the feedback-node side (the
* return), each taken as the p-minus-n difference.
* Figures: t_2k (|T| at 2 kHz), t_ph_100 (phase of T at 100 Hz, deg: 0 for
* negative feedback), fu_mhz (unity-gain frequency), pm_deg (180 + phase at fu).
vdd vdd 0 {vdd}
vte te 0 0
xb vdd 0 vcm ibn ibp ok te tb nl_bias
vcms cms 0 {vdd/2}
rsp cms inp 1k
rsn cms inn 1k
xi vdd 0 inp inn outp outn vcm ibn ibp nl_input
* placeholder for the ladder input until integration
clp outp 0 0.3p
cln outn 0 0.3p
vinjx xi.g1x xi.gx dc 0 ac 0.5
vinjy xi.g1y xi.gy dc 0 ac 0.5 180
iinjx 0 xi.g1x dc 0 ac 0
iinjy 0 xi.g1y dc 0 ac 0
.option method=gear reltol=1e-4
.control
set num_threads=1
alter @n.xi.xrgx.nr1[l] = 1
alter @n.xi.xrgy.nr1[l] = 1
op
ac dec 40 100 1e9
let tv = -(v(xi.gx)-v(xi.gy))/(v(xi.g1x)-v(xi.g1y))
alter vinjx acmag=0
alter vinjy acmag=0
alter iinjx acmag=0.5
alter iinjy acmag=0.5
alter iinjy acphase=180
ac dec 40 100 1e9
let iy = i(vinjx)-i(vinjy)
let ti = -iy/(1-iy)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
meas ac t_2k find tmag at=2k
meas ac t_ph_100 find tph at=100
meas ac fu when tmag=1
meas ac phu find tph when tmag=1
if ( t_2k > 0 ) & ( fu > 0 )
  let pm_deg = 180 + phu
  let fu_mhz = fu/1e6
  echo "t_2k = $&t_2k"
  echo "t_ph_100 = $&t_ph_100"
  echo "fu_mhz = $&fu_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "stab_input: a measure failed, no figure printed"
end
.endc
.end
