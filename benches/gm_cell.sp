nl_gm unit cell: Gu, r_out, noise (.noise), HD3, current, output CM, headroom
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm 0 {vdd/2}
Bptat ptat 0 V = 0.125*(temper+273.15)/300.15
vsen ptat ptr 0
XRref ptr 0 0 rhigh w=1u l=35u
Fn vddb ibn vsen 1
XMBN ibn ibn sbn 0 sg13_lv_nmos w=4u l=2u
XRBN sbn 0 0 rhigh w=1u l=35u
Fp ibp 0 vsen 1
XMBP ibp ibp sbp vddb sg13_lv_pmos w=8u l=2u
XRBP sbp vddb 0 rhigh w=1u l=35u
* differential input around vcm: v(vi) is the differential input voltage
vin vi 0 dc 0 ac 1 sin(0 0.15 2k)
Ep inp vcm vi 0 0.5
En inn vcm vi 0 -0.5
vop outp vcm dc 0
von outn vcm dc 0
XDUT vdd 0 inp inn outp outn outp outn vcm ibn ibp nl_gm
XNZ vdd2 0 inp inn onp onn onp onn vcm ibn ibp nl_gm
RL onp onn 1meg noisy=0
CNZP onp 0 10p
CNZN onn 0 10p
XCM vdd2 0 vcm vcm cop con cop con vcm ibn ibp nl_gm
CCMP cop 0 10p
CCMN con 0 10p
.control
set num_threads=1
* DC
* Gu and r_out (outputs held), output CM (XCM)
op
let cmout = 1000*((v(cop)+v(con))/2 - v(vcm))
let i0 = (i(vop) - i(von))/2
set i0s = $&i0
let iref = i(vsen)*1e6
echo "cm_op_mv = $&cmout"
echo "iref_ua = $&iref"
alter vin dc = 0.01
op
let ip = (i(vop) - i(von))/2
set ips = $&ip
alter vin dc = -0.01
op
let im = (i(vop) - i(von))/2
* i(vop) flows from outp through the source: current out of the cell's outp
let gu = ($ips - im)/0.02*1e6
echo "gu_us = $&gu"
alter vin dc = 0
alter vop dc = 0.05
alter von dc = -0.05
op
let ia = (i(vop) - i(von))/2
set ias = $&ia
alter vop dc = -0.05
alter von dc = 0.05
op
let ib = (i(vop) - i(von))/2
* differential: i into outp = g_o * (v(outp)-v(outn)); r_out = 1/g_o. The step in
* v(outp)-v(outn) is 0.2 V (+0.1 to -0.1), so g_o = |ias - ib|/0.2
let rout = 0.2/abs($ias - ib)/1e6
echo "rout_mohm = $&rout"
* HEADROOM
* least Vds - Vdsat of every saturated device (diodes excepted) with the
* outputs at vcm +/- 0.08 V, both ways (the ladder's largest swing, 300 mVpp differential) ----
set least = 1
set devs = ( xm1.nsg13_lv_nmos xm2.nsg13_lv_nmos xmt1.nsg13_lv_nmos xmt2.nsg13_lv_nmos xmnc1.nsg13_lv_nmos xmnc2.nsg13_lv_nmos xmn1.nsg13_lv_nmos xmn2.nsg13_lv_nmos xmgf.nsg13_lv_nmos xmgs.nsg13_lv_nmos xmgu.nsg13_lv_nmos xmpmb.nsg13_lv_nmos xmpmk.nsg13_lv_nmos xmsa.nsg13_lv_nmos xmsb.nsg13_lv_nmos xsa1.nsg13_lv_nmos xsa2.nsg13_lv_nmos xsb1.nsg13_lv_nmos xsb2.nsg13_lv_nmos xmf.nsg13_lv_nmos xmfk.nsg13_lv_nmos xmp1.nsg13_lv_pmos xmp2.nsg13_lv_pmos xmpc1.nsg13_lv_pmos xmpc2.nsg13_lv_pmos xmgt.nsg13_lv_pmos xmtb.nsg13_lv_pmos xpa2.nsg13_lv_pmos )
alter vop dc = 0.08
alter von dc = -0.08
op
foreach dev $devs
  let mg = abs(@n.xdut.{$dev}[vds]) - abs(@n.xdut.{$dev}[vdss])
  if mg < $least
    set least = $&mg
  end
end
alter vop dc = -0.08
alter von dc = 0.08
op
foreach dev $devs
  let mg = abs(@n.xdut.{$dev}[vds]) - abs(@n.xdut.{$dev}[vdss])
  if mg < $least
    set least = $&mg
  end
end
echo "margin_v = $least"
alter vop dc = 0
alter von dc = 0
* NODE CAPACITANCE AT 100 KHZ
* each output (outputs driven DM), each input
alter vin ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 100k 100k
let cout = -imag(i(vop))/(2*pi*100k*0.5)*1e15
echo "c_out_ff = $&cout"
alter vop ac = 0
alter von ac = 0
alter vin ac = 1
ac lin 1 100k 100k
let cin = abs(imag(i(ep)))/(2*pi*100k*0.5)*1e15
echo "c_in_ff = $&cin"
* NOISE
* input-referred, 1 to 8 kHz, from .noise
noise v(onp,onn) vin dec 40 1k 8k
let nv = sqrt(inoise_total^2/7000)*1e9
echo "noise_nv = $&nv"
* TRANSIENT
* 300 mVpp differential, 2 kHz; HD3 of the short-circuit current
tran 1u 1.5m 0 1u
linearize i(vop) i(von) i(vdd)
let t = time
let sel = t ge 0.5m
let io = (i(vop) - i(von))/2
let w = 2*pi*2k
let n = mean(sel)
let a1 = 2*mean(sel*io*sin(w*t))/n
let b1 = 2*mean(sel*io*cos(w*t))/n
let a3 = 2*mean(sel*io*sin(3*w*t))/n
let b3 = 2*mean(sel*io*cos(3*w*t))/n
let hd3 = 20*log10(sqrt(a3^2+b3^2)/sqrt(a1^2+b1^2))
let isup = -1e6*mean(sel*i(vdd))/n
let gularge = 1e6*sqrt(a1^2+b1^2)/0.15
echo "hd3_dbc = $&hd3"
echo "i_ua = $&isup"
echo "gu_large_us = $&gularge"
.endc
.end
