bias_ok_threshold: nl_bias's supply thresholds, bias_ok against a slow supply ramp from 0.7 V up to {vdd} and back
* 0.7 V from 10 us to 60 us, up to vdd by 1.06 ms, down to 0.7 V from 1.16 ms to 2.16 ms, back to vdd at 2.22 ms
vdd vdd 0 pwl(0 0 10u 0.7 60u 0.7 1.06m {vdd} 1.16m {vdd} 2.16m 0.7 2.21m 0.7 2.22m {vdd})
vte te 0 0
x1 vdd 0 vcm ibn ibp ok te tb nl_bias

* LOADS OF THE STARTUP BENCH
cibn ibn 0 20p
cibp ibp vdd 20p
cok ok 0 5f
xmc d ibn s 0 sg13_lv_nmos w=4u l=2u
xrc s 0 0 rhigh w=1u l=35u
edrv dd 0 ibn 0 1
vmeas dd d 0

.option method=gear reltol=1e-4
.save i(vmeas) v(vdd) v(ok)
.control
set num_threads=1
tran 2u 2.32m 0 1u

* EDGES THROUGH VDD/2 IN EACH PART
let ab = v(ok) gt 0.5*v(vdd)
let nm = length(ab) - 1
let nm2 = length(ab) - 2
set nm = $&nm
set nm2 = $&nm2
let t1 = time[1,$nm]
let up = (ab[1,$nm] - ab[0,$nm2]) gt 0
let dn = (ab[0,$nm2] - ab[1,$nm]) gt 0
let n = length(up)
let uppart = (t1 gt 60u) and (t1 lt 1.16m)
let downpart = (t1 gt 1.16m) and (t1 lt 2.21m)
let backpart = t1 gt 2.21m
let rises_up = floor(n*mean(up*uppart) + 0.5)
let falls_up = floor(n*mean(dn*uppart) + 0.5)
let falls_down = floor(n*mean(dn*downpart) + 0.5)
let rises_down = floor(n*mean(up*downpart) + 0.5)
let rises_back = floor(n*mean(up*backpart) + 0.5)
meas tran ok_start find v(ok) at=59u
meas tran ok_end find v(ok) at=2.31m
meas tran vtop find v(vdd) at=1.1m
meas tran itop avg i(vmeas) from=1.1m to=1.16m
let extra_edges = falls_up + rises_down + abs(rises_up - 1) + abs(falls_down - 1) + abs(rises_back - 1)
echo "# edges of bias_ok: up $&rises_up rises, $&falls_up falls; down $&falls_down falls, $&rises_down rises; back $&rises_back rises; $&ok_start V at 59 us, $&ok_end V at the end"

* FIGURES
let x = v(ok) - 0.5*v(vdd)
let ir = i(vmeas)
if (ok_start lt 0.35) and (ok_end gt 0.5*vtop) and (rises_up gt 0) and (falls_down gt 0) and (rises_back gt 0)
  meas tran t_rise when x=0 rise=1 from=60u to=1.16m
  meas tran t_fall when x=0 fall=1 from=1.16m to=2.21m
  meas tran t_back when x=0 rise=1 from=2.21m
  set t_rise = $&t_rise
  set t_fall = $&t_fall
  meas tran vrise find v(vdd) at=$t_rise
  meas tran vfall find v(vdd) at=$t_fall
  meas tran i_rise find ir at=$t_rise
  meas tran i_fall find ir at=$t_fall
  let hysteresis_mv = 1e3*(vrise - vfall)
  let iref_frac_rise = i_rise/itop
  let iref_frac_fall = i_fall/itop
  let back_us = 1e6*(t_back - 2.21m)
  echo "vdd_rise = $&vrise"
  echo "vdd_fall = $&vfall"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "iref_frac_rise = $&iref_frac_rise"
  echo "iref_frac_fall = $&iref_frac_fall"
  echo "back_us = $&back_us"
  echo "extra_edges = $&extra_edges"
else
  echo "# bias_ok did not rise on the way up, fall on the way down and rise again after the return: no figures"
end
.endc
.end
