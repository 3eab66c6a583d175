iq_startup: the I/Q pair from supply ramps of 1 us and 1 ms, 0 -> {vdd}; the shared bias and bias_ok
.param ramp=1 tramp=1u f1=2k a1=0 f2=25k a2=0 tdel=0 b2=0 b1=0 b0=0 rsup=0
.include $ROOT/cells/nl_ladder.spice
.include $ROOT/cells/nl_chan.spice
.include $ROOT/cells/nl_iq.spice
.include $ROOT/benches/fixture_iq.inc
* bias_ok's load: an input buffer and its wire, as in the testctl_powerup bench
Cok bias_ok 0 5f
* IREF from a copy of the ibn master on the pair's bus, its drain held at v(ibn)
xmc d xdut.ibn s 0 sg13_lv_nmos w=4u l=2u
xrc s 0 0 rhigh w=1u l=35u
edrv dd 0 xdut.ibn 0 1
vmeas dd d 0
.option klu rshunt=1e12
.option method=gear reltol=1e-4
.save i(vmeas) v(vdd) v(bias_ok) v(xdut.ibn)
.control
set num_threads=1

* RAMP OF 1 US
tran 0.1u 200u 0 1u
meas tran vfin find v(vdd) at=199u
let vh = vfin/2
set vh = $&vh
set vfin = $&vfin
let ir = i(vmeas)
meas tran ia avg ir from=180u to=200u
meas tran vba avg v(xdut.ibn) from=180u to=200u
meas tran oka avg v(bias_ok) from=180u to=200u
* rises of bias_ok through vdd/2, and v(ibn) over its settled value at each
let ab = v(bias_ok) gt $vh
let nm = length(ab) - 1
let nm2 = length(ab) - 2
set nm = $&nm
set nm2 = $&nm2
let up = (ab[1,$nm] - ab[0,$nm2]) gt 0
let rises = floor(mean(up)*length(up) + 0.5)
let fmin = 1e9
let k = 1
while k le rises
  set kk = $&k
  meas tran tk when v(bias_ok)=$vh rise=$kk
  set tks = $&tk
  meas tran vbk find v(xdut.ibn) at=$tks
  if vbk/vba lt fmin
    let fmin = vbk/vba
  end
  let k = k + 1
end
set ia = $&ia
set oka = $&oka
set risesa = $&rises
set fa = $&fmin

* RAMP OF 1 MS
alter @vdd[pwl] = [ 0 0 1m $vfin ]
alter @vcm[pwl] = [ 0 0 1m $vh ]
tran 1u 1.4m 0 10u
let ir = i(vmeas)
meas tran ib avg ir from=1.3m to=1.4m
meas tran vbb avg v(xdut.ibn) from=1.3m to=1.4m
meas tran okb avg v(bias_ok) from=1.3m to=1.4m
let ab = v(bias_ok) gt $vh
let nm = length(ab) - 1
let nm2 = length(ab) - 2
set nm = $&nm
set nm2 = $&nm2
let up = (ab[1,$nm] - ab[0,$nm2]) gt 0
let rises = floor(mean(up)*length(up) + 0.5)
let fmin = 1e9
let k = 1
while k le rises
  set kk = $&k
  meas tran tk when v(bias_ok)=$vh rise=$kk
  set tks = $&tk
  meas tran vbk find v(xdut.ibn) at=$tks
  if vbk/vbb lt fmin
    let fmin = vbk/vbb
  end
  let k = k + 1
end

* FIGURES
let ia = $ia
let oka = $oka
let risesa = $risesa
let fa = $fa
let risesb = rises
let fb = fmin
let iref_fast_ramp_ua = 1e6*ia
let iref_slow_ramp_ua = 1e6*ib
let iref_ua = iref_fast_ramp_ua
if iref_slow_ramp_ua lt iref_ua
  let iref_ua = iref_slow_ramp_ua
end
echo "iref_fast_ramp_ua = $&iref_fast_ramp_ua"
echo "iref_slow_ramp_ua = $&iref_slow_ramp_ua"
echo "iref_ua = $&iref_ua"
* the flag's figures only if bias_ok rose in each ramp and is high at its end
if (risesa gt 0) and (risesb gt 0) and (oka gt $vh) and (okb gt $vh)
  let ok_rises = risesa
  if risesb gt ok_rises
    let ok_rises = risesb
  end
  let ok_ibn_frac = fa
  if fb lt ok_ibn_frac
    let ok_ibn_frac = fb
  end
  echo "ok_ibn_frac_fast_ramp = $&fa"
  echo "ok_ibn_frac_slow_ramp = $&fb"
  echo "ok_ibn_frac = $&ok_ibn_frac"
  echo "ok_rises = $&ok_rises"
else
  echo "# bias_ok did not rise through vdd/2, or is not high at the end, in a ramp ($&risesa, $&risesb rises): no flag figures"
end
.endc
.end
