stab_input_cm: common-mode loop gain of nl_input's CMFB, real source and load
* The whole nl_top in the receiver's fixture (benches/fixture.inc): source
* 1 kOhm a side at CM vdd/2, and the real load, the ladder's two input cells,
* the test mux and the wires; trim code 3.
* Loop break: nl_input has an rppd stopper (xrcg) between the CMFB sense node
* cms and the gate cmg of the CMFB pair. The bench opens it (length 1 m) and
* closes the loop through the probe, keeping the closed loop's DC point.
* Middlebrook double injection:
*   run 1: series voltage vinj          Tv = -v(cms)/v(cmg)
*   run 2: shunt current iinj into cmg  Ti = -i(y)/i(x)
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Figures: t_1k (|T| at 1 kHz), t_ph_100 (phase at 100 Hz, deg: 0 for
* negative feedback), fu_mhz, pm_deg (180 + phase at fu).
.param tramp=10u f1=2k a1=0 f2=25k a2=0 tdel=0 b2=0 b1=1 b0=1
.include $ROOT/cells/nl_ladder.spice
.include $ROOT/cells/nl_top.spice
.include $ROOT/benches/fixture.inc
vinj xdut.xin.cmg xdut.xin.cms dc 0 ac 1
iinj 0 xdut.xin.cmg dc 0 ac 0
.option method=gear reltol=1e-4
.control
set num_threads=1
alter vin1 acmag=0
alter @n.xdut.xin.xrcg.nr1[l] = 1
op
ac dec 40 100 1e9
let tv = -v(xdut.xin.cms)/v(xdut.xin.cmg)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 100 1e9
let iy = i(vinj)
let ti = -iy/(1-iy)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
meas ac t_1k find tmag at=1k
meas ac t_ph_100 find tph at=100
meas ac fu when tmag=1
meas ac phu find tph when tmag=1
if ( t_1k > 0 ) & ( fu > 0 )
  let pm_deg = 180 + phu
  let fu_mhz = fu/1e6
  echo "t_1k = $&t_1k"
  echo "t_ph_100 = $&t_ph_100"
  echo "fu_mhz = $&fu_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "stab_input_cm: a measure failed, no figure printed"
end
.endc
.end
