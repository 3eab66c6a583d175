stab_input_cm: common-mode loop gain of nl_input's CMFB, real source and load
* Source 1 kOhm a side at CM vdd/2, 0.3 pF on each output (placeholder for
* the ladder input until integration).
* Loop break: nl_input has an rppd stopper (xrcg) between the CMFB sense node
* cms and the gate cmg of the CMFB pair. The bench opens it (length 1 m) and
* closes the loop through the probe, keeping the closed loop's DC point.
* Middlebrook double injection:
*   run 1: series voltage vinj          Tv = -v(cms)/v(cmg)
*   run 2: shunt current iinj into cmg  Ti = -i(y)/i(x)
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Figures: t_1k (|T| at 1 kHz), t_ph_100 (phase at 100 Hz, deg: 0 for
* negative feedback), fu_mhz, pm_deg (180 + phase at fu).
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
vinj xi.cmg xi.cms dc 0 ac 1
iinj 0 xi.cmg dc 0 ac 0
.option method=gear reltol=1e-4
.control
set num_threads=1
alter @n.xi.xrcg.nr1[l] = 1
op
ac dec 40 100 1e9
let tv = -v(xi.cms)/v(xi.cmg)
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
