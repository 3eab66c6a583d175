startup: nl_bias from supply ramps of 1 us and 1 ms, 0 -> {vdd}
vdd vdd 0 pwl(0 0 1u {vdd})
vte te 0 0
x1 vdd 0 vcm ibn ibp ok te tb nl_bias
cibn ibn 0 20p
cibp ibp vdd 20p
xmc d ibn s 0 sg13_lv_nmos w=4u l=2u
xrc s 0 0 rhigh w=1u l=35u
edrv dd 0 ibn 0 1
vmeas dd d 0
.option method=gear reltol=1e-4
.save i(vmeas) i(vdd) v(vdd) v(ok)
.control
set num_threads=1
* RAMP OF 1 US
tran 0.1u 300u 0 0.2u
meas tran vfin find v(vdd) at=299u
let ir = i(vmeas)
meas tran ifa avg ir from=280u to=300u
meas tran ida avg i(vdd) from=280u to=300u
meas tran oka avg v(ok) from=280u to=300u
let bad = time * (abs(ir - ifa) gt 0.02*ifa)
let sa = (vecmax(bad) - 0.9u)*1e6
set sa = $&sa
set ifa = $&ifa
set ida = $&ida
set oka = $&oka
* RAMP OF 1 MS
alter @vdd[pwl] = [ 0 0 1m $&vfin ]
tran 1u 1.6m 0 1u
let ir = i(vmeas)
meas tran ifb avg ir from=1.5m to=1.6m
meas tran idb avg i(vdd) from=1.5m to=1.6m
meas tran okb avg v(ok) from=1.5m to=1.6m
let bad = time * (abs(ir - ifb) gt 0.02*ifb)
let sb = (vecmax(bad) - 0.9m)*1e6
let sa = $sa
let ifa = $ifa
let ida = $ida
let oka = $oka
if sa lt 0
  let sa = 0
end
if sb lt 0
  let sb = 0
end
let iref_ua = 1e6*ifa
if ifb lt ifa
  let iref_ua = 1e6*ifb
end
let settle_us = sa
if sb gt sa
  let settle_us = sb
end
let okv_min = oka
if okb lt oka
  let okv_min = okb
end
let idd_ua = -1e6*ida
if -idb gt -ida
  let idd_ua = -1e6*idb
end
let ia_ua = 1e6*ifa
let ib_ua = 1e6*ifb
echo "iref_fast_ramp_ua = $&ia_ua"
echo "iref_slow_ramp_ua = $&ib_ua"
echo "settle_fast_ramp_us = $&sa"
echo "settle_slow_ramp_us = $&sb"
echo "iref_ua = $&iref_ua"
echo "settle_us = $&settle_us"
echo "okv_min = $&okv_min"
echo "idd_ua = $&idd_ua"
.endc
.end
