.subckt nl_gm vdd vss inp inn outp outn cmsp cmsn vcm ibn ibp

* INPUT PAIR AND DEGENERATION
* pair: W/L 64 keeps it in weak inversion (gm/I high: 2/gm small against RD, HD3 at
* slow; low Vgs leaves the tail its headroom); 1024 um2 for 1/f noise and offset
XM1 fn inp s1 vss sg13_lv_nmos w=256u l=4u ng=32
XM2 fp inn s2 vss sg13_lv_nmos w=256u l=4u ng=32
* degeneration: Gu = 1/(R + 2/gm) = 20 uS with the fold losses; no DC flows, no 1/f.
* 6 um wide, about 990 um2: R sets 70 % of 1/Gu, and Gu's spread sets the I/Q gain
* match (0.28 % sigma over 8 samples, against 1.06 % at w=1u l=25.5u)
XRD s1 s2 vss rhigh w=6u l=164.6u
* tails, 7 IU = 8.75 uA (I/Gu = 0.44 V: HD3 < -50 dBc at 150 mV peak, slow included):
* 7 units of the tail master (16u/8u in 8u fingers over rhigh 1u/82u, 0.15 V at tt);
* 8u long, 900 um2, for 1/f noise. 0.15 V of degeneration (twice the second cut's)
* cuts the tails' share of the noise by 40 % (.noise at slow), which pays for the
* lower fold and sink drops below; the pair source sits at vcm - 0.25 V at slow,
* so the tail keeps 0.1 V of margin there
XMT1 s1 vtn t1 vss sg13_lv_nmos w=112u l=8u ng=14
XRT1 t1 vss vss rhigh w=6.52u l=82u
XMT2 s2 vtn t2 vss sg13_lv_nmos w=112u l=8u ng=14
XRT2 t2 vss vss rhigh w=6.52u l=82u
* tail master: IU from an ibp copy (k = 1/2: half width, twice the resistor; PMOS,
* gm/gds about 400, so its drain voltage does not matter) into one unit
XMTB vtn ibp tb vdd sg13_lv_pmos w=4u l=2u
XRTB tb vdd vss rhigh w=1u l=70u
XMTM vtn vtn tm vss sg13_lv_nmos w=16u l=8u ng=2
XRTM tm vss vss rhigh w=1u l=82u

* FOLD SOURCES
* 11 IU = 13.75 uA: units of the P master MPM (160u/4u in 10u fingers over rhigh
* 1.92u/150u, 0.136 V at tt). These set the noise of the cell: with ff MOS and wcs
* passives at 85 C, 1.32 V (the crossings record's worst case: the third cut read
* 81.95 nV/rtHz there) .noise gave the fold sources 49 % of the noise power (RP
* thermal 26 %, MP 19 %, half of it 1/f, RP's 1/f 3 %), RD 15 %, sinks 18 %, tails
* 15 %, the pair 3 % (fourth cut: 76.7 nV/rtHz there)
* MP: W/L 440 puts PSP's Vdsat at 0.128 V at fast, 1.14 V (0.144 V at the third
* cut's W/L 110), and 7040 um2 quarter their 1/f noise; the 0.016 V gained pays for
* 0.136 V of degeneration (0.12 V in the third cut), so the fold source keeps its
* room (gm_cell: 0.042 V at fast, 1.14 V; 0.033 V with ss MOS and bcs passives)
XMP1 fp vpm p1 vdd sg13_lv_pmos w=1760u l=4u ng=176
* RP: 22 unit widths at the master's length (1/11 of RPM); 3048 um2 quarter the
* rhigh 1/f noise that its DC current brings (the third cut's 10.2u/67u, 683 um2)
XRP1 p1 vdd vss rhigh w=20.32u l=150u
XMP2 fn vpm p2 vdd sg13_lv_pmos w=1760u l=4u ng=176
XRP2 p2 vdd vss rhigh w=20.32u l=150u
* P master, a plain diode: its Vds is about 0.25 V above the fold sources', which at
* gm/gds about 100 and 0.14 V of degeneration skews the copy by about 1 %, 2 mV of CM
* against the CMFB (a low-voltage cascode here had no Vds left at fast). One unit:
* 16 fingers of the fold sources' 10u over rhigh of 2 unit widths, 150u long
XMPM vpm vpm pm vdd sg13_lv_pmos w=160u l=4u ng=16
XRPM pm vdd vss rhigh w=1.92u l=150u
* its current: one tail-master unit (not an ibn copy: the fold current is then 11/7 of
* the pair current by ratio); MPMK, a cascode on vnc, gives it about the Vds of the
* tails (within 0.02 V at slow and fast), since NMOS gm/gds is only about 40 here.
* W/L 40 at IU, weak inversion: vnc sits 0.07 V below vcm, so MPMK's Vgs must be
* that much below the pair's (a pair replica with its gate on vcm did that exactly,
* but the whole circuit's operating point then failed to converge at slow)
XMPMB pmd vtn pmb vss sg13_lv_nmos w=16u l=8u ng=2
XRPMB pmb vss vss rhigh w=1u l=82u
XMPMK vpm vnc pmd vss sg13_lv_nmos w=160u l=4u ng=20

* OUTPUT STACK
* P cascode | out | N cascode | N sink
* P cascodes: 5 uA, W/L 64 for a Vdsat of 0.14 V at fast (0.17 V at W/L 16), l=4u for
* gm/gds about 200
XMPC1 outp vpc fp vdd sg13_lv_pmos w=256u l=4u ng=16
XMPC2 outn vpc fn vdd sg13_lv_pmos w=256u l=4u ng=16
* N cascodes: 5 uA, W/L 16 for a Vdsat of 0.14 V at fast (0.18 V at W/L 4); l=12u for
* gm/gds: the lower sink drop costs r_out, which sets the cell's 40 MOhm at fast
XMNC1 outp vnc np vss sg13_lv_nmos w=192u l=12u ng=24
XMNC2 outn vnc nn vss sg13_lv_nmos w=192u l=12u ng=24
* N sinks, 4 IU = 5 uA: units of the CMFB sink master MND (16u/4u in 8u fingers over
* rhigh 1u/59u, 0.11 V at tt); W/L 16 for a Vdsat of 0.14 V at fast; 256 um2, not
* more: the sinks' gate area loads vcmfb, a pole of the CM loop (576 um2 read 44 deg
* in stab_gm_cm at fast)
XMN1 np vcmfb n1 vss sg13_lv_nmos w=64u l=4u ng=8
XRN1 n1 vss vss rhigh w=3.76u l=59u
XMN2 nn vcmfb n2 vss sg13_lv_nmos w=64u l=4u ng=8
XRN2 n2 vss vss rhigh w=3.76u l=59u

* CASCODE GATE GENERATOR
* the gates track vcm (design review R2-2)
* N side: vnc = vcm - Vgs(MGF) - IU*RGB + Vgs(MGG); MGF and MGG are alike, so the sink
* node np sits at vcm - 0.25..0.30 V (fast..slow), whatever the supply: the cascode
* keeps its room under the output, and the sink's growing needs at fast (I*R and
* Vdsat, both about proportional to T) meet the smaller Vgs of the cascode there.
* MGF: follower from vcm (no DC from the vcm net); W/L 32 at IU, weak inversion, so
* its Vgs is small and the node ga keeps room for its sink
XMGF vdd vcm gf vss sg13_lv_nmos w=128u l=4u ng=16
* RGB: IU*RGB = 0.07 V at tt, so vnc = vcm - 0.07 V there
XRGB gf ga vss rhigh w=1u l=39u
* MGG: diode, the twin of MGF
XMGG vnc vnc ga vss sg13_lv_nmos w=128u l=4u ng=16
* sink of ga: 2 tail-master units (MGF's IU and MGG's IU)
XMGS ga vtn gs vss sg13_lv_nmos w=32u l=8u ng=4
XRGS gs vss vss rhigh w=1.92u l=82u
* P side: the fold node fp sits at gr = vnc + IU*RGP + Vgs(MGH), vcm + 0.24..0.32 V
* (fast..slow); MGR, a replica of the P cascodes at their current density, puts vpc
* one P cascode Vsg below it. An NMOS Vgs (MGH) plus IU*RGP gives gr the temperature
* law that leaves both the P cascode and the fold source their room at fast and at
* slow (the P cascode gate on vnc, an IU*R step below vcm, left the fold source
* 0.005 V at slow, 1.14 V: the P cascode's Vsg grows faster towards slow than the
* step shrinks)
* RGP: IU*RGP = 0.16 V at tt
XRGP gh vnc vss rhigh w=1u l=88u
* MGH: diode, like MGF
XMGH gr gr gh vss sg13_lv_nmos w=128u l=4u ng=16
* source of gr: 2 units of the P master (IU into MGH, IU into MGR); it stands where
* the fold sources stand, so its margin is theirs
XMGT gr vpm gt vdd sg13_lv_pmos w=320u l=4u ng=32
XRGT gt vdd vss rhigh w=3.76u l=150u
* MGR: one quarter of a P cascode (IU), diode
XMGR vpc vpc gr vdd sg13_lv_pmos w=64u l=4u ng=4
* sink of vpc: one tail-master unit, so MGH's current, 2 P units less 1 tail unit, is
* IU by ratio (RGP's drop follows it)
XMGU vpc vtn gu vss sg13_lv_nmos w=16u l=8u ng=2
XRGU gu vss vss rhigh w=1u l=82u

* COMMON-MODE FEEDBACK
* sense tails: half units of the tail master (one 8u finger over twice its resistor), IU/2 each
XMSA ta vtn tsa vss sg13_lv_nmos w=8u l=8u
XRSA tsa vss vss rhigh w=1u l=164u
XMSB tb2 vtn tsb vss sg13_lv_nmos w=8u l=8u
XRSB tsb vss vss rhigh w=1u l=164u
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
* phase margin (stab_gm_cm); MFK, a cascode on vnc at MPMK's current density, gives
* MF about the tails' Vds (as MPMK above)
XMF vf vtn tf vss sg13_lv_nmos w=24u l=8u ng=3
XRF tf vss vss rhigh w=2.84u l=164u
XMFK va vnc vf vss sg13_lv_nmos w=224u l=4u ng=28
* PMOS mirror: PA 2 IU, PA2 IU into the sink master, PB the dummy load of the vcm
* halves at PA's current density (IU/2). W/L 8 at 2 IU (4u fingers, l=2u): the sense
* pairs hang from cms at vcm, so their drains, one PA Vsg below vdd, need a small Vsg:
* 0.36 V at fast where the second cut's W/L 1 had 0.61 V and left the sense devices
* in triode at 1.14 V (-0.071 V)
XPA va va vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XPB vb vb vdd vdd sg13_lv_pmos w=4u l=2u
XPA2 vcmfb va vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* sink master: one unit of the N sinks
XMND vcmfb vcmfb nd vss sg13_lv_nmos w=16u l=4u ng=2
XRND nd vss vss rhigh w=1u l=59u
.ends nl_gm
