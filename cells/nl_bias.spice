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
* bias_ok must rise only once ibn carries its current. Neither way named
* alone does it: a fixed sink cannot sit between 0.9 and 1 of an IREF that
* spans 1.44 to 4.87 uA over the corners, and sd lifted by a capacitor says
* only that current flows, while in a slow ramp the loop already runs below
* 0.6 V, where IREF is 64 % of its settled value (tt). So: sd lifted by CSD
* and pulled down by an ibn copy (the loop runs), a supply detector (vdd
* high enough for IREF to be near its settled value), and a delay that
* restarts while either says no (ibn, on the blocks' gates, catches up with the loop)
* MPU: always-on pull-up, long and narrow so it leaks only tens of nA; restarts a loop that dies at a steady supply
XMPU  sd   vss  vdd  vdd sg13_lv_pmos w=0.15u l=40u
* CSD: lifts sd with a fast supply ramp, so MST starts the loop at once and sd stays high until ibn flows
XCSD  vdd  sd   cap_cmim w=35u l=35u
* MND: quarter copy of the ibn master; reads ibn, not vn, which MST drives before any current reaches ibn
XMND  sd   ibn  snd  vss sg13_lv_nmos w=1u l=2u
XRND  snd  vss  vss rhigh w=0.5u l=70u
* MST: start device, ibp -> vn while sd is high; off (Vgs = -v(vn)) once running
XMST  ibp  sd   vn   vss sg13_lv_nmos w=1u l=1u
* supply detector: lowv is low once the chain RS, RH, MD2, MD1 carries more
* than a quarter of IREF, i.e. vdd > 2*Vgs + IREF/4*(RS + RH): two Vgs falling
* with temperature against a PTAT drop: 0.93 / 0.92 / 1.05 V at tt / slow / fast.
* While bias_ok is high, MHY shorts RH, so the supply must fall further
* before lowv rises again (hysteresis, PTAT like the drop): bias_ok falls at
* 0.86 / 0.86 / 0.94 V at tt / slow / fast, 77 / 63 / 102 mV under its rise
* RS, RH: 435 kOhm at tt together, as the single rhigh of l=160u was, so the rise stays put; RH's 35 um set the hysteresis
XRH   vdd  h    vss rhigh w=0.5u l=35u
XRS   h    g    vss rhigh w=0.5u l=125u
* MHY: 2.7 kOhm on at slow near the fall, 2 % of RH. Its gate is on qb, which
* swings to vdd: on lowv, whose high level is only 0.2 V under vdd, it leaked
* and lowered the rising threshold by 58 mV as well
XMHY  h    qb   vdd  vdd sg13_lv_pmos w=4u l=0.5u
* MD2, MD1: two diodes, W/L = 1/4; with one, the threshold at fast stood 0.25 V above slow
XMD2  g    g    g1   vss sg13_lv_nmos w=2u l=8u
XMD1  g1   g1   vss  vss sg13_lv_nmos w=2u l=8u
* MSW: copy of MD1, pulls lowv down with the chain's current; 16 um2: 0.89 to 0.94 V over 10 mismatch samples at slow
XMSW  lowv g1   vss  vss sg13_lv_nmos w=2u l=8u
* MPL: quarter copy of the ibp master, pulls lowv up with IREF/4
XMPL  lowv ibp  spl  vdd sg13_lv_pmos w=2u l=2u
XRPL  vdd  spl  vss rhigh w=0.5u l=70u
* delay: q is pulled down at once while sd or lowv is high, and charged into
* CQ by IREF/8 only while both are low: bias_ok follows q some microseconds
* later, a time that scales with 1/IREF like the buses' own
* MQS: eighth copy of the ibp master, the charging current
XMQS  sq   ibp  sqs  vdd sg13_lv_pmos w=1u l=2u
XRQS  vdd  sqs  vss rhigh w=0.5u l=140u
* MQ1, MQ2, MQN1, MQN2: nor(sd, lowv), its pull-up starved by MQS
XMQ1  nq   sd   sq   vdd sg13_lv_pmos w=0.5u l=0.5u
XMQ2  q    lowv nq   vdd sg13_lv_pmos w=0.5u l=0.5u
XMQN1 q    sd   vss  vss sg13_lv_nmos w=0.3u l=0.5u
XMQN2 q    lowv vss  vss sg13_lv_nmos w=0.3u l=0.5u
* CQ: 1.8 pF; bias_ok rose 2.7 us after the supply came back from a dip to 0.8 V (tt)
XCQ   q    vss  cap_cmim w=35u l=35u
* bias_ok = q through two small inverters (clean edges): MIP, MIN, then the
* bias_ok inverter MOP, MON; l=0.5u keeps the crossing current low
XMIP  qb   q    vdd  vdd sg13_lv_pmos w=0.5u l=0.5u
XMIN  qb   q    vss  vss sg13_lv_nmos w=0.3u l=0.5u
XMOP  bias_ok qb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XMON  bias_ok qb vss vss sg13_lv_nmos w=0.3u l=0.5u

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
