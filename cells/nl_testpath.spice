.subckt nl_testpath vdd vss inp inn aop aon lop lon tpadp tpadn test_en test_short test_sel tbias

* WEAK PULL-DOWNS
* (DR-7): about 1 uA when a pin is driven high, long so
* the driver barely notices; enough to hold an open pin at vss against leakage
xmpd_en  test_en    vdd vss vss sg13_lv_nmos w=0.15u l=10u  ; weak pull-down, ~1 uA at a high pin
xmpd_sh  test_short vdd vss vss sg13_lv_nmos w=0.15u l=10u  ; weak pull-down, ~1 uA at a high pin
xmpd_sel test_sel   vdd vss vss sg13_lv_nmos w=0.15u l=10u  ; weak pull-down, ~1 uA at a high pin

* GATING LOGIC
* static CMOS; l=0.5u cuts leakage (speed is irrelevant)
* en = buffered test_en
xmi1p enb test_en vdd vdd sg13_lv_pmos w=1u l=0.5u    ; inverter, P twice N for a mid-rail trip
xmi1n enb test_en vss vss sg13_lv_nmos w=0.5u l=0.5u  ; inverter
xmi2p en  enb     vdd vdd sg13_lv_pmos w=1u l=0.5u    ; inverter
xmi2n en  enb     vss vss sg13_lv_nmos w=0.5u l=0.5u  ; inverter
* shb = NAND(en, test_short); sh = not shb
xmn1pa shb en         vdd vdd sg13_lv_pmos w=1u l=0.5u  ; NAND pull-up
xmn1pb shb test_short vdd vdd sg13_lv_pmos w=1u l=0.5u  ; NAND pull-up
xmn1na shb en         n1  vss sg13_lv_nmos w=1u l=0.5u  ; NAND stack, doubled for two in series
xmn1nb n1  test_short vss vss sg13_lv_nmos w=1u l=0.5u  ; NAND stack
xmi3p sh  shb vdd vdd sg13_lv_pmos w=1u l=0.5u          ; inverter
xmi3n sh  shb vss vss sg13_lv_nmos w=0.5u l=0.5u        ; inverter
* selb = not test_sel
xmi4p selb test_sel vdd vdd sg13_lv_pmos w=1u l=0.5u    ; inverter
xmi4n selb test_sel vss vss sg13_lv_nmos w=0.5u l=0.5u  ; inverter
* m1b = NAND(en, test_sel): input-stage path; m1 = not m1b
xmn2pa m1b en       vdd vdd sg13_lv_pmos w=1u l=0.5u    ; NAND pull-up
xmn2pb m1b test_sel vdd vdd sg13_lv_pmos w=1u l=0.5u    ; NAND pull-up
xmn2na m1b en       n2  vss sg13_lv_nmos w=1u l=0.5u    ; NAND stack
xmn2nb n2  test_sel vss vss sg13_lv_nmos w=1u l=0.5u    ; NAND stack
xmi5p m1 m1b vdd vdd sg13_lv_pmos w=1u l=0.5u           ; inverter
xmi5n m1 m1b vss vss sg13_lv_nmos w=0.5u l=0.5u         ; inverter
* m0b = NAND(en, selb): ladder path; m0 = not m0b
xmn3pa m0b en   vdd vdd sg13_lv_pmos w=1u l=0.5u        ; NAND pull-up
xmn3pb m0b selb vdd vdd sg13_lv_pmos w=1u l=0.5u        ; NAND pull-up
xmn3na m0b en   n3  vss sg13_lv_nmos w=1u l=0.5u        ; NAND stack
xmn3nb n3  selb vss vss sg13_lv_nmos w=1u l=0.5u        ; NAND stack
xmi6p m0 m0b vdd vdd sg13_lv_pmos w=1u l=0.5u           ; inverter
xmi6n m0 m0b vss vss sg13_lv_nmos w=0.5u l=0.5u         ; inverter

* INPUT SHORT
* inp-inn through a transmission gate at the input CM
* (0.57 V at slow); wide, long-channel (lower |Vth| in this kit) so R_on
* stays far below the 2 kOhm source and shorts the stage's input
xmshn inp sh  inn vss sg13_lv_nmos w=40u l=0.5u ng=8    ; R_on ~ 0.1 kOhm: -25 dB of the 2 kOhm source
xmshp inp shb inn vdd sg13_lv_pmos w=80u l=0.5u ng=16   ; parallel P, helps where N overdrive is low

* 2:1 MUX A SIDE
* Ladder nodes lop/lon: small, long switches keep the
* off-state junction and subthreshold leakage at pA; the load is only the
* follower gate, so R_on of tens of kOhm costs nothing at 4 kHz
xmm0pn lop m0  gp vss sg13_lv_nmos w=1u l=1u            ; ladder path, p side; small for leakage
xmm0pp lop m0b gp vdd sg13_lv_pmos w=2u l=1u            ; ladder path, p side
xmm0nn lon m0  gn vss sg13_lv_nmos w=1u l=1u            ; ladder path, n side
xmm0np lon m0b gn vdd sg13_lv_pmos w=2u l=1u            ; ladder path, n side
xmm1pn aop m1  gp vss sg13_lv_nmos w=1u l=1u            ; input-stage path, p side
xmm1pp aop m1b gp vdd sg13_lv_pmos w=2u l=1u            ; input-stage path, p side
xmm1nn aon m1  gn vss sg13_lv_nmos w=1u l=1u            ; input-stage path, n side
xmm1np aon m1b gn vdd sg13_lv_pmos w=2u l=1u            ; input-stage path, n side
* park the follower gates at vdd while test_en is low: followers off, pads
* high impedance, and the mux middle node AC-grounded (aop/lop isolation)
xmpkp gp en vdd vdd sg13_lv_pmos w=0.5u l=0.5u          ; park, p side; only charges a gate
xmpkn gn en vdd vdd sg13_lv_pmos w=0.5u l=0.5u          ; park, n side

* PMOS SOURCE FOLLOWERS
* each in its own n-well (bulk = source: no
* body effect), drain to vss. Narrow 5u fingers and l=0.5u give the lowest
* |Vgs| in this kit (probe: 0.45 V at slow, 10-20 uA), so the pad sits at
* vcm + 0.45 V at slow and leaves the plain source below it about 0.12 V
xmfp vss gp tpadp tpadp sg13_lv_pmos w=80u l=0.5u ng=16 ; follower p, own well; gm ~ 0.3 mS at 10 uA
xmfn vss gn tpadn tpadn sg13_lv_pmos w=80u l=0.5u ng=16 ; follower n, own well

* FOLLOWER CURRENT SOURCES
* An exact copy (k = 1) of the ibp master
* (w=8u l=2u over rhigh w=1u l=35u) takes IREF from tbias; the degeneration
* drop (0.11 V at tt) does not fit under the follower at slow, so IREF is
* turned by a local NMOS mirror into a plain, undegenerated PMOS master
* (Interfaces between the blocks: a block mirrors the bus into a master of its own)
* whose copies (4 x IREF = 10 uA a side at tt) bias the followers
xmc0 copy tbias s0 vdd sg13_lv_pmos w=8u l=2u            ; ibp master copy, k = 1: IREF
xrc0 s0 vdd vss rhigh w=1u l=35u                         ; master's degeneration, k = 1
* In the I/Q pair tbias is shared and biased while either path is on, so the
* copy of a parked path would still pull IREF through the local mirror and
* xmpkb (5.7 uA at tt). Its switch cuts it while test_en is low
xmc0s copy en nd vss sg13_lv_nmos w=4u l=0.5u            ; copy switch, drops a few mV at IREF
xmnd nd nd vss vss sg13_lv_nmos w=4u l=4u                ; local NMOS master; long: mirror error from Vds
xmnm pb nd vss vss sg13_lv_nmos w=4u l=4u                ; 1:1, pulls IREF from the local P master
xmpb pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2          ; plain P master, weak inversion: Vdsat ~ 0.1 V
xmcp tpadp pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8       ; 4 x: 10 uA a side at tt, fingers as master
xmcn tpadn pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8       ; 4 x: 10 uA a side at tt
* hold the local P master off while test_en is low (tbias at vdd leaves it
* with no current but an undefined gate)
xmpkb pb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u           ; park; off in test mode

* DESIGNED PAD LOSS
* rhigh across the pads (no DC current: both pads
* sit at the same level). Each follower sees R/2 against 1/gm, and in weak
* inversion gm*R/2 = I*R/(2*n*UT) with I ~ T/R_rhigh: the same rhigh ratio
* as the ladder, so the loss stays near -1.5 dB at every corner and the
* pad gain keeps its margin below 0 dB in both mux settings. A PMOS switch
* (pads at vdd - 0.15..0.35 V) opens it while test_en is low: pads high-Z
xrlp tpadp rlm vss rhigh w=1u l=11u                     ; half of the pad load R
xslp rlm enb rln vdd sg13_lv_pmos w=10u l=0.5u ng=2      ; pad-load switch, R_on << R/2
xrln rln tpadn vss rhigh w=1u l=11u                      ; other half
.ends nl_testpath
