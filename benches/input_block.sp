input_block: nl_input with nl_bias, gain, noise, current, offset, output limit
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
* SETTLED TRANSIENT FROM A SUPPLY RAMP
* current, offset
tran 0.2u 200u 0 1u
meas tran iin avg i(vmi) from=150u to=200u
meas tran ibt avg i(vdd) from=150u to=200u
let vod = v(outp)-v(outn)
meas tran vo avg vod from=150u to=200u
set iin = $&iin
set ibt = $&ibt
set vo = $&vo
* .OP
* current
op
let iop = i(vmi)
set iop = $&iop
* .AC
* gain
ac dec 20 100 1e7
let ad = v(outp,outn)
meas ac g2k find vdb(ad) at=2k
let phd = 180/pi*cph(ad)
meas ac ph2k find phd at=2k
set g2k = $&g2k
set ph2k = $&ph2k
* .NOISE
* EMF-referred, 1-8 kHz
noise v(outp,outn) vsig lin 71 1k 8k
setplot noise2
let nx = inoise_total
setplot noise1
let nd2k = inoise_spectrum[10]
let nd1k = inoise_spectrum[0]
let nd8k = inoise_spectrum[70]
* the same with noisy source resistors (second source path, same circuit)
alter rsp noisy=1
alter rsn noisy=1
noise v(outp,outn) vsig lin 71 1k 8k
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
let en_1k_nv = 1e9*noise1.nd1k
let en_8k_nv = 1e9*noise1.nd8k
echo "gain_db = $&gain_db"
echo "phase_2k_deg = $ph2k"
echo "in_uvrms = $&in_uvrms"
echo "in_src_uvrms = $&in_src_uvrms"
echo "en_2k_nv = $&en_2k_nv"
echo "en_1k_nv = $&en_1k_nv"
echo "en_8k_nv = $&en_8k_nv"
echo "i_ua = $&i_ua"
echo "iop_ua = $&iop_ua"
echo "ibias_ua = $&ibias_ua"
echo "vos_mv = $&vos_mv"
* .DC
* the transfer from the EMF, -150 to 150 mV (the output's limit)
dc vsig -0.15 0.15 0.005
let vod = v(outp,outn)
wrdata input_dc.txt vod
let vmax = vod[60]
echo "vout_150mv_v = $&vmax"
.endc
.end
