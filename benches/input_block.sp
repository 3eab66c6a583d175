input_block: nl_input with nl_bias, gain, noise, current, headroom, offset
* Source: the mixer's EMF vsig (differential, floating) behind 1 kOhm a side,
* CM vdd/2; each output carries 6.4 pF, the estimated ladder input (two cells)
* until integration.
* Figures:
*   gain_db    .ac, v(outp,outn)/EMF at 2 kHz; phase_2k_deg its phase (0: non-inverting)
*   in_uvrms   .noise, input-referred to the EMF, 1-8 kHz, source resistors
*              noiseless (their share excluded); in_src_uvrms with them
*   i_ua       nl_input's supply current, settled transient after a 1 us ramp
*   ibias_ua   nl_bias's supply current, same transient
*   vos_mv     input-referred offset: v(outp,outn)/gain at the end of it
*   margin_v   least Vds - Vdsat (PSP vdss) over nl_input's devices (.op after
*              checking that the .op current equals the transient's), and
*              margin_DEVICE for the headroom table
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vte te 0 0
xb vdd 0 vcm ibn ibp ok te tb nl_bias
vmi vdd vdi 0
xi vdi 0 inp inn outp outn vcm ibn ibp nl_input
vcms sn cms 0
vcm0 cms 0 {vdd/2}
vsig sp sn dc 0 ac 1
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
rsp2 sp2 inp2 1k
rsn2 sn inn2 1k
vsig2 sp2 sn dc 0 ac 0
* the ladder's input, estimated: two nl_gm inputs (gm_cell c_in_ff, 3.09 pF
* each at tt) plus the test mux and 0.4 mm of wire, 6.4 pF a side
clp outp 0 6.4p
cln outn 0 6.4p
.option method=gear reltol=1e-4
.control
set num_threads=1
* ---- settled transient from a supply ramp: current, offset ----
tran 0.2u 400u 0 0.5u
meas tran iin avg i(vmi) from=350u to=400u
meas tran ibt avg i(vdd) from=350u to=400u
let vod = v(outp)-v(outn)
meas tran vo avg vod from=350u to=400u
set iin = $&iin
set ibt = $&ibt
set vo = $&vo
* ---- .op: headroom ----
op
let iop = i(vmi)
let mmin = 10
set worst = none
foreach d xmn1x xmn1y xmnt xmnsx xmnsy xmncx xmncy xmc1 xmc2 xmnct xmnb2 xmnb1
  let mg = @n.xi.{$d}.nsg13_lv_nmos[vds] - @n.xi.{$d}.nsg13_lv_nmos[vdss]
  echo "margin_$d = $&mg"
  if mg < mmin
    let mmin = mg
    set worst = $d
  end
end
foreach d xmpsx xmpsy xmpcfx xmpcfy xmpcx xmpcy xmpd1 xmpd2 xmpb2 xmpb1
  let mg = @n.xi.{$d}.nsg13_lv_pmos[vds] - @n.xi.{$d}.nsg13_lv_pmos[vdss]
  echo "margin_$d = $&mg"
  if mg < mmin
    let mmin = mg
    set worst = $d
  end
end
echo "worst device: $worst"
set mmin = $&mmin
set iop = $&iop
* ---- .ac: gain ----
ac dec 20 100 1e7
let ad = v(outp,outn)
meas ac g2k find vdb(ad) at=2k
let phd = 180/pi*cph(ad)
meas ac ph2k find phd at=2k
set g2k = $&g2k
set ph2k = $&ph2k
* ---- .noise: EMF-referred, 1-8 kHz ----
noise v(outp,outn) vsig lin 351 1k 8k
setplot noise2
let nx = inoise_total
setplot noise1
let nd2k = inoise_spectrum[50]
* the same with noisy source resistors (second source path, same circuit)
alter rsp noisy=1
alter rsn noisy=1
noise v(outp,outn) vsig lin 351 1k 8k
setplot noise4
let ns = inoise_total
setplot ac1
let i_ua = 1e6*$iin
let ibias_ua = -1e6*($ibt + $iin)
let iop_ua = 1e6*$iop
let gain_db = $g2k
let gain = 10^($g2k/20)
let vos_mv = 1e3*$vo/gain
let in_uvrms = 1e6*noise2.nx
let in_src_uvrms = 1e6*noise4.ns
let en_2k_nv = 1e9*noise1.nd2k
let margin_v = $mmin
echo "gain_db = $&gain_db"
echo "phase_2k_deg = $ph2k"
echo "in_uvrms = $&in_uvrms"
echo "in_src_uvrms = $&in_src_uvrms"
echo "en_2k_nv = $&en_2k_nv"
echo "i_ua = $&i_ua"
echo "iop_ua = $&iop_ua"
echo "ibias_ua = $&ibias_ua"
echo "vos_mv = $&vos_mv"
echo "margin_v = $&margin_v"
.endc
.end
