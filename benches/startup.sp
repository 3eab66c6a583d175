startup: nl_bias from supply ramps of 1 us, 1 ms and 10 us, 0 -> {vdd}; IREF and bias_ok against it
vdd vdd 0 pwl(0 0 1u {vdd})
vte te 0 0
x1 vdd 0 vcm ibn ibp ok te tb nl_bias
cibn ibn 0 20p
cibp ibp vdd 20p
* bias_ok's load: an input buffer and its wire, as in the testctl_powerup bench
cok ok 0 5f
xmc d ibn s 0 sg13_lv_nmos w=4u l=2u
xrc s 0 0 rhigh w=1u l=35u
edrv dd 0 ibn 0 1
vmeas dd d 0
.option method=gear reltol=1e-4
.save i(vmeas) i(vdd) v(vdd) v(ok) v(ibn)
.control
set num_threads=1
* RAMP OF 1 US
tran 0.1u 300u 0 0.2u
meas tran vfin find v(vdd) at=299u
let vh = vfin/2
set vh = $&vh
set vfin = $&vfin
let ir = i(vmeas)
meas tran ifa avg ir from=280u to=300u
meas tran ida avg i(vdd) from=280u to=300u
meas tran oka avg v(ok) from=280u to=300u
meas tran vba avg v(ibn) from=280u to=300u
let bad = time * (abs(ir - ifa) gt 0.02*ifa)
let sa = (vecmax(bad) - 0.9u)*1e6
set sa = $&sa
set ifa = $&ifa
set ida = $&ida
set oka = $&oka
* bias_ok against the bias: each rise through vdd/2, and ibn's fraction of
* its settled value there (v(ibn), as testctl_powerup reads it, and the
* current of the copy); no rise leaves the flag's figures unprinted
let ab = v(ok) gt $vh
let nm = length(ab) - 1
let nm2 = length(ab) - 2
set nm = $&nm
set nm2 = $&nm2
let up = (ab[1,$nm] - ab[0,$nm2]) gt 0
let rises = floor(mean(up)*length(up) + 0.5)
let fvmin = 1e9
let fimin = 1e9
let k = 1
while k le rises
  set kk = $&k
  meas tran tk when v(ok)=$vh rise=$kk
  set tks = $&tk
  meas tran vbk find v(ibn) at=$tks
  meas tran irk find ir at=$tks
  if vbk/vba lt fvmin
    let fvmin = vbk/vba
  end
  if irk/ifa lt fimin
    let fimin = irk/ifa
  end
  if k eq 1
    let toka = tk*1e6
  end
  let k = k + 1
end
set risesa = $&rises
set fva = $&fvmin
set fia = $&fimin
if rises gt 0
  set toka = $&toka
end
* RAMP OF 1 MS
alter @vdd[pwl] = [ 0 0 1m $vfin ]
tran 1u 1.6m 0 1u
let ir = i(vmeas)
meas tran ifb avg ir from=1.5m to=1.6m
meas tran idb avg i(vdd) from=1.5m to=1.6m
meas tran okb avg v(ok) from=1.5m to=1.6m
meas tran vbb avg v(ibn) from=1.5m to=1.6m
let bad = time * (abs(ir - ifb) gt 0.02*ifb)
let sb = (vecmax(bad) - 0.9m)*1e6
set sb = $&sb
set ifb = $&ifb
set idb = $&idb
set okb = $&okb
let ab = v(ok) gt $vh
let nm = length(ab) - 1
let nm2 = length(ab) - 2
set nm = $&nm
set nm2 = $&nm2
let up = (ab[1,$nm] - ab[0,$nm2]) gt 0
let rises = floor(mean(up)*length(up) + 0.5)
let fvmin = 1e9
let fimin = 1e9
let k = 1
while k le rises
  set kk = $&k
  meas tran tk when v(ok)=$vh rise=$kk
  set tks = $&tk
  meas tran vbk find v(ibn) at=$tks
  meas tran irk find ir at=$tks
  meas tran vdk find v(vdd) at=$tks
  if vbk/vbb lt fvmin
    let fvmin = vbk/vbb
  end
  if irk/ifb lt fimin
    let fimin = irk/ifb
  end
  if k eq 1
    let vokb = vdk
  end
  let k = k + 1
end
set risesb = $&rises
set fvb = $&fvmin
set fib = $&fimin
if rises gt 0
  set vokb = $&vokb
end
* RAMP OF 10 US (bias_ok only: the whole circuit's power-up ramp)
alter @vdd[pwl] = [ 0 0 10u $vfin ]
tran 0.1u 200u 0 0.2u
let ir = i(vmeas)
meas tran ifc avg ir from=180u to=200u
meas tran vbc avg v(ibn) from=180u to=200u
meas tran okc avg v(ok) from=180u to=200u
let ab = v(ok) gt $vh
let nm = length(ab) - 1
let nm2 = length(ab) - 2
set nm = $&nm
set nm2 = $&nm2
let up = (ab[1,$nm] - ab[0,$nm2]) gt 0
let rises = floor(mean(up)*length(up) + 0.5)
let fvmin = 1e9
let fimin = 1e9
let k = 1
while k le rises
  set kk = $&k
  meas tran tk when v(ok)=$vh rise=$kk
  set tks = $&tk
  meas tran vbk find v(ibn) at=$tks
  meas tran irk find ir at=$tks
  if vbk/vbc lt fvmin
    let fvmin = vbk/vbc
  end
  if irk/ifc lt fimin
    let fimin = irk/ifc
  end
  if k eq 1
    let tokc = tk*1e6
  end
  let k = k + 1
end
let risesc = rises
let fvc = fvmin
let fic = fimin
* FIGURES
let sa = $sa
let ifa = $ifa
let ida = $ida
let oka = $oka
let risesa = $risesa
let fva = $fva
let fia = $fia
let sb = $sb
let ifb = $ifb
let idb = $idb
let okb = $okb
let risesb = $risesb
let fvb = $fvb
let fib = $fib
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
* the flag's figures only if bias_ok rose in each ramp and is high at its end
let okmin = okv_min
if okc lt okmin
  let okmin = okc
end
if (risesa gt 0) and (risesb gt 0) and (risesc gt 0) and (okmin gt $vh)
  let ok_ibn_frac = fva
  if fvb lt ok_ibn_frac
    let ok_ibn_frac = fvb
  end
  if fvc lt ok_ibn_frac
    let ok_ibn_frac = fvc
  end
  let ok_iref_frac = fia
  if fib lt ok_iref_frac
    let ok_iref_frac = fib
  end
  if fic lt ok_iref_frac
    let ok_iref_frac = fic
  end
  let ok_rises = risesa
  if risesb gt ok_rises
    let ok_rises = risesb
  end
  if risesc gt ok_rises
    let ok_rises = risesc
  end
  echo "ok_fast_ramp_us = $toka"
  echo "ok_slow_ramp_vdd = $vokb"
  echo "ok_10us_ramp_us = $&tokc"
  echo "ok_ibn_frac_fast_ramp = $&fva"
  echo "ok_ibn_frac_slow_ramp = $&fvb"
  echo "ok_ibn_frac_10us_ramp = $&fvc"
  echo "ok_iref_frac_fast_ramp = $&fia"
  echo "ok_iref_frac_slow_ramp = $&fib"
  echo "ok_iref_frac_10us_ramp = $&fic"
  echo "ok_ibn_frac = $&ok_ibn_frac"
  echo "ok_iref_frac = $&ok_iref_frac"
  echo "ok_rises = $&ok_rises"
else
  echo "# bias_ok did not rise through vdd/2, or is not high at the end, in at least one ramp ($&risesa, $&risesb, $&risesc rises; least end level $&okmin V): no flag figures"
end
.endc
.end
