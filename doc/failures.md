# Design failures

Each failure met while building nesbit-ladder, with its cause and its fix.
Figures name the run that showed them (all schematic unless said).

## nl_testpath

1. **Degenerated follower source in triode.** An exact k = 8 copy of the
   degenerated ibp master under each PMOS follower left the source 0.05 V at
   tt: 0.11 V of degeneration plus the follower's 0.44 V gate-source voltage
   did not fit under vdd - (vcm + Vsg). The test-pad gain read -2.08 dB at tt
   and worse at slow (testpath_block bench). Fix: a plain local PMOS mirror
   fed by a k = 1 copy of the master (Interfaces between the blocks allows a local
   master), and a follower of narrow fingers.
2. **One wide finger raises the threshold.** A single 80 um finger (ng = 1)
   needed 0.63 V of gate-source voltage at tt against 0.38 V for 5 um
   fingers of the same total width and length (testpath_block bench).
   Fix: 5 um fingers for the followers and their sources.
3. **Follower too close to the 0 dB limit.** With saturated sources the
   followers gave -0.1 dB at every corner: inside the row, outside the
   architecture's -1.5 +/- 0.7 dB budget, and a ladder ripple at 4 kHz could
   push the relative gain over 0 dB. Fix: an rhigh load across the pads
   (switched off with test_en), so the loss is gm*R/2, which the rhigh bias
   (I proportional to T/R_rhigh) holds near -1.6 dB at every corner.

## nl_bias

1. **The start-up bench read 20 pA.** The bench's copy of the ibn master
   that reads IREF had its drain at 0 V (startup bench, first run). Fix: the
   ammeter holds the copy's drain at v(ibn), the master's own Vds.
2. **IREF 9 % low in the blocks (2.29 uA).** The core resistor had been set
   against a copy with its drain at vdd, which reads about 10 % high through
   the DIBL of an l = 2u NMOS. Fix: the core rhigh at 18.9 um; the blocks
   now carry 2.49 uA at tt.
3. **bias_ok followed the supply, not the bias** (nl_testctl 3 below:
   testctl_powerup, ibn_at_ok 0.11 / 0.27 / 0.79 at tt / slow / fast). The
   same flag in a scratch deck of the startup bench's circuit (schematic):
   in a 1 us ramp bias_ok rose at 0.53 us, before any IREF (tt); in a 1 ms
   ramp it crossed vdd/2 as soon as the supply did, with IREF at 64 / 63 /
   61 % of its settled value (tt / slow / fast), for the loop runs from
   below 0.6 V but reaches 90 % of its settled IREF only at 0.90 V (tt; the
   same circuit held at each supply). Cause: sd, pulled up by tens of nA,
   cannot follow a fast ramp, and in a slow one the loop runs long before
   IREF is near its value. A fixed sink against a copy of IREF cannot tell
   either: IREF spans 1.44 to 4.87 uA over the corners. Fix (4 to 8 below):
   sd lifted by a capacitor and pulled down by an ibn copy, a supply
   detector, and a delay that restarts while either says no. The startup
   bench now reads v(ibn) at every rise of bias_ok in ramps of 1 us, 1 ms
   and 10 us (own row startup_ok_ibn, at least 0.9): 0.959 / 0.970 / 0.958,
   one rise each; testctl_powerup's ibn_at_ok is 1.003 / 1.000 / 1.001.
4. **sd fell before ibn flowed.** First redesign: sd lifted by 1.8 pF from
   vdd, MND still a quarter copy of MN1 on vn, and the first supply
   detector of 5. MST, on at once, drove vn
   from the ibp bus before any current reached ibn; MND discharged sd and
   bias_ok rose at 1.3 us of the 1 us ramp with ibn's current at 0 %, and
   at 7.7 us of a 10 us ramp with v(ibn) at 12 % (scratch deck, tt). Fix:
   MND is a quarter copy of the ibn master, on ibn.
5. **The first supply detector's sink left saturation.** rhigh from vdd
   into a copy of the ibn master, its node on an NMOS gate that pulled
   lowv down. At fast the gate tripped with its node near 0.2 V, where the
   degenerated copy no longer sinks its current, and the thresholds came
   out in no order: vdd at bias_ok's rise in the 1 ms ramp 1.15 / 1.03 /
   1.06 V (tt / slow / fast), 50 mV under tt's supply (scratch deck). Fix:
   a current comparison: the chain rhigh, MD2, MD1 mirrored by MSW against
   a quarter copy of the ibp master.
6. **One diode in the chain left the threshold too PTAT**: 0.88 / 0.80 /
   1.05 V (tt / slow / fast), and with a longer rhigh the fast corner never
   rose (threshold over 1.32 V; scratch deck). Fix: two diodes of W/L = 1/4;
   the startup bench reads 0.935 / 0.923 / 1.049 V (ok_slow_ramp_vdd).
7. **The detector trusted a lagging current.** With sd and the detector
   alone, ramps of 15 and 20 us at fast let bias_ok rise with IREF at 82
   and 83 % (v(ibn) 0.89 and 0.90; scratch deck): on the 20 pF buses the
   current lags the supply, and the detector's threshold falls with the
   present current. Fix: the delay q, charged by IREF/8 into 1.8 pF only
   while sd and lowv are both low, pulled down at once otherwise. Ramps of
   5 to 100 us then give v(ibn) at least 0.938 (fast), 0.951 (tt), 0.968
   (slow) at the rise.
8. **The delay without the capacitor on sd was too short.** Without it the
   loop starts from MPU's tens of nA and lagged a 10 us ramp at fast (IREF
   at 47 % with vdd at 0.93 V), and bias_ok rose with IREF at 78 % (v(ibn)
   0.86; scratch deck). Fix: the capacitor stays; MST then starts the loop
   at once and the 10 us ramp at fast reads 0.99. It also starts the loop
   by itself with MPU's gate on vdd (IREF 1.44 uA at slow in both ramps),
   so the planted fault fault_circuit_b is now a slip in the detector.
9. **op_margins counted bias_ok's logic.** The margins row read
   bias_v -0.620 / -0.734 V (op_margins at tt, 1.14 / 1.32 V, commit
   6295719; -0.662 to -0.649 V over its 10 mismatch samples): the first
   inverter's NMOS and the output inverter's PMOS, on with no current, as
   every logic device is. The bench leaves nl_bias's start-up and flag
   devices out by name (benches/run.py, EXEMPT). Fix: the output inverter
   keeps the names MOP, MON that the list held, and the list gained MSW,
   MQS, MQ1, MQ2, MQN1, MQN2, MIP, MIN: op_margins at tt (`signoff sim`,
   1.14 / 1.32 V) then read bias_v 0.361 / 0.528 V (least in the MN2 bank)
   and least_v 0.040 / 0.055 V; margins_matched 0.039 to 0.050 V.
10. **The first hysteresis moved the rising threshold too** (design review
    R3-2). The detector's rhigh was split into RH and RS with a PMOS MHY
    across RH, its gate on lowv. lowv's high level is only about 0.2 V under
    vdd, as MPL's drain cannot rise much above its gate, so MHY conducted in
    weak inversion before the trip and the positive feedback set in early:
    the new bias_ok_threshold bench at tt read 0.874 V rising and 0.858 V
    falling, against 0.932 / 0.927 V with the single rhigh (schematic,
    bca66a0 with the cell edited). Fix: MHY's gate on qb, which sits at vdd
    while bias_ok is low, so the rise stays at 0.933 V and the fall moves to
    0.856 V.

## nl_input

1. **Loop gain T at 2 kHz 7.4 at tt and 6.8 at slow in the first cut**
   (stab_input, under the DR-1 floor of 8). The pair (500u/1u, gds 55 uS)
   and a narrow PMOS cascode (gm 187 uS) sent only 71 % of the signal
   current into the cascode at the folding node. Fix: pair 1000u/2u, a wider
   cascode, folding current 6 -> 7 IREF, Rin 5 -> 6 kOhm, CMFB sense
   resistors 1 -> 2 MOhm: T is 10.4 at tt and 8.38 at slow.
2. **Cascodes in triode at fast** (input_block margins: NMOS cascode
   -0.010 V, PMOS 0.027 V). The replicas' I*R_rhigh drops grow 1.28x at fast
   while vcm only rises from 0.60 to 0.66 V. Fix: replica ratios 3.1 -> 2.9
   (P) and 2.7 (N), cascodes twice as wide: least margin 0.053 V at fast.
3. **Phase margin 55 deg at fast, printed as 131 deg** (design review
   R2-1). The stability benches combined Middlebrook's injections with
   Ti = -i_y/i_x; with i_y the current into the feedback side it is
   +i_y/i_x. With the sign mended (one function, measure.double_injection,
   tested on a loop of known T = 5) stab_input read 64.4 / 54.9 deg at tt /
   fast (signoff sim, schematic). Cause: the pair's gate load (several pF)
   against (Rin + 1 kOhm) || Rf puts a pole near 5 MHz, which 2 x 37 fF of CF
   across Rf did not cancel. Fix: CF 2 x 216 fF a side (tried 2 x 96, 2 x 181,
   2 x 294 fF at fast: 63.9, 75.2, 86.5 deg): 87.9 / 95.1 / 79.1 deg.
4. **Cascodes at -0.001 V and the vpc replica's sink at -0.039 V at
   ff / 85 C / 1.14 V** (design review R2-2; op_margins with
   `--corner fast --at vdd=1.14`, schematic). Each output stack shares the
   room between its rail and vcm between a source (or sink) and a cascode;
   the first ratios gave the sources 0.08 V and the cascodes nothing there,
   and the cascodes 0.2 V at slow. Fix: the replica ratios set for an even
   split at that crossing, and the vpc replica's sink from a local
   undegenerated mirror (vpc is 0.25 V there). A first try (RPB 2.5x, RNB
   2.3x) overshot to 0.032 / 0.029 V in the sources and sinks; and once the
   replica's sink was saturated the P split moved again (cascode -0.014 V),
   since the starved sink had been lowering the replica's current. Final
   RPB 2.14x, RNB 2.4x: least 0.036 V (P source) at that crossing and
   0.037 V at ss / -20 C / 1.14 V.

## nl_gm

1. **The telescopic cell of the plan has no cascode headroom at fast**
   (second review of the plan, case 2, confirmed): one telescopic pair with
   its NMOS cascode, output at vcm - 0.08 V, best cascode bias: least
   Vds - Vdsat -0.070 V and r_out 0.59 MOhm single-ended at fast, -0.023 V
   at tt (a one-cell deck at fast). Fix: the pair folds into rhigh-degenerated
   PMOS sources, the output between P and N cascodes.
2. **HD3 -36 dBc in the first folded cut.** Its 2.5 uA output branch was
   below the 3 uA signal peak at 300 mVpp. Fix: 5 uA output branches and
   8.75 uA tails: -54 dBc at tt.
3. **Noise 156 nV/rtHz in the first folded cut.** 1/f of the small copies
   of the bus masters (8-64 um2) that made the current sources. Fix: large
   local masters: 69 nV/rtHz, then given back to 92 for headroom in the
   first cut; the second cut's 880 um2 fold sources with 0.14 V of
   degeneration, whose Vdsat in PSP falls to about 0.13 V at that W/L, give
   74 nV/rtHz at tt and room for the stack (gm_cell, .noise).
4. **Cascodes in triode at +/-0.1 V output**: 0.2 V of degeneration plus
   PSP's Vdsat of about 0.14 V did not fit (first cut). Fix: wide, long
   sources (above) and headroom judged at the ladder's real swing,
   +/-0.08 V a side (300 mVpp differential at the largest node).
5. **Output common mode -74 mV, then -38 mV, off vcm** (first cut): the
   fold, tail and sink currents came from masters fed by different buses
   and copies of other finger widths and Vds, against a proportional CMFB of
   about 16 uA/V. Fix (second cut): every signal current from one local
   master, the tail master, so fold = pair + sink (11 = 7 + 4 units) holds
   by ratio; copies repeat their master's finger: -8.9 mV at tt, -4.4 slow,
   -15.1 fast.
6. **The CMFB replica starved at fast** (op_margins -0.132 V at fast, XMRP):
   the 0.5u/18u triode sense devices carried 1.06 uA, about their saturation
   current, putting the replica's source and the sense device in triode.
   Fix: a differential-pair sense, whose gain follows I/(n*UT) at every
   corner.
7. **Copies 3-4 % strong**: rhigh of k units drawn as w = k*1u ignores the
   kit's 0.08 um loss of width. Fix: w = 0.92u*k + 0.08u.
8. **Local masters fed from different buses disagreed by 8 %**: a
   half-width ibn copy against an ibp copy (narrow width, Vds, gm/gds of
   about 26). Fix: every signal current from the tail master (item 5).
9. **Half units 11 % low**: copies of another finger width (8u against
   16u) do not match. Fix: one finger width across the family.
10. **The P master's low-voltage cascode out of room at fast**
    (op_margins -0.008 V). Fix: a plain diode; the 1 % copy skew costs
    about 2 mV of common mode.
11. **The first differential-pair CMFB was unstable in place**: with a bare
    1:2 mirror its gain was about 70 uA/V and stab_gm_cm read 16.6 deg at
    fast. Fix: a fixed 1.5 units through the mirror's diode cut the gain
    about 4x, to about 18 uA/V a side: 62 deg at fast.
12. **The cell bench read r_out at half its value**: it divided 0.1 V by
    the current change of a 0.2 V differential step (first cut: the 28.3
    MOhm at tt was 56.6 in truth). Fix: divide by 0.2 V, the definition
    that DR-10 and synth.py use.
13. **No room for the output stacks at fast and hot on 1.14 V** (design
    review R2-2; gm_cell at fast with `--at vdd=1.14`: margin -0.071 V,
    r_out 15.3 MOhm, second cut). The CMFB sense device XSA1 had its drain
    one PA Vsg (0.61 V, W/L 1 at 4.5 uA) below vdd while its source follows
    cms at vcm; the N cascode read -0.069 V and the P cascode -0.050 V
    under biases k*IU*R from a rail. Worse, each side's degeneration
    (0.17 V) and the Vdsat of source and cascode (0.16-0.18 V each, PSP, in
    moderate inversion at that current) summed to more than the 0.49 V
    between rail and output, so no bias could have placed them. Fix (third
    cut): the output stacks 4x wider (Vdsat about 0.14 V), fold and sink
    degeneration 0.12 and 0.11 V at tt (0.14), the tails' doubled to keep
    the noise (75 nV/rtHz at slow); the cascode gates from a generator that
    starts from vcm; the CMFB mirror W/L 8. gm_cell at fast, 1.14 V:
    margin 0.021 V, r_out 46.7 MOhm.
14. **One vcm-referenced gate for both cascodes starved the fold source at
    slow** (gm_cell at slow: margin 0.005 V, XMP1, with both gates on
    vcm - IU*R). The P cascode's Vsg grows by about 0.1 V from fast to
    slow while that step, proportional to T, shrinks. Fix: the P gate from
    its own node, gr = vnc + IU*RGP + Vgs(MGH) less one P cascode Vsg
    (replica MGR): the fold node then sits at vcm + 0.24..0.32 V.
15. **Wider sinks cost the CM loop 18 deg** (stab_gm_cm at fast, group
    {V1, V3, V5}, code 0: 44.2 deg against 62.2 for the second cut): four
    times the sink gate area (576 um2 a sink) on vcmfb moved a pole of the
    loop down. Fix: sinks 64u/4u (256 um2), 55.7 deg; with sinks as short
    as 3u r_out fell to 39.6 MOhm at fast, 1.14 V, so the N cascodes are
    12u long: 46.7 MOhm.
16. **The whole circuit's margin was half the cell bench's** (op_margins
    at fast with `--at vdd=1.14`: gm_v 0.0135 V, XMGT, where gm_cell read
    0.030 V). nl_bias carries 4.66 uA there, 6 % above gm_cell's PTAT
    stand-in (4.38 uA); the sources' drops and Vdsat grow with the current
    while the vcm-referenced gates do not follow. Fix: RGB 45 -> 39u and
    RGP 100 -> 88u move about 0.013 V from the cascodes to the sources:
    op_margins gm_v 0.027 V, gm_cell 0.021 V.
17. **The whole circuit's operating point failed at slow** with MPMK and
    MFK (the cascodes of the fold master's feed and of the CMFB's fixed
    share) as pair replicas with their gates on vcm: gmin and source
    stepping failed, ngspice fell back to the transient's t = 0 (vdd 0 V)
    and the ac bench at slow read a gain of -136.8 dB. Fix: both on vnc,
    W/L 40 at IU so their Vgs is 0.07 V below the pair's; the tails' Vds
    is then matched within 0.02 V at slow and fast.
18. **Noise 81.95 nV/rtHz with ff MOS and wcs passives, 85 C, 1.32 V**
    (the crossings record on eb17ea7, gm_cell; the cell's budget is 80, and
    tt / slow / fast read 72.1 / 75.2 / 68.1). Every current follows
    T/R_rhigh and every degeneration drop T, so a degenerated source's
    thermal noise current, about 4kT*I/V_R, goes as T/R_rhigh while Gu goes
    as 1/R_rhigh: the input-referred noise power goes as T*R_rhigh, highest
    hot with wcs rhigh (1485 Ohm/sq at 85 C against 1360 at 27 C: 1.30x
    tt's power, 72.1 x 1.14 = 82). ngspice's per-device .noise output
    there (a summary point per device, each spectrum integrated over
    1-8 kHz) gave the fold sources 49 % of the noise power (RP thermal
    26 %, MP 19 %, about half of it 1/f, RP's 1/f 3 %), RD 15 %, the sinks
    18 %, the tails 15 %, the pair 3 %; the shares at tt and slow were the
    same. Fix (fourth cut, the fold sources only): MP W/L 440 (1760u/4u;
    its master MPM and the gate generator's MGT alike), whose Vdsat falls
    from 0.144 to 0.128 V at fast, 1.14 V and whose 1/f falls to a
    quarter; that room pays for 0.136 V of fold degeneration at tt (0.12
    V); RP four times the area (20.32u/150u over a master of 1.92u/150u)
    for a quarter of its 1/f. At ff MOS with wcs passives (gm_cell,
    schematic): MP four times wide 79.5, with the larger drop 77.8, with
    RP's area 76.7 nV/rtHz. gm_noise 67.3 / 70.9 / 62.5 at tt / slow /
    fast, the new own row skew_gm_noise_ffwcs 76.7 (skew bench); Gu at tt
    19.81 uS (19.79 before), supply current 37.35 uA (37.32). The fold
    source's room in gm_cell: 0.042 V at fast, 1.14 V (0.044 before) and
    0.033 V with ss MOS and bcs passives (0.038); op_margins at fast with
    `--at vdd=1.14`: gm_v 0.0252 V, XMGT (0.0274 before), and its ten
    mismatch samples there 0.0019 to 0.0215 V (0.0031 to 0.0234 before;
    the margins_matched row runs at tt only).
19. **Gu's spread set the I/Q gain match.** The pair's first 10 samples at
    tt read G_I - G_Q at 2 kHz from -0.20 to +0.28 dB (the iq bench), with
    3 sigma about 0.5 dB against the own row's 0.2 dB. The input stage's
    gain spreads 0.011 dB (input_block, 8 samples); a channel's whole gain
    0.114 dB (the offset bench's 30 samples of the clean-clone CI run of
    3fe570b). At DC the ladder's gain is the ratio of the input cells' Gu
    to the terminations' and gyrators', about 1.4 times one cell's spread,
    and one cell's Gu spread 1.06 % (gm_cell, 8 samples), most of it from
    RD (rhigh 1 um wide: 1 % from its width and 1 % from its area). Fix:
    RD 6 um wide and 164.6 um long, the same Gu (19.815 uS), noise, HD3 and
    r_out at tt; Gu spreads 0.28 % over the same 8 samples (0.35 % at 4 um
    wide, where the tails' share begins to rule).

## nl_ladder

1. **The cells' common-mode loops had about 20 deg of margin** (stab_gm_cm
   at tt, group {V1, V3, V5}; 40 deg with 4 pF). The floating banks give the
   state nodes almost no capacitance to ground, so the loops crossed over
   near 1.3 MHz among the CMFB's own poles. Fix: 10 pF of cap_cmim from
   each node side to vss (100 pF in all), which the synthesis counts: 57 deg
   at tt, 64 slow, 45.5 fast.
2. **The fitted second notch drifted to 22.4-23.5 kHz** (synth.py, then the
   ac bench at tt), away from the adjacent channel: the least-squares fit
   weighed only the complex error, which is tiny in the stopband. Fix: a
   log-magnitude stopband term (13-40 kHz) in the fit: notches 16.65 and
   25.91 kHz at tt against the prototype's 16.74 and 25.90.
3. **Fast-hot sat on the last trim code** (design review R3-1; ac at fast
   in the CI run of f34b4bf, input stage extracted). With Cu = 0.25 C0 and
   typical matched to the prototype at code 3, fast (ff, 85 C) picked code
   7 at 9.88 kHz (+8 %) with no code beyond it. At 27 C the same silicon
   lay 0.4 % (log) from the boundary of codes 6 and 7, so a tester 1 % off
   trims code 6, which gives 10.86 kHz and an upper zero at 30.7 kHz at
   85 C. The cause is the span. At one code the cutoff spreads 2.56:1 from
   slow-cold to fast-hot, and both end codes stay spare only if
   sqrt(C7 C6 / (C1 C0)) exceeds that. With Cu = 0.25 C0 it is 2.35. The
   spread is also lopsided about typical (fast-hot 1.68x, slow-cold
   0.66x), so a range centred on typical runs out at fast first.
   Fix: Cu = 0.4 C0 (the ratio above becomes 3.04) and typical matched at
   2.55 units of Cu, between codes 2 and 3, which centres the range on the
   corners (model/synth.py, `make synth`). Typical now picks code 3 at
   -7.5 %. The banks' C0 fell 13 % and the drawn bank capacitance rose
   from 4.71 to 5.64 nF. On the transistors (ac, this change's schematic
   with the input stage extracted) fast picks code 6 at 9.22 kHz, 4.8 %
   inside the boundary with code 7 (5.9 % at 1.14 V). Slow picks code 1 at
   8.67 kHz, 11.1 % inside the boundary with code 0 (12.3 % at 1.32 V).
   Trimmed at 27 C, fast takes code 5, 5.0 % from the boundary with code
   6, and runs 10.44 kHz at 85 C with 63.1 dB at 25 kHz. Code 6 gives
   76.0 dB there (fixed_trim at fast).
   What it costs: the step between codes 1 and 2 at slow grows from 1.20
   to 1.28 (fixed_trim's 27 C tables), so a slow part trimmed at 27 C half
   a step low reaches -19.8 % at -20 C, against -17.0 % before. synth.py's
   model, scaled to that cutoff, gives 0.86 dB of ripple there (0.26 dB at
   -17 %), inside the 1 dB row but with little room. Typical's upper zero
   sits at 23.9 kHz against the 23 kHz limit of notch_adjacent.

## Benches

1. **stab_gm_cm refused every loop**: with one probe on all sense pins of
   the group, node V3 alone reads T = -299 at DC. V3's common mode has a
   negative open-loop conductance (V3 -> the cells it feeds -> VL2, VL4 ->
   the cells that feed V3, two inversions), so its open loop has a
   right-half-plane pole and T is negative at DC while the closed loop is
   stable. Fix: the phase margin is read as 180 deg plus the phase at
   crossover followed from the lowest frequency in (-360, 0] deg, which is
   right for both an open-loop right-half-plane pole and true positive
   feedback (tests in tests/test_measure.py); the group's return is the
   cell-weighted mean of its nodes' common mode.
2. **The operating point failed at slow with a 1 GH / 1 F loop break**
   (stab_gm_cm, code 0, gmin and source stepping failed). Fix: each cut sense
   pin takes its node's voltage through a buffer and a 1e6 s low-pass plus
   the probe, so the operating point is the ladder's own.
3. **The noise shares summed to more than the total.** ngspice lists, for
   each OSDI device, its integral and then each of its noise sources under
   the device's name plus a suffix; summing all double-counted. Fix: only
   the device lines are summed, and the bench checks that the shares add to
   the total within 2 %.
4. **The input stage's stability benches had a stale load**: a 0.3 pF
   placeholder a side, while the second cut of nl_gm has 3.09 pF at each
   input and the ladder puts two of them on each output. Fix: the benches
   simulate the whole nl_top in the receiver's fixture; the margin reads
   127 deg at tt (141 with the placeholder).
5. **ngspice vectors vanish with a new analysis**: a figure measured in a
   transient is kept as a string before .op or .ac (offset, op_margins).
6. **The input stage's loop break named devices** (design review R2-6):
   `alter` on xrgx, xrgy and xrcg names nothing in an extracted netlist,
   which is flat and renumbered. Fix: the benches rewrite, in a copy of the
   netlist they simulate, the rppd found between the feedback node and the
   gate (tested on a made-up netlist), and probe only labelled nets.

7. **gm_cell's transient stopped at slow on 1.32 V** ('timestep too small',
   third cut of nl_gm). XNZ and XCM close their own CMFB loops with
   nothing on the outputs but the cells' own capacitance; so loaded, the
   loop rings at about 1.7 MHz (XCM alone, a transient at slow, 1.32 V;
   the second cut rang there too). Fix: the ladder's 10 pF common-mode
   capacitor a side on both, as on every ladder node; the noise figure is
   unchanged (74.9 nV/rtHz).
8. **make synth refused the gm_cell figures** once gm_rout carried `at`:
   `signoff sim` then prints the supply crossings' lines first, and
   model/cell_params.py read only the first line. Fix: it reads the line
   of the corner itself.
9. **The whole circuit's benches five times slower on the extracted input
   stage** (ac at tt: 348 s against 67 s on the schematic, one run alone).
   Cause, from ngspice's own timings: the matrix factorisation, 40 s
   against 1.3 s, filled in by the stage's thousand coupling capacitors;
   and the operating point needed 60 % more iterations. Fix: KLU (factor
   1.7 s, the same response to 1e-6 dB) for every deck that runs no
   .noise: 111 s.
10. **KLU's operating point failed** at slow on input_loop and at tt on ac
   (code 6), in the clean-clone CI run, where the deck then ran on the
   default solver and took 11 minutes. Cause: 169 nets of the extracted
   stage that only capacitors touch (its resistors' poly bodies, as Magic
   extracts them) have no DC path. Fix: rshunt, 1 TOhm from every node to
   ground, with KLU (all eight codes converged; the response within
   0.007 dB of the default solver's); a deck whose operating point still
   fails on KLU runs again on the default solver and says so.
11. **An operating point from ngspice's transient fallback passed as
   good** (found with nl_gm's third cut: the ac bench at slow printed
   -136.8 dB, a dead bias): after gmin and source stepping fail, ngspice
   settles a transient, which can leave the beta multiplier in its zero
   state. Such a point fails the gain, loop-gain and noise rows, and the
   transient benches check the bias; failing every deck that used the
   fallback (tried) failed op_margins at ss / -20 C / 1.32 V in the
   crossings run, a bench whose own check compares the operating point's
   bias with the settled transient's. Fix: a bench says when the fallback
   was used; a failed operating point fails the deck. (Superseded by 12:
   a deck that uses the fallback now fails.)
12. **No operating point at slow with the extracted input stage.** With
    nl_input's layout key in nesbit.toml, the whole circuit's .op at slow
    failed: Newton, dynamic and true gmin stepping and source stepping fail
    (about 40 s) on KLU and on the default solver, with and without the
    1 TOhm shunt, with the extracted capacitors or junction areas removed,
    and with more iterations or steps. Two causes were behind the "supply at
    0 V": ngspice's transient fallback runs only 10 us, and evaluates each
    source's time function, and the fixture's supply is a ramp from 0 V
    (ac read -137 dB). With DC sources the fallback settled at 10 us far
    from the operating point (vcm 0.35 V against 0.57 V, outputs 0.06 V);
    ngspice's ramped fallback (optran, 1 ms) reached it but took 85 s an
    .op and stopped with 'timestep too small' at larger steps. Fix
    (benches/run.py, power_up): every bench powers the circuit up first
    (the fixture's ramps, ramp=1, 1 ms) and every deck that finds an
    operating point takes the end of that run as .nodeset, with DC sources
    (ramp=0); Newton then converges in a few iterations (5 s). A deck that
    falls back to ngspice's transient fails. Newton did not follow the
    trim banks' switch nodes from one code's state to another's (codes 4
    and 5 from code 3's nodesets took 64 s and then fell back at slow; codes
    0 and 1 fell back at ss, -20 C, 1.32 V, the crossings run), so a sweep
    powers up at codes 0 and 7 and gives each code a deck and a nodeset of
    its own, each switch node from the power-up with its bit's state
    (benches/run.py, nodeset); op_margins' test mode and the testpath
    bench's states have power-ups of their own (Newton from the normal
    mode's nodesets fell back). A 0.3 ms power-up was too short (gmin
    stepping, about 66 s a code). Extracted, slow: ac 19.98 dB,
    noise 2.00 uVrms from .noise, op_margins 0.034 V at 1.14 V.
13. **The skew bench's .op in the bias's zero state** (clean-clone CI run of
    80e01ac): at ss MOS with bcs passives, -20 C, 1.14 V, after nl_gm's
    third cut, op_margins' .op read ibn -0.001 V against 0.464 V in its
    settled transient, and its own check refused it. Fix: the .nodeset from
    the power-up (12); op_margins now checks the bias in each mode's
    operating point. The skew bench at tt (schematic): ssbcs least margin
    0.0150 V (the input stage), ffwcs 0.0700 V; gm r_out 105 / 84 MOhm.
14. **The shorted state's pad DC came from an .op** (short_pad_dc_mv in
    the testpath bench, guarded only by a check of the bias in that .op;
    found on reading the change). Fix: the short_dc bench takes it from a
    settled 1.5 ms transient with the short on, as the offset bench does.
15. **The testpath bench fell to ngspice's transient op at slow** with the
    extracted input stage (signoff sim, testpath, slow, on d6e8a61 with the
    offset transfer added): its one deck on the default solver stepped the
    test pins by `alter` (mux to the input stage, then the short on) from
    the open state's .nodeset; one of those operating points failed dynamic
    and true gmin and source stepping and ended in the transient op, which
    the bench refuses. Adding rshunt = 1 TOhm, or a .nodeset from a
    power-up at the picked code, did not help (the deck run alone). The
    offset transfer's deck met the same when it turned the short off from
    the shorted .nodeset (the main output read 6e-11 V, gain -114 dB). Fix:
    each state of the test pins is a deck of its own with the .nodeset of
    a power-up in that state; at slow the open, mux and shorted decks then
    converged by Newton.

16. **input_block voided on the extracted input stage**: its headroom
    section named nl_input's devices (n.xi.xmn1x and 21 more), which the
    extracted netlist renumbers: 44 ngspice errors at tt (`signoff sim
    signoff/nesbit.toml input_block --corner tt`), so any run of it was
    void while its other figures printed. Fix: nl_input's headroom is
    op_margins' (it reads the devices of the netlist simulated, dummies
    left out); input_block keeps gain, noise, current and offset, and adds
    what the Verilog-A model needs (noise at 1 and 8 kHz, the .dc transfer).

17. **op_margins read a diode of the extracted input stage as a saturated
    device 4.7 mV short** (the crossings run at ff MOS with wcs passives,
    85 C, 1.32 V, and the skew bench, on the extracted stage; the schematic
    read 0.070 V there): Magic wrote one finger of the diode XMNL as drain
    vss, gate and source vnl, and op_margins took a diode to be a device
    whose gate is its drain. Fix: a MOS whose gate is on either channel
    terminal is a diode (no schematic device has its gate on its source);
    the crossings record then reads 0.0697 V there.
18. **The blocker bench timed out at slow** (signoff's 30-minute limit for
    a command bench): five levels of a 4.5 ms transient from power-up,
    about 6 minutes each with the extracted input stage, and 17 minutes at
    40 mV, where the ladder's cells run far past their linear range. Fix:
    3 ms transients from the operating point (the tones start at 0, whole
    periods after 1 ms), levels by steps of sqrt(2), and patience = 2 in
    signoff/nesbit.toml; no row depends on the bench.

19. **The skew bench refused gm_cell in CI** (the clean-clone CI run of
    ed1352d, stopped): with nl_input's layout key, the skew bench's cells
    include the extracted input stage, and its guard against running a
    plain deck on a drawn cell read the whole cells netlist, which names
    nl_input. Fix: the guard reads the deck and the project files it
    includes, not the cells' netlist (gm_cell names no drawn cell).
20. **testctl_powerup could not open its compiled register in CI** (the
    same run: 'Unable to open input file' at tt and fast): ngspice
    lowercases the netlist, and the clean clone's folder had capitals.
    Fix: d_cosim gets the file's name in the run's folder, ngspice's
    working folder.
21. **The startup bench lost a flag figure in one mismatch sample** (slow,
    sample 5 of 10): it counted bias_ok's rises as mean times length of a
    0/1 vector, which came out just under 1, so its loop over the rises
    never ran and a figure named nothing. Fix: the count is rounded.
22. **A looser power-up let ngspice's step collapse at slow**
    (`signoff sim signoff/nesbit.toml offset --corner slow --samples 30`
    with the power-up at reltol 1e-3 and steps up to 10 us, to shorten CI;
    then ac at slow): "Timestep too small" near 0.42 ms ("trouble with
    node inp") in 26 of 30 samples and at code 0 of the nominal slow
    corner; at reltol 3e-4, in two of four samples. The same decks at the
    header's reltol 1e-4 ran through with steps up to 10 us as with 2 us.
    Fix: the power-up keeps reltol 1e-4 and takes steps up to 10 us (22 s
    at tt against about 50 s, its end within 7.4 uV); one whose step
    collapses all the same runs again with 2 us steps and says so.
23. **input_loop lost its operating point at slow in CI** (the clean-clone
    CI run of 03c7303: nl_input's configuration FAIL, input_loop and
    input_gain_match not measured at slow, so fault_layout could catch
    nothing): with nl_bias's new start-up and flag, Newton, gmin and source
    stepping on KLU all missed the block fixture's operating point and
    ngspice fell back to its transient op, which the benches refuse; a
    .nodeset from a power-up did not help on KLU, and the default solver
    converged from it. Fix: a KLU deck whose operating point falls back to
    the transient op runs again on the default solver, as one whose
    operating point fails already did, and input_loop starts each fixture
    from its own 1 ms power-up; input_loop reads 83.5 / 90.4 / 75.1 deg at
    tt / slow / fast, as before.
24. **The threshold bench printed its figures twice.** Its measures were
    named vdd_rise and vdd_fall, like the figures it echoes, and ngspice
    prints every measure as `name = value`. `signoff sim` with 10 samples at
    fast (bca66a0 with the new bench) then judged neither row ("printed 2 times, and a statistic needs
    one value a sample"). Fix: the measures are named vrise and vfall.
25. **The threshold bench lost a sample at bias_ok's fall.** With steps of
    up to 2 us (2.5 s a run against 3.3 s), tt sample 7 stopped with
    "Timestep too small" at 1.859 ms, as qb rose and MHY let go of RH
    (`signoff sim` with 10 samples at tt, commit 5d0bfe6). Fix: steps of at
    most 1 us; the 30 samples of that draw and 20 of another (`--seed 2`,
    tt and fast) then ran through, with the same thresholds within 1 mV.
26. **Another state of the test pins from the power-up's nodeset.** With
    the benches split into files and one power-up a bench, a deck with
    other test pins first took the power-up's end less the test path's
    nodes. op_margins' test-mode operating point at tt, 1.14 V then failed
    on KLU and on the default solver (dynamic and true gmin stepping and
    source stepping failed, about 5 minutes), as note 12 found with the
    whole normal-mode nodeset, and testpath's sel1 state needed dynamic
    gmin stepping (46 s); the shorted state's .noise deck, on the default
    solver, took 173 s (`signoff sim` at tt of the first cut). Fix
    (benches/circuit.py, switch_pins): such a state is reached from the
    power-up's operating point by a 30 us transient that steps the pins
    at 1 us, and its end is that state's nodeset. op_margins' test-mode
    operating point and testpath's states then converge at once; the
    switch takes 12 s at tt, and testpath runs in 134 s against 173 s for
    its one noise deck before (figures as in the CI run of f34b4bf).
27. **The trim codes from one power-up.** The sweep had powered up at
    codes 0 and 7 and run a deck a code (note 12). One deck now steps the
    trim drivers by `alter` through codes 0 to 7, each .ac from the code-0
    power-up's end less the banks' bit inverters and the trim pins (their
    switch nodes sit within 2.2 mV of the node in either state at tt). At
    tt each code's operating point took 29 Newton iterations, the eight
    responses agreed with the per-code decks within 6e-5 dB, and ac took
    80 s against 149 s. Where an operating point fails in that deck, the
    sweep runs each code on its own from a power-up of its own.
28. **func with longer steps damped the adjacent tone.** With gear and
    steps up to 1 us the 25 kHz tone read -79.28 dBc at tt against
    -77.5 dBc with 0.5 us steps (the CI run of f34b4bf): gear's numerical
    damping at 40 points a period. Fix: trapezoidal steps up to 1 us read
    -77.50 / -72.62 dBc at tt / slow (gain 20.046 / 19.902 dB), as gear at
    0.5 us did, in 146 s of transient against about 360 s.
29. **A looser power-up with a slower ramp collapsed at slow.** At reltol
    3e-4 with a 100 us supply ramp the step collapsed at slow at 23 us
    ("trouble with node inp"); with the fixture's 10 us ramp reltol 3e-4
    ran through at tt, slow and fast in 1623 / 1973 / 1266 iterations
    against 2190 / 2736 at 1e-4 (tt / slow; scratch decks of the whole
    circuit at code 0). The power-up tries reltol 3e-4 first, since it
    only starts Newton, and the header's 1e-4 where the step collapses
    (note 22 saw 3e-4 collapse in two of four samples at slow).
30. **A power-up of the pair that did not end, and an error that hid it.**
    In `make mismatch` on 7adac8a, fast sample 6 of the iq bench ran its
    first power-up try (reltol 3e-4, steps up to 10 us) for 32 CPU-minutes
    without ending, where the other 89 samples took a few minutes for the
    whole bench. The run was ended by hand, and the bench then stopped
    with "No such file iq_pick.log": sweep_codes built its deck, and so
    reached the power-up, inside the try that reads its own log for a
    failed operating point, so the power-up's error was reported as a
    missing file. Fix: the sweep builds its deck before that try, so a
    failed power-up reports itself. The record holds 29 of 30 samples at
    fast for the pair, with that sample's error. Open: a power-up that runs
    on with ever smaller steps has no limit of its own; ngspice counts no
    total of time points, so only the bench's time-out ends it.

## nl_testctl

1. **The register never moved inside ngspice.** In the first d_cosim probe
   (a small deck of sources and bridges, no circuit) the wrapper read its
   input vector as pins[0] = the first node of the instance; d_cosim hands
   the first node over as the most significant bit (a $display of the
   vector in the probe run), so tck arrived on bias_ok's bit and the
   register stayed in reset: test_en never rose after the pattern. Fix: the
   wrapper unpacks {tck, trst_n, tdi, tld, bias_ok} = pins, first node
   first, and the same for its outputs.
2. **The power-up began powered.** The fixture's ramped sources carry their
   final values as dc, and ngspice takes the dc value for the operating
   point at t = 0 ("dc value used for op instead of transient time=0
   value"), then steps the supply to 0 V at the first time point. The
   register in d_cosim would have met bias_ok high at its first instant.
   Fix: the fixture's power-up sources (ramp=1) have dc 0 V, so every
   power-up run starts unpowered (first in the testctl_powerup deck, by
   alter; then in benches/fixture.inc for every bench; power.sp reads the
   supply's settled value instead of its dc).
3. **bias_ok follows the supply during a 10 us ramp** (mended in nl_bias,
   nl_bias 3 above). In the testctl_powerup deck at tt (a probe copy that
   saved nl_bias's sd), sd stayed below 0.23 V all through the ramp, so
   bias_ok, its inverse, followed vdd from about 2.5 us on and crossed
   vdd/2 at 5.0 us, when ibn stood at 0.047 V against 0.433 V at the end of
   the ramp. At slow (testctl_powerup) bias_ok rose with the supply at
   5.05 us, fell again about 0.5 us later, and rose for good at 8.06 us
   with ibn at 27 % of its settled value. Cause, as the runs show it: MPU,
   sized to leak tens of nA, charges sd no faster than the supply rises,
   and MND pulls sd down once IREF flows, so at tt sd never reaches the
   inverter's threshold. nl_testctl then leaves reset when the supply, not
   the bias, is up; test_en stays low all the same, since only the
   tester's pattern sets it. A flag that reads IREF itself would make
   bias_ok mean what its name says; the bench prints bias_ok_rises and
   ibn_at_ok (ibn when bias_ok rises for good, over its settled value).

## Layout of nl_input

Met while drawing it (layout/nl_input.py; each found by KLayout's DRC, by
LVS, or by the script's own check of touching nets):

1. `pya.DTrans(x, y)` with two plain numbers reads them as rotation and
   mirror codes: probe cells came out rotated. Fix: `DTrans(DVector(x, y))`.
2. Via pads of 0.29 um failed M1.d (minimum area). Fix: 0.40 um pads.
3. Tap strips turned by 90 deg ran to negative x. Fix: placed at x1 plus
   their length.
4. An nSD box added over rhigh broke Rhi.b (282 errors): the kit's PCells
   already draw EXTBlock and nSD. Fix: the script only checks they are there.
5. LU.a: the 20 um PMOS cascode fingers lay more than 20 um from an n-well
   tap. Fix: a tap strip above that row.
6. Off the 5 nm grid: segment lengths rounded to 1 nm, bus heights from a
   division. Fix: lengths to 10 nm, every coordinate snapped to 5 nm.
7. A dummy PMOS gate left open (LVS: 11 PMOS against 10): only a Via1
   where a stub of the gate's net crossed the gate bar. Fix: the bar
   reaches the stub, with a Via2.
8. Capacitor links moved inward left rails short of them (14 nets open in
   LVS). Fix: each rail spans from its stubs to its link.
9. The 4 um sink fingers could not carry five source/drain buses. Fix: the
   dummies in clusters of their own.
10. outp-outn 77 fF and gx-gy 36 fF of coupling in the first cut: links and
    rails sat side by side in alphabetical order. Fix: a quiet net or an
    empty track beside each net of the loop (17 and 9 fF).
11. The planted layout fault first tried, outp's rails and link beside
    g1x's (21 fF, DRC and LVS pass), moved input_loop's margin only from
    75.2 to 74.5 deg at fast (extracted): about 200 fF of output-to-gate
    coupling a side would be needed (schematic with added capacitors), ten
    times what a wire run gives here. The fault planted is a resistor
    length slip that LVS lets through, caught by input_gain_match.
12. Rin was not drawn as a common centroid, and RSX and RSY had no dummies
    (design review R3-3). RINP and RINN were one segment each, side by side,
    with a single dummy of Rf's length beside RINP, while the script's notes
    called Rin and Rf interdigitated with end dummies. RSX and RSY sat bare
    at the row's end. No DC flows in Rin today, but the offset DAC will put
    DC through Rf and Rin, so their matching starts to count. Fix: each Rin
    is cut into two straight segments of 22.97 um (the resistance of the
    46.2 um PCell, which LVS merges back) and drawn ABBA between two dummies
    of that length, Rf's ABBA x 5 group gets a dummy of its own length at
    each end, and an rhigh serpentine of RSX's size stands on each side of
    RSX and RSY. The cell grew from 227.9 x 389.7 um (88,824 um²) to
    259.6 x 385.7 um (100,123 um²). On this layout `signoff run
    signoff/nl_input.toml` ends SIGNOFF PASS: input_loop 83.52 / 90.45 /
    75.06 deg and input_gain_match 0.0016 / 0.0014 / 0.0018 dB at tt /
    slow / fast (extracted), fault_layout caught at -0.300 dB (slow).
13. The new serpentine dummy came out with one head open (LVS: 13 rhigh
    against 12, a net with one rhigh end). A resistor row drew each Metal2
    bus from the first head of its net to the last in the order of the
    PCell's Metal1, and the two heads of a serpentine, at the same height,
    could come in either order. Fix: every bus runs from the leftmost head
    of its net to the rightmost.

## nl_chan / nl_iq

1. **A parked test path drew 5.7 uA from the shared tbias.** In the pair,
   nl_bias biases tbias while either channel's path is on, and both
   nl_testpath copies of the tbias master hang on it. With channel I on and
   Q parked, Q's copy xmc0 carried 2.56 uA and its local mirror xmnm pulled
   3.14 uA through the park device xmpkb, which also lifted pb 40 mV off
   vdd. The supply read 1320.5 uA (scratch deck of nl_iq at tt in the
   fixture's style, schematic with the extracted input stage, cells of
   3e1cc0f). Fix: a switch xmc0s (NMOS 4u/0.5u, gate en) in the copy's
   drain. Q's copy then carries 0.7 nA and its mirror 2.2 nA, and the
   supply reads 1314.8 uA. The switch drops 1.6 mV at IREF in the active
   path, and nl_top's testpath bench reads rel_gain_db -1.6780 / -1.7257 /
   -1.6787 dB at tt / slow / fast against -1.6781 / -1.7257 / -1.6791 dB
   without it, with short_rel_db unchanged (`signoff sim`, schematic, on
   71f7c92 and on this branch after merging it).
2. **The pair's code pick read channel Q's crosstalk as its response.** The
   first pair fixture drove channel Q's source with ac 0, and the pick took
   the mean of both channels' outputs in dB, so half of it was Q's output at
   about -94 dB. The -3 dB table came out shifted (code 0 at 23.6 kHz, code
   3 at 9.985 kHz) and the pick landed on code 3 only by chance (iq bench at
   tt, nominal, on the uncommitted tree that 83387f5 mended). Fix: the
   fixture drives both channels from their own EMF in every .ac, and a
   bench turns one source off where it needs one channel alone. The table
   now reads 18.151 kHz at code 0 and 8.392 kHz at code 3, against nl_top's
   18.368 and 8.465 kHz on the ac bench's finer grid.
3. **The pair's 1 ms ramp stopped at bias_ok's rise.** iq_startup first
   ran its second ramp by altering the supply's and common mode's pwl, and
   read IREF from startup.sp's copy of the ibn master, its drain held at
   v(ibn) by a VCVS. At slow and fast the transient stopped with Timestep
   too small at 0.809 and 0.791 ms, where the supply crosses bias_ok's
   rising threshold (`signoff sim`, schematic). The same pair ramped in
   1 ms by the fixture's own pwl ran through at slow and fast (scratch
   decks). Reading IREF from the master resistor's drop mended slow only,
   and rebuilding the ramp with alterparam tramp=1m and reset mended both.
   Fix: both. The bench now reads IREF 1.4406 / 4.8615 uA and one rise at
   slow / fast.
4. **The channels' gains do not match to the pair's rows.** iq with 10
   samples at tt (schematic, `signoff sim`, on 83387f5) read G_I - G_Q
   mean +/- 3 sigma at 0.49 dB at 2 kHz and 0.68 dB at 7 kHz, against
   0.2 and 0.3 dB; the phase row (2.89 deg against 3) and the crosstalk
   row (-145 dB against -60) hold. Each channel's gain spreads by
   0.12 to 0.15 dB sigma, and the ladder's passband gain is a product of
   cell Gu ratios. nl_gm's Gu is set by its degeneration XRD, rhigh
   w=1u l=25.5u, whose kit mismatch is 1.09 % sigma (40 instances in one
   scratch deck); 30 cells in one deck gave Gu 0.85 % sigma (0.75 % with
   resistor mismatch alone, 0.06 % with MOS mismatch alone). With XRD
   at w=4u l=109u (the same nominal Gu, 19.809 uS) the cells gave 0.24 %,
   and iq on a patched copy met all four rows: 0.174 dB, 0.238 dB,
   0.99 deg and -145.6 dB. Open: that copy's gm_cell bench lost its
   operating point at tt and 1.32 V, and the change reaches every locked
   row through nl_gm, so it was not made on the pair's branch. Mend
   (nl_gm 19): XRD 6 um wide and 164.6 um long, the same Gu; gm_cell meets
   every row at every corner and at 1.14 and 1.32 V, and iq with 10
   samples at tt reads 0.152 dB at 2 kHz, 0.201 dB at 7 kHz, 0.83 deg and
   -145.6 dB at 3 sigma (`signoff sim` of commit 7960777 with the pair's
   cells).

## Model

1. **The input stage's tanh compressed 20 % early.** A least-squares tanh
   over the whole .dc transfer of input_block (-150 to 150 mV of EMF)
   gave vlin 1.26 V at tt: the stage clips hard at 0.97-0.99 V, and the
   flat beyond pulled the tanh down, so it compressed 1 dB at 75 mV of EMF
   where the stage does at 93 mV. Fitting below 95 % of the limit gave
   1.62 V at tt but 2.07 V at slow, with no rule for where to stop. Fix:
   the tanh is set to compress 1 dB where the stage's own transfer does
   (vlin 1.58 V at tt); beyond that point the model's output goes on
   rising past the stage's hard limit, which the compression record says.
