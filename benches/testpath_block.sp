nl_testpath block bench: gain a mux setting, currents, off-state isolation

.param pen=1 psh=0 psel=0 ropen=1k
.param vcm={vdd/2}

vdut vddd 0 {vdd}
vbch vddb 0 {vdd}
vcmsrc ncm 0 {vcm}

* DIGITAL PINS
* sources through 1 kOhm (ropen = 1e12 leaves them open)
vten  ten_d 0 dc {pen*vdd} pwl(0 0 2u 0 2.01u {vdd} 40u {vdd} 40.01u 0)
vtsh  tsh_d 0 dc {psh*vdd}
vtsel tsel_d 0 dc {psel*vdd}
rten  ten_d  ten  {ropen}
rtsh  tsh_d  tsh  {ropen}
rtsel tsel_d tsel {ropen}

* TBIAS
* IREF (PTAT / R_rhigh like nl_bias), gated NMOS mirror, ibp master
vrs nrs 0 1
xrs nrs 0 0 rhigh w=1u l=35u
* i(vrs) at tt: the bench normalises IREF to 2.5 uA there
.param irs_tt=19.268u
biref vddb nibm i = 2.5u*((temper+273.15)/300.15)*(-i(vrs))/irs_tt
vmir nibm nib 0
xmnd nib nib 0 0 sg13_lv_nmos w=4u l=2u
xmnm nsw nib 0 0 sg13_lv_nmos w=4u l=2u
xmns tbias ten nsw 0 sg13_lv_nmos w=2u l=0.5u
xmpm tbias tbias sm vddb sg13_lv_pmos w=8u l=2u
xrpm sm vddb 0 rhigh w=1u l=35u
xmpu tbias ten vddb vddb sg13_lv_pmos w=1u l=0.5u

* SIGNAL SOURCES
* differential AC on one pair at a time (alter acmag)
vap  aps 0 dc {vcm} ac 0
van  ans 0 dc {vcm} ac 0
vlp  lps 0 dc {vcm} ac 0
vln  lns 0 dc {vcm} ac 0
vip  ips 0 dc {vcm} ac 0
vin  ins 0 dc {vcm} ac 0
rap aps aop 1k
ran ans aon 1k
rlp lps lpm 25k
rln lns lnm 25k
* zero-volt meters for the leakage into the ladder nodes
vmlp lpm lop 0
vmln lnm lon 0
rip ips inp 1k
rin ins inn 1k

xdut vddd 0 inp inn aop aon lop lon tpadp tpadn ten tsh tsel tbias nl_testpath
cpp tpadp 0 10p
cpn tpadn 0 10p

.option method=gear reltol=1e-4
.control
set num_threads=1


* -- on, sel = 0 (ladder): DC, current, gain
alterparam pen=1
alterparam psh=0
alterparam psel=0
reset
op
let i_on = -i(vdut)*1e6
let vpad = v(tpadp) - v(ncm)
let vsd_cs = v(vddd) - v(tpadp)
let vtb = v(vddb) - v(tbias)
let iref_ua = i(vmir)*1e6
echo "i_on_ua = $&i_on"
echo "pad_minus_vcm_v = $&vpad"
echo "cs_vsd_v = $&vsd_cs"
echo "tbias_vsg_v = $&vtb"
echo "bench_iref_ua = $&iref_ua"
alter @vlp[acmag] = 0.5
alter @vln[acmag] = -0.5
ac dec 10 100 1e6
let gx = db((v(tpadp)-v(tpadn))/(v(lop)-v(lon)))
let g0 = 1e99
meas ac g0 find gx at=4k
if g0 > 1e98
  echo "measure g0 failed"
  quit 1
end
echo "rel_gain_db = $&g0"
echo "rel_gain_sel0_db = $&g0"
alter @vlp[acmag] = 0
alter @vln[acmag] = 0

* -- on, sel = 1 (input stage)
alterparam psel=1
reset
alter @vap[acmag] = 0.5
alter @van[acmag] = -0.5
ac dec 10 100 1e6
let gx = db((v(tpadp)-v(tpadn))/(v(aop)-v(aon)))
let g1 = 1e99
meas ac g1 find gx at=4k
if g1 > 1e98
  echo "measure g1 failed"
  quit 1
end
echo "rel_gain_db = $&g1"
echo "rel_gain_sel1_db = $&g1"
alter @vap[acmag] = 0
alter @van[acmag] = 0

* -- on, short: what of the 2 kOhm source's signal reaches inp - inn
alterparam psh=1
alterparam psel=0
reset
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
ac dec 10 100 1e6
let gx = db(v(inp)-v(inn))
let sh_on = 1e99
meas ac sh_on find gx at=4k
if sh_on > 1e98
  echo "measure sh_on failed"
  quit 1
end
echo "short_on_db = $&sh_on"
alter @vip[acmag] = 0
alter @vin[acmag] = 0

* -- off, every test pin open (the pull-downs hold them)
alterparam pen=0
alterparam psh=0
alterparam psel=0
alterparam ropen=1e12
reset
op
let i_off_open = -i(vdut)*1e6
let leak_open = (abs(i(vmlp)) + abs(i(vmln)))*0.5e12
let pin_open = v(ten)
if v(tsh) > pin_open
  let pin_open = v(tsh)
end
if v(tsel) > pin_open
  let pin_open = v(tsel)
end
echo "i_off_open_ua = $&i_off_open"
echo "i_off_ua = $&i_off_open"
echo "leak_ladder_pa = $&leak_open"
echo "pin_open_v = $&pin_open"

* -- off, test_en = 0 with test_short and test_sel driven high
alterparam ropen=1k
alterparam psh=1
alterparam psel=1
reset
op
let i_off_hi = -i(vdut)*1e6
let leak_hi = (abs(i(vmlp)) + abs(i(vmln)))*0.5e12
echo "i_off_ua = $&i_off_hi"
echo "leak_ladder_pa = $&leak_hi"
alter @vap[acmag] = 0.5
alter @van[acmag] = -0.5
ac dec 10 100 1e6
let gx = db((v(tpadp)-v(tpadn))/(v(aop)-v(aon)))
let gy = db((v(lop)-v(lon))/(v(aop)-v(aon)))
let iso_a = 1e99
let xt_a = 1e99
meas ac iso_a find gx at=4k
meas ac xt_a find gy at=4k
if iso_a > 1e98 | xt_a > 1e98
  echo "measure iso_a or xt_a failed"
  quit 1
end
echo "iso_pad_db = $&iso_a"
echo "iso_mux_db = $&xt_a"
alter @vap[acmag] = 0
alter @van[acmag] = 0
alter @vlp[acmag] = 0.5
alter @vln[acmag] = -0.5
ac dec 10 100 1e6
let gx = db((v(tpadp)-v(tpadn))/(v(lop)-v(lon)))
let iso_l = 1e99
meas ac iso_l find gx at=4k
if iso_l > 1e98
  echo "measure iso_l failed"
  quit 1
end
echo "iso_pad_db = $&iso_l"
alter @vlp[acmag] = 0
alter @vln[acmag] = 0
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
ac dec 10 100 1e6
let gx = db(v(inp)-v(inn))
let sh_off = 1e99
meas ac sh_off find gx at=4k
if sh_off > 1e98
  echo "measure sh_off failed"
  quit 1
end
echo "short_off_db = $&sh_off"
alter @vip[acmag] = 0
alter @vin[acmag] = 0

* -- transient: test_en through 1 kOhm, 10 ns edges, up at 2 us, down at
* 40 us (test_short, test_sel low): pad turn-on time and current after turn-off
alterparam psh=0
alterparam psel=0
reset
save v(tpadp) v(tpadn) v(ten) i(vdut)
tran 20n 80u
let vfin = 1e99
let ton = 1e99
let ioffs = 1e99
meas tran vfin find v(tpadp) at=39u
let vlo = vfin - 0.01
meas tran ton when v(tpadp)=vlo cross=last from=2u to=39u
meas tran ioffs find i(vdut) at=79u
if vfin > 1e98 | ton > 1e98 | ioffs > 1e98
  echo "transient measure failed"
  quit 1
end
let ton_us = (ton - 2e-6)*1e6
let ioff_t = -ioffs*1e6
echo "t_on_us = $&ton_us"
echo "i_off_after_ua = $&ioff_t"
.endc
.end
