.subckt nl_input vdd vss inp inn outp outn vcm ibn ibp

* FEEDBACK NETWORK
* (rppd, no DC current at nominal source CM)
* RINP, RINN: Rin = 6 kOhm: T ~ gm1*(Rin+1k) >= 8 at slow; Rin's noise ~1.2 uVrms
XRINP inp  gx   vss rppd w=2u l=46.2u
XRINN inn  gy   vss rppd w=2u l=46.2u
* RFP, RFN: Rf ~ 80 kOhm (l=60u, 10 legs): Rf/(Rin+1k) ~ 11.35 with T ~ 10
* gives x10.35 (20.3 dB) at tt; the gain moves with this one length, both
* sides alike (+1u of l ~ +1.3 kOhm ~ +0.14 dB)
XRFP  outn gx   vss rppd w=2u l=60u b=9
XRFN  outp gy   vss rppd w=2u l=60u b=9
* CF: 2 x 216 fF across Rf: Rf*CF matches (Rin+1k || Rf) times the pair's
* gate load, so the feedback divider stays flat past fu and the input-node
* pole (about 5 MHz) no longer eats the margin: stab_input bench, schematic,
* 88 / 95 / 79 deg (tt / slow / fast) against 64 / 73 / 55 with 2 x 37 fF,
* room for Rf's substrate capacitance; halves of opposite orientation a side
XCFP1 outn gx   cap_cmim w=12u l=12u
XCFP2 gx   outn cap_cmim w=12u l=12u
XCFN1 outp gy   cap_cmim w=12u l=12u
XCFN2 gy   outp cap_cmim w=12u l=12u

* INPUT PAIR AND TAIL
* MN1X, MN1Y: 1000u/2u: weak inversion at 62.5 uA (gm ~ 1.8 mS, T ~ 10);
* 2000 um2 each for the 1/f budget (~0.45 uVrms a device 1-8 kHz); l=2u
* rather than 1u halves neither gds nor noise much, but helps both
XMN1X fn   g1x  tl   vss sg13_lv_nmos w=1000u l=2u ng=40
XMN1Y fp   g1y  tl   vss sg13_lv_nmos w=1000u l=2u ng=40
* RGX, RGY: ~80 Ohm gate stoppers between the feedback node and the pair
* (1.5 % of Rin's noise); the stability benches break the loop at their gate end
XRGX  gx   g1x  vss  rppd w=4u l=1u
XRGY  gy   g1y  vss  rppd w=4u l=1u
* MNT: tail, 50 ibn units (125 uA), copy of the ibn master with its rhigh
XMNT  tl   ibn  stl  vss sg13_lv_nmos w=4u l=2u m=50
XRNT  stl  vss  vss  rhigh w=1u l=35u m=50

* PMOS SOURCES
* (fold nodes fn, fp)
* MPSX, MPSY: 30 ibp units (75 uA) each, copies of the ibp master with rhigh
XMPSX fn   ibp  spx  vdd sg13_lv_pmos w=8u l=2u m=30
XRPSX vdd  spx  vss  rhigh w=1u l=35u m=30
XMPSY fp   ibp  spy  vdd sg13_lv_pmos w=8u l=2u m=30
XRPSY vdd  spy  vss  rhigh w=1u l=35u m=30
* MPCFX, MPCFY: CMFB-controlled share, 5 uA nominal (0..10 uA): mirrors of MPD2,
* undegenerated so the vcf node is low-impedance (CM loop pole ~15 MHz)
XMPCFX fn  vcf  vdd  vdd sg13_lv_pmos w=40u l=2u
XMPCFY fp  vcf  vdd  vdd sg13_lv_pmos w=40u l=2u

* CASCODES
* MPCX, MPCY: PMOS cascodes, 17.5 uA, 7 x the vpc replica's MPB2 (same density);
* wide for gm (the pair's signal current splits between it and the fold node)
* and a low Vdsat at fast
XMPCX outn vpc  fn   vdd sg13_lv_pmos w=20u l=0.5u m=7
XMPCY outp vpc  fp   vdd sg13_lv_pmos w=20u l=0.5u m=7
* MNCX, MNCY: NMOS cascodes, 17.5 uA, 7 x the vnc replica's MNB2; wide for a
* low Vdsat at fast
XMNCX outn vnc  dnx  vss sg13_lv_nmos w=8u l=0.5u m=7
XMNCY outp vnc  dny  vss sg13_lv_nmos w=8u l=0.5u m=7
* MNSX, MNSY: NMOS sinks, 7 ibn units (17.5 uA) each
XMNSX dnx  ibn  snx  vss sg13_lv_nmos w=4u l=2u m=7
XRNSX snx  vss  vss  rhigh w=1u l=35u m=7
XMNSY dny  ibn  sny  vss sg13_lv_nmos w=4u l=2u m=7
XRNSY sny  vss  vss  rhigh w=1u l=35u m=7

* CASCODE BIASES
* referenced to the stacks they bias (DR-5)
* Each output stack runs from a rail to the output at vcm: a degenerated
* source (P) or sink (N) and a cascode share the room between. The replicas
* split it evenly at the tightest crossing, ff / 85 C / 1.14 V (design review
* R2-2): op_margins bench, schematic, there 0.036 / 0.049 V (P source /
* cascode) and 0.041 / 0.042 V (N sink / cascode) against 0.082 / -0.001
* and 0.085 / -0.001 with the first ratios (2.9, 2.7); ss / -20 C / 1.14 V
* keeps 0.037 and 0.042 V in the sources and sinks.
* vpc = vdd - IREF*RPB - Vsg: RPB = 2.14 x the master's rhigh
XMPB2 vpc  vpc  spb  vdd sg13_lv_pmos w=20u l=0.5u
XRPB  vdd  spb  vss  rhigh w=1u l=75u
* MNB1: IREF sink for the vpc replica from a local undegenerated mirror
* (MNL fed by an ibp copy): vpc falls to 0.25 V at ff / 85 C / 1.14 V, under
* the 0.28 V that a degenerated ibn copy needs there
XMNB1 vpc  vnl  vss  vss sg13_lv_nmos w=16u l=2u
XMNL  vnl  vnl  vss  vss sg13_lv_nmos w=16u l=2u
XMPL  vnl  ibp  spl  vdd sg13_lv_pmos w=8u l=2u
XRPL  vdd  spl  vss  rhigh w=1u l=35u
* vnc = IREF*RNB + Vgs, RNB = 2.4 x: the NMOS sinks keep ~0.2 V (tt; ~T)
XMNB2 vnc  vnc  snb  vss sg13_lv_nmos w=8u l=0.5u
XRNB  snb  vss  vss  rhigh w=1u l=84u
* MPB1: IREF source for the vnc replica (ibp unit)
XMPB1 vnc  ibp  spb1 vdd sg13_lv_pmos w=8u l=2u
XRPB1 vdd  spb1 vss  rhigh w=1u l=35u

* CMFB
* resistive sense, NMOS pair against vcm
* RSX, RSY: ~2 MOhm rhigh each (>= 500 kOhm): loads the output 30x less than
* the feedback network (T loses ~3 %)
XRSX  outp cms  vss  rhigh w=0.5u l=68u b=9
XRSY  outn cms  vss  rhigh w=0.5u l=68u b=9
* CSX, CSY: 2 x 50 fF across each sense resistor (opposite halves): CM
* feed-forward above ~1.6 MHz for the CM loop's phase
XCSX1 outp cms  cap_cmim w=5.8u l=5.8u
XCSX2 cms  outp cap_cmim w=5.8u l=5.8u
XCSY1 outn cms  cap_cmim w=5.8u l=5.8u
XCSY2 cms  outn cap_cmim w=5.8u l=5.8u
* MC1, MC2: CMFB pair, weak inversion for gain, 20 um2 for offset
XMC1  dc1  cmg  tc   vss sg13_lv_nmos w=20u l=1u
* RCG: stopper to MC1's gate; stab_input_cm breaks the CM loop at its gate end
XRCG  cms  cmg  vss  rppd w=2u l=1u
XMC2  vcf  vcm  tc   vss sg13_lv_nmos w=20u l=1u
* MNCT: CMFB tail, 4 ibn units (10 uA)
XMNCT tc   ibn  stc  vss sg13_lv_nmos w=4u l=2u m=4
XRNCT stc  vss  vss  rhigh w=1u l=35u m=4
* MPD1, MPD2: diode loads; MPD2 sets vcf (cms up -> vcf up -> less PMOS current)
XMPD1 dc1  dc1  vdd  vdd sg13_lv_pmos w=40u l=2u
XMPD2 vcf  vcf  vdd  vdd sg13_lv_pmos w=40u l=2u

* OUTPUT COMPENSATION
* (to vss)
* COX, COY: 2 pF a side: dominant pole of both loops at the output (PM > 120 deg
* for 0.3 pF of ladder; leaves room for the real ladder load and wiring)
XCOX  outp vss  cap_cmim w=36u l=36u
XCOY  outn vss  cap_cmim w=36u l=36u
.ends nl_input
