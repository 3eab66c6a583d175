.subckt nl_bias vdd vss vcm ibn ibp bias_ok test_en tbias

* CORE
* beta multiplier
* MN1: core unit, W/L = 20 so it stays in weak inversion at 4.6 uA (fast)
XMN1  vn   vn   vss  vss sg13_lv_nmos w=40u l=2u ng=4
* MN2a..h: K = 8 copies of MN1, separate instances so each has its own mismatch
XMN2a ibp  vn   vr   vss sg13_lv_nmos w=40u l=2u ng=4
XMN2b ibp  vn   vr   vss sg13_lv_nmos w=40u l=2u ng=4
XMN2c ibp  vn   vr   vss sg13_lv_nmos w=40u l=2u ng=4
XMN2d ibp  vn   vr   vss sg13_lv_nmos w=40u l=2u ng=4
XMN2e ibp  vn   vr   vss sg13_lv_nmos w=40u l=2u ng=4
XMN2f ibp  vn   vr   vss sg13_lv_nmos w=40u l=2u ng=4
XMN2g ibp  vn   vr   vss sg13_lv_nmos w=40u l=2u ng=4
XMN2h ibp  vn   vr   vss sg13_lv_nmos w=40u l=2u ng=4
* RC: the core resistor; n*UT*ln(8) ~ 70 mV at tt over ~28 kOhm gives 2.5 uA
XRC   vr   vss  vss rhigh w=1u l=18.9u
* MP1: the ibp master (interface): PMOS w=8u l=2u over rhigh 1u/35u, diode
XMP1  ibp  ibp  sp1  vdd sg13_lv_pmos w=8u l=2u
XRP1  vdd  sp1  vss rhigh w=1u l=35u
* MP2: exact copy of the ibp master, returns IREF into MN1
XMP2  vn   ibp  sp2  vdd sg13_lv_pmos w=8u l=2u
XRP2  vdd  sp2  vss rhigh w=1u l=35u

* IBN MASTER
* fed by a third copy of the ibp master
XMP3  ibn  ibp  sp3  vdd sg13_lv_pmos w=8u l=2u
XRP3  vdd  sp3  vss rhigh w=1u l=35u
* MN3: the ibn master (interface): NMOS w=4u l=2u over rhigh 1u/35u, diode
XMN3  ibn  ibn  sn3  vss sg13_lv_nmos w=4u l=2u
XRN3  sn3  vss  vss rhigh w=1u l=35u

* START-UP AND BIAS_OK
* MPU: always-on pull-up, long and narrow so it leaks only tens of nA
XMPU  sd   vss  vdd  vdd sg13_lv_pmos w=0.15u l=40u
* MND: quarter copy of MN1 (about 0.6 uA), outruns MPU as soon as IREF flows
XMND  sd   vn   vss  vss sg13_lv_nmos w=10u l=2u
* MST: start device, ibp -> vn while sd is high; off (Vgs = -v(vn)) once running
XMST  ibp  sd   vn   vss sg13_lv_nmos w=1u l=1u
* bias_ok = not sd: a small inverter, l=0.5u keeps the crossing current low
XMOP  bias_ok sd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XMON  bias_ok sd vss vss sg13_lv_nmos w=0.3u l=0.5u

* VCM = VDD/2
* rhigh divider (~1.2 MOhm a side, 0.5 uA at tt, 0.85 uA fast)
XRV1  vdd  vcm  vss rhigh w=0.5u l=40u b=9
XRV2  vcm  vss  vss rhigh w=0.5u l=40u b=9
* CV1, CV2: filter, 2 x 1.35 pF against ~600 kOhm: corner near 100 kHz
XCV1  vcm  vss  cap_cmim w=30u l=30u
XCV2  vcm  vss  cap_cmim w=30u l=30u

* TBIAS
* a copy of the ibp master, biased only while test_en is high
* MPT: the tbias master, same as MP1 (same rule as ibp)
XMPT  tbias tbias spt vdd sg13_lv_pmos w=8u l=2u
XRPT  vdd  spt  vss rhigh w=1u l=35u
* MNTS: series switch, on while test_en is high; wide so it drops a few mV
XMNTS tbias test_en tsw vss sg13_lv_nmos w=4u l=0.5u
* MNT: ibn copy (interface rule) sinking IREF from the tbias master
XMNT  tsw  ibn  snt  vss sg13_lv_nmos w=4u l=2u
XRNT  snt  vss  vss rhigh w=1u l=35u
* MPTO: pulls tbias to vdd (follower sources off) while test_en is low
XMPTO tbias test_en vdd vdd sg13_lv_pmos w=1u l=0.5u
.ends nl_bias
