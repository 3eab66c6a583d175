* nl_gm: unit transconductor of the nesbit-ladder gyrator-C ladder.
* Gu = 20 uS differential (i out of outp = Gu*(v(inp)-v(inn))), rhigh-degenerated
* NMOS pair folded into rhigh-degenerated PMOS sources; the outputs sit between
* P and N cascodes (review issue 4, case 2: a telescopic NMOS cascode over a pair
* whose gates and drains are both at vcm has Vds - Vdsat < 0 at fast).
* Unit current IU = IREF/2 = 1.25 uA at tt (ibn/ibp copies, k = 1/2: half width,
* twice the resistor, docs/interfaces.md). Local masters carry IU each and set
* the big, quiet output devices by unit ratio (their noise is common mode):
* tails 7 IU, fold sources 11 IU, N sinks 4 IU (output branch 5 uA > the 3 uA peak
* signal current at 300 mVpp in). Supply current at tt: 2 x 13.75 + 7 x 1.25 = 36.25 uA.
* CMFB: gate-sensed, proportional. Triode devices with gates on cmsp/cmsn degenerate
* a sense device biased by a replica whose triode devices sit at vcm; its current,
* mirrored, sets both N sinks at once, so CMFB noise is common mode only.
.subckt nl_gm vdd vss inp inn outp outn cmsp cmsn vcm ibn ibp

* ---- input pair and degeneration ----
* pair: W/L 12 keeps it in weak inversion (low Vgs leaves the tail its headroom at slow);
* 192 um2 for 1/f noise (its gate noise is input-referred 1:1) and offset
XM1 fn inp s1 vss sg13_lv_nmos w=48u l=4u ng=8
XM2 fp inn s2 vss sg13_lv_nmos w=48u l=4u ng=8
* degeneration: Gu = 1/(R + 2/gm) = 20 uS (2/gm and fold losses about 12 kOhm); no DC flows, no 1/f
XRD s1 s2 vss rhigh w=1u l=24u
* tails, 7 IU = 8.75 uA (I/Gu = 0.44 V for HD3 < -50 dBc at 150 mV peak): units of the tail master (8u/4u over rhigh 1u/41u);
* degeneration only 0.07 V: the pair source sits at about 0.21 V at slow
XMT1 s1 vtn t1 vss sg13_lv_nmos w=56u l=4u ng=7
XRT1 t1 vss vss rhigh w=7u l=41u
XMT2 s2 vtn t2 vss sg13_lv_nmos w=56u l=4u ng=7
XRT2 t2 vss vss rhigh w=7u l=41u
* tail master: IU from an ibp copy (k = 1/2) into one unit
XMTB vtn ibp tb vdd sg13_lv_pmos w=4u l=2u
XRTB tb vdd vss rhigh w=1u l=70u
XMTM vtn vtn tm vss sg13_lv_nmos w=8u l=4u
XRTM tm vss vss rhigh w=1u l=41u

* ---- fold sources, 11 IU = 13.75 uA: units of the P master (10u/4u over rhigh 1u/68u) ----
* 0.1 V degeneration (PSP Vdsat is 0.13-0.15 V: the stack has no room for more) and 400 um2 a device: these dominated the 1/f noise when small
XMP1 fp vpm p1 vdd sg13_lv_pmos w=110u l=4u ng=11
XRP1 p1 vdd vss rhigh w=11u l=68u
XMP2 fn vpm p2 vdd sg13_lv_pmos w=110u l=4u ng=11
XRP2 p2 vdd vss rhigh w=11u l=68u
* P master: IU from an ibn copy (k = 1/2)
XMPM vpm vpm pm vdd sg13_lv_pmos w=10u l=4u
XRPM pm vdd vss rhigh w=1u l=68u
XMPMB vpm ibn pmb vss sg13_lv_nmos w=2u l=2u
XRPMB pmb vss vss rhigh w=1u l=70u

* ---- output stack: P cascode | out | N cascode | N sink ----
* P cascodes: 5 uA, weak inversion for a small Vdsat, l=1u (gm/gds about 90)
XMPC1 outp vpc fp vdd sg13_lv_pmos w=16u l=1u ng=2
XMPC2 outn vpc fn vdd sg13_lv_pmos w=16u l=1u ng=2
* N cascodes: 5 uA, l=4u (gm/gds of a 2u NMOS is only about 24), wide for weak inversion
XMNC1 outp vnc np vss sg13_lv_nmos w=16u l=4u ng=2
XMNC2 outn vnc nn vss sg13_lv_nmos w=16u l=4u ng=2
* N sinks, 4 IU = 5 uA: units of the CMFB sink master MND (6u/6u over rhigh 1u/64u), 0.11 V drop
XMN1 np vcmfb n1 vss sg13_lv_nmos w=24u l=6u ng=4
XRN1 n1 vss vss rhigh w=4u l=64u
XMN2 nn vcmfb n2 vss sg13_lv_nmos w=24u l=6u ng=4
XRN2 n2 vss vss rhigh w=4u l=64u

* ---- cascode biases, referenced to the stacks they bias (DR-5) ----
* vpc = vdd - IU*Rbp - Vsg: fold source + rhigh get about 0.3 V at tt (prop. to T)
XRBP vdd pb vss rhigh w=1u l=176u
XMPB vpc vpc pb vdd sg13_lv_pmos w=4u l=1u
XMBN vpc ibn bn vss sg13_lv_nmos w=2u l=2u
XRBN bn vss vss rhigh w=1u l=70u
* vnc = IU*Rbn + Vgs: N sink + rhigh get about 0.3 V at tt
XMBP vnc ibp bp vdd sg13_lv_pmos w=4u l=2u
XRBP2 bp vdd vss rhigh w=1u l=70u
XMNB vnc vnc nb vss sg13_lv_nmos w=4u l=4u
XRBN2 nb vss vss rhigh w=1u l=176u

* ---- common-mode feedback ----
* replica: IU (ibp copy, k = 1/2) through MR over two triode devices with gates at vcm
XMRP vg ibp rp vdd sg13_lv_pmos w=4u l=2u
XRRP rp vdd vss rhigh w=1u l=70u
* MR, MA: long so their different drain voltages (vg vs va) do not skew the copy
XMR vg vg sr vss sg13_lv_nmos w=8u l=6u
* triode devices: 0.5u/18u, about 0.15 V across them at IU: sensitivity about I/(Vgs-Vth)
XTRC sr vcm vss vss sg13_lv_nmos w=0.5u l=18u
XTRD sr vcm vss vss sg13_lv_nmos w=0.5u l=18u
* sense: MA copies MR; its triode devices see the output common mode (cmsp, cmsn)
XMA va vg sa vss sg13_lv_nmos w=8u l=6u
XTRA sa cmsp vss vss sg13_lv_nmos w=0.5u l=18u
XTRB sa cmsn vss vss sg13_lv_nmos w=0.5u l=18u
* PMOS mirror 1:1 into the sink master MND; long for matching
XPA va va vdd vdd sg13_lv_pmos w=4u l=4u
XPA2 vcmfb va vdd vdd sg13_lv_pmos w=4u l=4u
* sink master: one unit of the N sinks
XMND vcmfb vcmfb nd vss sg13_lv_nmos w=6u l=6u
XRND nd vss vss rhigh w=1u l=64u
.ends nl_gm
