stab_input: differential loop gain of nl_input, real source and load
* The whole nl_top in the receiver's fixture (benches/fixture.inc): the mixer's
* 1 kOhm a side at CM vdd/2 (its EMF at AC ground), and the real load, the
* ladder's two input cells, the test mux and the wires; trim code 3.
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
.param tramp=10u f1=2k a1=0 f2=25k a2=0 tdel=0 b2=0 b1=1 b0=1
.include $ROOT/cells/nl_ladder.spice
.include $ROOT/cells/nl_top.spice
.include $ROOT/benches/fixture.inc
vinjx xdut.xin.g1x xdut.xin.gx dc 0 ac 0.5
vinjy xdut.xin.g1y xdut.xin.gy dc 0 ac 0.5 180
iinjx 0 xdut.xin.g1x dc 0 ac 0
iinjy 0 xdut.xin.g1y dc 0 ac 0
.option method=gear reltol=1e-4
.control
set num_threads=1
alter vin1 acmag=0
alter @n.xdut.xin.xrgx.nr1[l] = 1
alter @n.xdut.xin.xrgy.nr1[l] = 1
op
ac dec 40 100 1e9
let tv = -(v(xdut.xin.gx)-v(xdut.xin.gy))/(v(xdut.xin.g1x)-v(xdut.xin.g1y))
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
