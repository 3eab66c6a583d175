* nl_gm: unit transconductor of the nesbit-ladder gyrator-C ladder (second cut).
* Gu = 20 uS differential (i out of outp = Gu*(v(inp)-v(inn))), rhigh-degenerated
* NMOS pair folded into rhigh-degenerated PMOS sources; the outputs sit between
* P and N cascodes (a telescopic NMOS cascode over a pair whose gates and drains
* are both at vcm has no room at fast).
* Unit current IU = IREF/2 = 1.25 uA at tt. Every signal current is a whole (or
* half) unit of ONE local master, the tail master MTM (an ibp copy, k = 1/2), so
* the common-mode balance fold = pair + sink (11 = 7 + 4 units) holds by ratio:
* tails 7 IU, fold sources 11 IU (their master MPM is fed by a tail-master unit),
* N sinks 4 IU (set by the CMFB from two half units of the tail master).
* Copies are exact: each copy repeats its master's finger (same W, L a finger) and
* its rhigh is k unit widths, w = 0.92u*k + 0.08u (the kit loses 0.08 um of width:
* weff = w - 0.04u and xw = -0.04u; w = k*1u would be 3-4 % strong).
* Supply current at tt: 2 x 11 IU + 7.5 IU (masters, biases, CMFB) = 29.5 IU, 36.1 uA
* simulated (gm_cell.i_ua; IREF is 2.41 uA there).
* CMFB: gate-sensed, proportional: two NMOS pairs compare cmsp and cmsn with vcm;
* their summed current, with a fixed 1.5 IU, mirrored 2:1 into the sink master MND,
* sets both N sinks, so CMFB noise is common mode only. Gain about 18 uA/V a side,
* set by ratios and I/(n*UT), so alike at every corner.
.subckt nl_gm vdd vss inp inn outp outn cmsp cmsn vcm ibn ibp

* ---- input pair and degeneration ----
* pair: W/L 64 keeps it in weak inversion (gm/I high: 2/gm small against RD, HD3 at
* slow; low Vgs leaves the tail its headroom); 1024 um2 for 1/f noise and offset
XM1 fn inp s1 vss sg13_lv_nmos w=256u l=4u ng=32
XM2 fp inn s2 vss sg13_lv_nmos w=256u l=4u ng=32
* degeneration: Gu = 1/(R + 2/gm) = 20 uS with the fold losses; no DC flows, no 1/f
XRD s1 s2 vss rhigh w=1u l=25.5u
* tails, 7 IU = 8.75 uA (I/Gu = 0.44 V: HD3 < -50 dBc at 150 mV peak, slow included):
* 7 units of the tail master (16u/8u in 8u fingers over rhigh 1u/41u, 0.07 V); 8u long,
* 900 um2, for 1/f noise; the drop stays 0.07 V: the pair source sits near 0.25 V at slow
XMT1 s1 vtn t1 vss sg13_lv_nmos w=112u l=8u ng=14
XRT1 t1 vss vss rhigh w=6.52u l=41u
XMT2 s2 vtn t2 vss sg13_lv_nmos w=112u l=8u ng=14
XRT2 t2 vss vss rhigh w=6.52u l=41u
* tail master: IU from an ibp copy (k = 1/2: half width, twice the resistor; PMOS,
* gm/gds about 400, so its drain voltage does not matter) into one unit
XMTB vtn ibp tb vdd sg13_lv_pmos w=4u l=2u
XRTB tb vdd vss rhigh w=1u l=70u
XMTM vtn vtn tm vss sg13_lv_nmos w=16u l=8u ng=2
XRTM tm vss vss rhigh w=1u l=41u

* ---- fold sources, 11 IU = 13.75 uA: units of the P master MPM (20u/4u in 10u fingers
* over rhigh 1u/79u, 0.14 V) ----
* 0.14 V of degeneration (room for it: W/L 55 brings PSP's Vdsat to 0.13 V) and
* 880 um2 a device: these set the 1/f noise of the cell
XMP1 fp vpm p1 vdd sg13_lv_pmos w=220u l=4u ng=22
XRP1 p1 vdd vss rhigh w=10.2u l=79u
XMP2 fn vpm p2 vdd sg13_lv_pmos w=220u l=4u ng=22
XRP2 p2 vdd vss rhigh w=10.2u l=79u
* P master, a plain diode: its Vds is about 0.25 V above the fold sources', which at
* gm/gds about 100 and 0.14 V of degeneration skews the copy by about 1 %, 2 mV of CM
* against the CMFB (a low-voltage cascode here had no Vds left at fast)
XMPM vpm vpm pm vdd sg13_lv_pmos w=20u l=4u ng=2
XRPM pm vdd vss rhigh w=1u l=79u
* its current: one tail-master unit (not an ibn copy: the fold current is then 11/7 of
* the pair current by ratio); MPMK (a quarter N cascode, gate vnc) gives it the Vds of
* the tails, since NMOS gm/gds is only about 40 here
XMPMB pmd vtn pmb vss sg13_lv_nmos w=16u l=8u ng=2
XRPMB pmb vss vss rhigh w=1u l=41u
XMPMK vpm vnc pmd vss sg13_lv_nmos w=8u l=8u

* ---- output stack: P cascode | out | N cascode | N sink ----
* P cascodes: 5 uA, weak inversion for a small Vdsat, l=4u for gm/gds about 200 (r_out at fast)
XMPC1 outp vpc fp vdd sg13_lv_pmos w=64u l=4u ng=4
XMPC2 outn vpc fn vdd sg13_lv_pmos w=64u l=4u ng=4
* N cascodes: 5 uA, l=8u (gm/gds about 40; a 2u NMOS has 24), wide for weak inversion
XMNC1 outp vnc np vss sg13_lv_nmos w=32u l=8u ng=4
XMNC2 outn vnc nn vss sg13_lv_nmos w=32u l=8u ng=4
* N sinks, 4 IU = 5 uA: units of the CMFB sink master MND (6u/6u over rhigh 1u/79u), 0.14 V
XMN1 np vcmfb n1 vss sg13_lv_nmos w=24u l=6u ng=4
XRN1 n1 vss vss rhigh w=3.76u l=79u
XMN2 nn vcmfb n2 vss sg13_lv_nmos w=24u l=6u ng=4
XRN2 n2 vss vss rhigh w=3.76u l=79u

* ---- cascode biases, referenced to the stacks they bias (DR-5) ----
* vpc = vdd - IU*Rbp - Vsg(MPB), MPB at the P cascodes' current density: the fold node
* sits IU*Rbp = 0.33 V below vdd at tt (0.14 V drop + 0.19 V for the fold source)
XRBP vdd pb vss rhigh w=1u l=186u
XMPB vpc vpc pb vdd sg13_lv_pmos w=16u l=4u
XMBN vpc ibn bn vss sg13_lv_nmos w=2u l=2u
XRBN bn vss vss rhigh w=1u l=70u
* vnc = IU*Rbn2 + Vgs(MNB), MNB at the N cascodes' density: the sink node sits at
* 0.32 V at tt (0.14 V drop + 0.18 V for the sink)
XMBP vnc ibp bp vdd sg13_lv_pmos w=4u l=2u
XRBP2 bp vdd vss rhigh w=1u l=70u
XMNB vnc vnc nb vss sg13_lv_nmos w=8u l=8u
XRBN2 nb vss vss rhigh w=1u l=181u

* ---- common-mode feedback ----
* sense tails: half units of the tail master (one 8u finger over twice its resistor), IU/2 each
XMSA ta vtn tsa vss sg13_lv_nmos w=8u l=8u
XRSA tsa vss vss rhigh w=1u l=82u
XMSB tb2 vtn tsb vss sg13_lv_nmos w=8u l=8u
XRSB tsb vss vss rhigh w=1u l=82u
* sense pairs: cmsp against vcm, cmsn against vcm; W/L 4 at IU/4 a device is weak
* inversion (low Vgs for the tail's room); the cmsp/cmsn halves sum in PA, the vcm
* halves in the matched dummy PB, so both halves see the same Vds
XSA1 va cmsp ta vss sg13_lv_nmos w=8u l=2u
XSA2 vb vcm ta vss sg13_lv_nmos w=8u l=2u
XSB1 va cmsn tb2 vss sg13_lv_nmos w=8u l=2u
XSB2 vb vcm tb2 vss sg13_lv_nmos w=8u l=2u
* fixed share: 3 half units of the tail master (1.5 IU) also flow in PA, so PA carries
* 2 IU at balance and mirrors 1:2 into the sink master: the CMFB gain is halved twice
* over a bare 1:2 mirror of the sense (about 18 uA/V a side, not 70) for the CM loop's
* phase margin (stab_gm_cm); MFK, a quarter N cascode on vnc, gives it the tails' Vds
XMF vf vtn tf vss sg13_lv_nmos w=24u l=8u ng=3
XRF tf vss vss rhigh w=2.84u l=82u
XMFK va vnc vf vss sg13_lv_nmos w=8u l=8u
* PMOS mirror, long for matching: PA 2 IU (two 2u fingers), PA2 IU into the sink master,
* PB the dummy load of the vcm halves at PA's current density (IU/2)
XPA va va vdd vdd sg13_lv_pmos w=4u l=4u ng=2
XPB vb vb vdd vdd sg13_lv_pmos w=1u l=4u
XPA2 vcmfb va vdd vdd sg13_lv_pmos w=2u l=4u
* sink master: one unit of the N sinks
XMND vcmfb vcmfb nd vss sg13_lv_nmos w=6u l=6u
XRND nd vss vss rhigh w=1u l=79u
.ends nl_gm
