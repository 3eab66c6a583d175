Review table
============

The project's own record of each fault found in the plan and in the landed
circuit: the ten findings of the design review of the architecture (DR-1 to
DR-10), the three cases of the second review of the plan, R2-1 to R2-10,
R3-1 to R3-15 and PU-1.
Each names the fix in this design, the run or row that guards it, and what
that run shows now. Figures of the first two tables are from the whole
``signoff run signoff/nesbit.toml`` of commit eb20c70, run by .ci/run on a
clean clone (values in build/signoff/nesbit/spec/values.csv and each
bench's command.log), on the blocks' schematics with estimated wire loads,
at tt / slow / fast unless a corner is named; noise figures come from
.noise.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - finding
     - fix here
     - guarded by
     - shows now
   * - DR-1
     - the input stage's loop gain T ≈ gm1·(Rin + 1 kOhm) is only about 10, so Rf/(Rin+1k) = 10 gives 19 dB
     - Rf/(Rin + 1k) ≈ 11.35 (Rin 6 kOhm, Rf 80 kOhm) from the simulated gm1 and the ladder's DC loss (synth.py: -0.094 dB)
     - gain row; own row loop_gain_input (stab_input's T at 2 kHz ≥ 8)
     - T at 2 kHz 10.49 / 8.40 / 13.30; gain 20.09 / 19.98 / 20.11 dB. T moves 0.80-1.27 over corners, more than the 0.93-1.16 the review expected (gm1 follows 1/R_rhigh)
   * - DR-2
     - one two-terminal bank per bridge capacitor halves the bridge and moves the zeros to 23.6/36.6 kHz
     - nine banks: the bridges C2 and C4 are matched p-p and n-n pairs of twice the value a side (XC2P/XC2N, XC4P/XC4N), written by synth.py per side
     - ac prints both notches; atten row; own row notch_adjacent (upper zero 23-29 kHz)
     - notches 16.86 and 25.90 kHz at tt (prototype 16.74, 25.90); upper 23.84 slow, 27.76 fast; atten 59.7 / 59.8 / 59.6 dB
   * - DR-3
     - the CMFB senses inside the cell, so no bench can break its loop in place; VL2, VL4 have almost no CM capacitance
     - sense pins cmsp/cmsn on nl_gm, tied to the outputs in nl_ladder; 10 pF of cap_cmim from every node side to vss (a finding of this landing: about 20 deg without them)
     - stab_gm_cm row (all sense pins of a group broken by one probe, groups {V1,V3,V5}, {VL2}, {VL4}, trim codes 0 and 7); the same bench's CM current step in a transient
     - worst group 62.8 / 67.9 / 55.6 deg (nl_gm's third cut: wider sinks, failures nl_gm 15); step overshoot at most 17.6 % (fast, VL4), 1.5 % slow, 7.0 % tt
   * - DR-4
     - short-channel trim switches at vdd/2 on 1.14 V leave no overdrive; tens of kOhm in series with Cu droop the passband
     - long-channel transmission gates (l = 1u) sized from the unit they switch for R_on ≤ 1/(300·ω_p·C_unit) at slow; R_on in synth.py's model
     - ripple and gain rows at slow; own row trim_ron (capbank bench)
     - R_on of the bench's largest unit 230 Ohm at slow against 624; ripple 0.270 / 0.273 / 0.257 dB
   * - DR-5
     - one cascode bias for nl_input and nl_gm has no window at slow or fast
     - every block makes its own cascode biases from the ibn/ibp buses, referenced to its own stack (Interfaces between the blocks)
     - own row margins (op_margins, every corner)
     - least Vds - Vdsat at 1.14 / 1.32 V: 0.043 / 0.055 (tt), 0.037 / 0.051 (slow), 0.027 / 0.053 V (fast)
   * - DR-6
     - currents follow the rhigh bias, 3x from slow to fast, so rppd degeneration drops grow to 0.5-1 V at fast
     - weak-inversion bias, IREF ∝ T/R_rhigh (1.44 / 2.49 / 4.87 uA), every degeneration in rhigh so I·R ∝ T
     - op_margins at slow and fast; func and thd rows at fast
     - margins as DR-5; func 20.08 dB and -67.1 dBc at fast; THD -60.9 dBc at fast
   * - DR-7
     - nl_testctl reaches normal mode only through trst_n: the receiver can power up deaf
     - weak pull-downs on test_* in nl_testpath (an open pin is normal mode); bias_ok brought out of nl_top for nl_testctl's reset
     - func bench with test pins open; testctl_powerup (the whole circuit powered up from 0 V with nl_testctl in ngspice through d_cosim, trst_n high, bias_ok from nl_top), rows testctl_en_before_ok, testctl_en_normal, testctl_release, testctl_gain; logic_reset; the logic fault (reset without bias_ok); startup_ok_ibn and startup_ok_rises (bias_ok against ibn in the startup bench's ramps)
     - func with pins open: 20.04 / 19.90 / 20.08 dB, adjacent -77.9 / -72.8 / -67.1 dBc. testctl_powerup (``signoff sim`` of commit 150c39c at each corner, input stage extracted): most of v(test_en)/vdd before bias_ok rises 2.4e-6 / 2.5e-6 / 2.7e-6, though the tester loads 1, 1, 1 then; 1.00 after one pattern once bias_ok is high; wanted tone 20.09 / 19.98 / 20.11 dB in normal mode. With the logic fault patched in (tt) the early pattern sets test_en (1.00 x vdd before bias_ok) and the wanted tone reads -4.1 dB
   * - DR-8
     - the block noise caps summed to 3.9 uV, over the stretch row with DR-1
     - budgets input stage ≤ 2.5 uV, ladder ≤ 2.0 uV
     - noise row; the noise bench prints each block's share; own rows noise_input_share, noise_ladder_share
     - total 2.00 / 2.00 / 2.05 uVrms; input stage 1.59, ladder 1.12, source 0.48, bias and test path under 1 nV at tt
   * - DR-9
     - at Gu = 10 uS the cell's current sources give about 140 nV/rtHz; cutting current costs THD and offset
     - Gu = 20 uS at about 37 uA a cell; tails with twice the first cut's rhigh degeneration (third cut, failures nl_gm 13); fold sources W/L 440 over 0.136 V of rhigh degeneration, four times the third cut's area, for the noise with ff MOS and wcs passives at 85 C (fourth cut, failures nl_gm 18)
     - noise and thd rows; own rows gm_noise and gm_hd3 (gm_cell bench: HD3 at 300 mVpp, the largest internal swing), skew_gm_noise_ffwcs (the skew bench)
     - fourth cut (``signoff sim`` of gm_cell and skew on its branch, commit 47ed0d5): cell 67.3 / 70.9 / 62.5 nV/rtHz against 80, and 76.7 with ff MOS and wcs passives (the third cut read 72.1 / 75.2 / 68.1 and 81.95 there); third cut: cell HD3 -54.5 / -50.8 / -58.4 dBc; whole THD -54.4 / -48.7 / -60.9 dBc
   * - DR-10
     - V1 carries four cell outputs: their g_o breaks the rule, and four proportional CMFBs share a node with no CM capacitance
     - each cell ≥ 40 MOhm differential; V1's group is in stab_gm_cm's worst case
     - own row gm_rout (gm_cell bench); stab_gm_cm
     - r_out at 1.14 / 1.32 V: 102 / 108 (tt), 183 / 192 (slow), 46.7 / 52.2 MOhm (fast); the synthesis fits with the simulated r_out


Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1

   * - case
     - finding
     - held?
     - what was done
     - shows now
   * - 1
     - bias_ok cannot reach nl_testctl: the test register has no power-on reset
     - held for the plan
     - bias_ok is an output port of nl_top (after the architecture's fourteen); nl_testctl (rtl/nl_testctl.sv) resets while trst_n or bias_ok is low and leaves reset through a two-stage synchroniser on tck; the power-up run with trst_n high is the testctl_powerup bench
     - logic_reset 0 unknown outputs (trst_n high with bias_ok rising; trst_n pulsed); testctl_powerup as DR-7 (``signoff sim`` of commit 150c39c). bias_ok first followed the supply early in a 10 us ramp (ibn at 11 / 27 / 79 % of its settled value when it rose; failure notes, nl_testctl 3); with nl_bias's flag redesigned (failure notes, nl_bias 3) testctl_powerup (``signoff sim`` of the circuit of commit e6003c5, input stage extracted) sees it rise once, at 11.16 / 17.51 / 9.79 us, with ibn at 1.003 / 1.000 / 1.001, and the startup bench's own rows read startup_ok_ibn 0.959 / 0.970 / 0.958 (at least 0.9, ramps of 1 us, 1 ms and 10 us) and startup_ok_rises 1
   * - 2
     - the telescopic nl_gm's NMOS cascode has no headroom at fast
     - held: a one-cell run at fast with the output at vcm - 0.08 V gave the best-biased cascode -0.070 V of Vds - Vdsat and 0.59 MOhm single-ended (-0.023 V at tt)
     - nl_gm folds the pair into rhigh-degenerated PMOS sources, the output between P and N cascodes; the stack is judged at every corner
     - op_margins as DR-5; r_out ≥ 46.7 MOhm at every corner and supply
   * - 3
     - the test procedure is not planned, and no bench simulates the shorted-input state
     - held
     - the testpath bench now also runs the shorted state (test_short high): the short's rejection of the source signal at the pads and the pads' output noise (.noise), guarded by the own row short_works (≤ -20 dB); the procedure itself, with the case's rules, stands in signoff/pending (test_procedure)
     - short -24.2 / -20.8 / -26.3 dB; the pads' output noise in the shorted state 19.3 / 18.6 / 20.1 uVrms, 1-8 kHz, from .noise

Review of the first landed circuit, and of the plan for the drawn core
----------------------------------------------------------------------

R2-1 to R2-10. Figures are from the ``.ci/run`` of commit eb20c70 on a clean
clone (``signoff run`` of signoff/nesbit.toml, whole circuit on the blocks'
schematics, and of signoff/nl_input.toml, the input stage extracted from its
layout), at tt / slow / fast unless said, or from the run a row names. Since
then the whole circuit runs with the input stage extracted (its layout key in
signoff/nesbit.toml; every operating point from a power-up, failure notes,
Benches 12); the rows below that name the extracted whole circuit quote
``signoff sim`` runs or the CI run of ed1352d (stopped after its benches had
run); the clean-clone CI runs of 648d8bc and f34b4bf (1687 s) end SIGNOFF
PASS on both configurations with it, and README's table comes from the
second. R2-7 to R2-9 are
built (the test procedure and the test-control logic); the procedure's
limits come from the mismatch record of commit 7adac8a (doc/test_procedure.md).

.. list-table::
   :header-rows: 1

   * - id
     - finding
     - fix here
     - guarded by
     - shows now
   * - R2-1
     - stab_input and stab_input_cm combined the injections with Ti = -iy/(1-iy): the locked 60 deg row was missed at fast (55 deg, printed as 131)
     - one combination, ``measure.double_injection`` (Ti = +iy/ix), used by every loop bench and tested on loops of known T (closed form, and the benches' own probe code in ngspice on an ideal loop of T = 5); nl_input re-compensated: CF 2 x 216 fF a side flattens the feedback divider past fu
     - stab_input, stab_input_cm rows; input_loop row on the drawn block; tests/test_loop.py
     - stab_input 87.9 / 95.1 / 78.9 deg (schematic; 64.4 / 54.9 at tt / fast before CF was changed, with the mended sign); stab_input_cm 87.9 / 93.8 / 81.5 deg; input_loop on the extracted block 83.5 / 90.4 / 75.0 deg; the loop tests pass
   * - R2-2
     - at ff / 85 C / 1.14 V the rail-referenced cascode biases left nl_gm at -0.071 V (gm_cell) and -0.048 V, nl_input at -0.039 V
     - nl_gm: cascode gates from vcm (N gate vcm less a unit rhigh drop, P gate built from it), output stacks 4x wider, CMFB mirror W/L 8; nl_input: its stacks run from a rail to an output that its CMFB holds at vcm, so the replicas split the room evenly at that crossing, and the vpc replica's sink is a local undegenerated mirror (Interfaces between the blocks)
     - own rows margins, gm_margin and gm_rout at 1.14 and 1.32 V at every corner; the crossings record
     - margins at 1.14 / 1.32 V: tt 0.043 / 0.055, slow 0.037 / 0.051, fast 0.027 / 0.053 V; gm_margin fast 0.021 / 0.033 V; gm_rout at least 46.7 MOhm (fast, 1.14 V); margins_matched 0.039 to 0.048 V over 10 samples at tt. The crossings record is not written yet (signoff/pending, crossings_record)
   * - R2-3
     - the 20 dB input stage passes the adjacent channel at full level: desensitisation by a blocker
     - the blocker bench: a 1 mV wanted tone at 2 kHz and a 25 kHz tone (peak EMF of the 2 kOhm source) raised by steps of sqrt(2) until the wanted tone falls 1 dB, interpolated; ``make blocker`` records it at tt, slow and fast
     - no row (a recorded figure of the datasheet, as the review asks): doc/blocker.md
     - 1 dB of desensitisation at 24.9 / 22.2 / 33.0 mV peak of the 25 kHz tone's EMF at tt / slow / fast, at codes 3 / 1 / 6 (the record of commit 7adac8a, transients, input stage extracted; the review's hand estimate was about 20 mV at slow). The fall jumps from 0.2 to 2.4 dB between 20 and 28 mV at tt (0.5 to 5.3 at slow), where the ladder's first cells leave their linear range, so the interpolated level is known only to lie between those two levels
   * - R2-4
     - every bench picks its code at its own temperature; the part is trimmed once at 27 C
     - fixed_trim bench: the code picked at 27 C in the corner's process and supply, the response judged at the corner's temperature; notch_adjacent says it is a figure of the corner's own pick
     - own rows fixed_trim_gain, fixed_trim_ripple, fixed_trim_atten at every corner
     - every corner's pick at 27 C is its own-temperature pick on this circuit (3 / 1 / 7), so fixed_trim reads as ac: gain 20.09 / 19.98 / 20.11 dB, ripple 0.270 / 0.273 / 0.257 dB, attenuation 59.7 / 59.8 / 59.6 dB. At fast, 27 C lies between codes 6 (9.62 kHz) and 7 (8.75 kHz) and the rule takes 7, not the review's 6
   * - R2-5
     - a comment spoke of who trims the gain; make check left signoff/wip_*.toml out; the review table was not where the specification names it
     - the comment speaks of the design; every configuration in signoff/ runs; the table is this one, reStructuredText, in the project's one documents folder
     - reading
     - done (read in the sources)
   * - R2-6
     - stab_input and stab_input_cm broke their loops by ``alter`` on device names, which an extracted, renumbered netlist does not have; op_margins would count a layout's dummies
     - the benches rewrite, in a copy of the netlist they simulate, the rppd found between the feedback node and the gate (gx-g1x, gy-g1y, cms-cmg); gx, gy, g1x, g1y, cms, cmg are labelled on metal in the layout's top cell; op_margins reads the devices of the netlist it simulates and leaves out those whose drain is their source
     - stab_input, stab_input_cm, input_loop and margins rows with the layout key set; a test of the break on a made-up netlist
     - input_loop's break is made in the extracted netlist at every corner (83.5 / 90.4 / 75.0 deg); the layout's top cell carries the fifteen labels (tests/test_layout.py); the break test passes; stab_input and stab_input_cm now break the loop in the whole circuit's extracted stage (stab_input 83.5 / 90.4 / 75.0 deg, stab_input_cm 89.2 / 95.5 / 82.4 deg, the CI run of ed1352d). op_margins also leaves out diodes whose gate is on either channel terminal: Magic wrote one finger of XMNL with drain and source swapped, which read as a saturated device 4.7 mV short (failure notes, Benches 17) stab_input and stab_input_cm run on the schematic while the whole circuit stays there (extracted_whole_circuit); at tt and fast they ran on the extracted stage too, 83.6 / 75.2 deg (signoff sim, before that row was listed)
   * - R2-7
     - the test procedure would refer the pad offset by the source signal's leak through the short
     - the testpath bench prints the shorted state's offset transfer (short_offset_gain: a DC source in series with one input gate, pad DC over the input-referred offset it makes); testproc/nesbit_testproc.py refers the pad offset by it, with a guard band from the mismatch record's spread of the pad DC that the input offset does not explain (doc/test_procedure.md)
     - tests/test_procedure.py (case 3 in both orders of the pads, on the hand-written table and at every corner of the committed one)
     - short_offset_gain 9.62 / 9.33 / 9.77 (signoff sim of 000520b, input stage extracted); guard 7.33 / 1.64 / 1.63 mV from the mismatch record (30 seeds, 7adac8a); pad offset limit 31.17 / 35.67 / 37.45 mV; case 3 fails at every corner
   * - R2-8
     - upper-only limits pass dead parts
     - a lower noise limit (half the least simulated pad noise), a window of 0.1 V on each pad's simulated DC, and a failure for any missing or non-finite reading
     - tests/test_procedure.py: (0 mV, 2 uV) and (NaN, NaN) fail, and a missing reading, a pad out of its window
     - the tests pass on a hand-written table and the committed one; pad DC 0.944 / 0.977 / 0.935 V and pad noise 19.2 / 18.3 / 19.8 uVrms simulated (000520b, .noise); lower noise limits 9.43 / 8.08 / 9.70 uV, upper 56.94 / 55.19 / 58.12 uV
   * - R2-9
     - d_cosim drives 0 V for X: a never-reset register reads as reset
     - the reset test's case with trst_n high and only bias_ok rising; the d_cosim wrapper's $isunknown flag of the four outputs; the release shown by one pattern loaded after bias_ok rises; the power-up starts unpowered (the fixture's dc values set to 0 V for the t = 0 operating point)
     - logic_reset; testctl_unknown and testctl_release (testctl_powerup)
     - logic_reset 0, logic_bench 0 failures in 9346 checks; testctl_powerup unknown 0 and test_en 1.00 x vdd after the pattern at tt / slow / fast (``signoff sim`` of commit 150c39c, input stage extracted). With the logic fault patched in: 28 unknown outputs in the reset test, 655 failures in the bench, and in testctl_powerup (tt) the flag 1
   * - R2-10
     - ``at`` cannot reach a MOS corner against the passives' other corner
     - the skew bench writes its own model header for ss MOS with bcs passives (-20 C, 1.14 V) and ff MOS with wcs passives (85 C, 1.32 V) and runs op_margins and gm_cell there
     - own rows skew_margins_ssbcs, skew_margins_ffwcs, skew_gm_rout_ssbcs, skew_gm_rout_ffwcs
     - met with the input stage extracted: least margin 0.0126 V at ss MOS with bcs passives (the input stage) and 0.0697 V at ff MOS with wcs passives; gm r_out 105.0 and 83.9 MOhm (``signoff sim`` of the skew bench on 4aaebed). The operating point now starts from a power-up (.nodeset from its end, each trim bank's switch nodes in their own state), so Newton finds the powered-up state at ss MOS with bcs passives too (failure notes, Benches 12, 13). The crossings record (commit eb17ea7) has every row met at the four crossings but gm_noise at ff MOS with wcs passives, 81.95 nV/rtHz against 80; nl_gm's fourth cut reads 76.7 there (the skew bench, own row skew_gm_noise_ffwcs; failures nl_gm 18), and the record of f34b4bf has every row met at the four crossings

Review of the landed brief, and of the plan for the I/Q pair
------------------------------------------------------------

R3-1 to R3-10 were found in the landed circuit (bca66a0) and are mended
here; R3-11 to R3-15, found in the plan for offset cancellation, are marked
for that work, which stands in signoff/pending as parts not built yet.
Figures are from the clean-clone ``.ci/run`` of the commit named in README
(``signoff run`` of both configurations, input stage extracted) unless a
row names another run; tt / slow / fast unless said.

The pair itself was no finding. Its rows are met in CI (10 seeds at tt),
and ``make mismatch`` on 7adac8a recorded it with 30 seeds at tt, slow and
fast (doc/mismatch.md): I minus Q at 7 kHz within 3 sigma of -0.14..0.15 /
-0.15..0.16 / -0.14..0.14 dB and -0.78..0.84 / -0.72..0.78 / -0.56..0.60
deg, crosstalk at most -149.7 / -147.1 / -152.7 dB (mean + 3 sigma). One
fast sample's power-up did not end and was stopped by hand (29 of 30 at
fast; failure notes, Benches 30).

.. list-table::
   :header-rows: 1

   * - id
     - finding
     - fix here
     - guarded by
     - shows now
   * - R3-1
     - fast-hot sat on the last trim code and its 27 C pick lay under 1 % from the next; fixed_trim could not show the case
     - Cu = 0.40 C0 with typical matched between codes 2 and 3 (model/synth.py, ``make synth``); fixed_trim judges the 27 C pick's neighbour across the nearer code boundary and prints the 25 kHz rejection at both (failure notes, nl_ladder 3)
     - own rows fixed_trim_rej25_pick and fixed_trim_rej25_alt (at least 50 dB, every corner); the ac bench's code table
     - picks 3 / 1 / 6; code 7 spare at fast-hot by 4.8 % (5.9 % at 1.14 V), code 0 at slow-cold by 11.1 %; rejection at 25 kHz 75.1 / 82.4 / 63.1 dB at the pick and 63.9 / 62.2 / 76.0 dB at its neighbour (``signoff sim`` of the trim branch, 5463865)
   * - R3-2
     - bias_ok's supply detector had no hysteresis: a droop under the threshold reset nl_testctl
     - RH in series with the detector's rhigh, shorted by MHY while bias_ok is high (failure notes, nl_bias 10); the bias_ok_threshold bench ramps the supply up and down
     - own rows bias_ok_rise_vdd (at most 1.12 V) and bias_ok_fall_vdd (at most 1.10 V), 10 samples at every corner, 3 sigma; startup rows at ff, 85 C, 1.14 V
     - rise 0.964 / 0.947 / 1.089 V and fall 0.880 / 0.878 / 0.978 V at 3 sigma (``signoff sim`` of 53ec2b8); startup at fast and 1.14 V: ok_ibn 0.984, one rise
   * - R3-3
     - Rin was not interdigitated and RSX, RSY had no dummies
     - Rin drawn ABBA in two segments a side with end dummies of its length, Rf's group with its own end dummies, rhigh dummies beside RSX and RSY (layout/nl_input.py; failure notes, Layout of nl_input 12, 13)
     - input_gain_match; the layout fault
     - DRC and LVS clean, 259.6 x 385.7 um; input_gain_match 0.0016 / 0.0014 / 0.0018 dB; the layout fault caught (-0.300 dB at slow)
   * - R3-4
     - op_margins exempted devices nl_gm no longer has, and MPU as a switch though it is a saturated source
     - one exemption a device group with its reason (benches/op_margins.py); MPU counted; an exemption that names no device fails the bench
     - tests/test_margins.py (every exemption names a device of the netlist, a stale one fails, every counted device has a block)
     - the tests pass; margins as before (0.040 V at tt, 1.14 V, ``signoff sim``)
   * - R3-5
     - the two-loop probe test passed probes of one sign
     - a fully differential ideal loop whose differential (5, 1 MHz) and common-mode (2, 3 MHz) loop gains differ; stab_input's own probe signs must read the differential loop's magnitude and phase
     - tests/test_loop.py
     - passes; probes of one sign read the common-mode loop, which the test would reject
   * - R3-6
     - the model's offset was the nominal stage's, zero against zero
     - the model bench runs the transistors as the corner's mismatch sample of seed 1 (the offset bench's first sample) and takes the model's vos from input_block's circuit under the same seed; fault_circuit_a's note refreshed (RD now 6 um wide)
     - the model bench's vos_tr_mv and vos_model_mv; model_f3db
     - at tt vos_tr -0.332 mV (the offset bench's sample 1: -0.332 mV) and vos_model -0.236 mV (the input stage's share; the ladder's makes the rest); with fault_circuit_a the model's noise rises from 1.995 to 2.279 uVrms
   * - R3-7
     - three one-line slips in the test procedure passed its tests; no parts, repeated parts and unit case were not handled
     - new cases (negative residual mean, unequal pad windows, each noise candidate least in turn); exit 2 with no parts; a repeated part id is not judged; units matched as written
     - tests/test_procedure.py; tests/test_procedure_slips.py applies each slip to a copy
     - each slip fails (2, 3 and 1 tests); the unpatched copy passes
   * - R3-8
     - README's figures named no run or view; the blocker record was two cuts old; power at fast in no document
     - the block table names each figure's run and view; ``make blocker`` and ``make power`` run on this circuit; the datasheet gives power at every corner
     - reading; doc/blocker.md and doc/power.md
     - the blocker record of commit 7adac8a (24.9 / 22.2 / 33.0 mV peak at tt / slow / fast) and the power record (nl_top 0.777 / 0.422 / 1.68 mW, nl_iq 1.54 / 0.837 / 3.34 mW at tt / slow / fast), both transients with the input stage extracted; README's block table and the datasheet give them
   * - R3-9
     - headers, long comments, one 1,215-line bench file, a dead expression
     - one command bench a file over benches/circuit.py, benches/netlist.py and benches/loops.py; the records that are make targets in records/; no file header outside the RTL; the dead expression and two unused assignments gone
     - reading
     - done
   * - R3-10
     - CI near its 30-minute aim, the pair still to come
     - one power-up a bench (the eight codes in one deck, other test pins reached by a switching transient), a looser first power-up, longer trapezoidal steps where the figures stay, the model's input stage on KLU (failure notes, Benches 26 to 29)
     - CI's printed time (README)
     - 1369 s before the pair's benches joined (clean-clone CI of 3fe570b, with one other simulation running) and 1752 s with them (95194b3), 1636 s on the CI machine for 7adac8a and 2027 s here for 8b7199a with another worker's simulation running: over the 20 minutes by about 3 and 7 minutes (CI machine). The channel's benches took 7,519 s against about 10,200 s on this machine for bca66a0; the pair's 4,689 s, iq's 10 samples of a whole pair 2,719 s of them
   * - R3-11
     - the DAC's unit current from IREF spreads 2.9:1 with rppd
     - for the offset cancellation: the unit referred to rppd
     - oc_range, oc_step, oc_residual (not built: signoff/pending)
     - not built yet
   * - R3-12
     - nl_occtl reset by trst_n or tck never leaves reset in a receiver
     - for the offset cancellation: reset by bias_ok alone, released on clk
     - its logic bench (not built)
     - not built yet
   * - R3-13
     - calibrating with 2 mV rms of noise leaves 0.72 mV sigma
     - for the offset cancellation: calibrate with the LNA off; the record gives the residual against n_win
     - ``make oc-record`` (not built)
     - not built yet
   * - R3-14
     - n_settle cut to fit a short transient leaves 5 mV
     - for the offset cancellation: n_settle 48, the calibration from the operating point; CI measured before it lands
     - CI's printed time
     - not built yet; CI with the pair already takes 1752 s (README)
   * - R3-15
     - weak-inversion DAC units give 0.6 uVrms at full code
     - for the offset cancellation: 0.6 uVrms budgeted, oc_noise at most 2.5 uVrms
     - oc_noise (not built)
     - not built yet
   * - PU-1
     - nl_gm's cascode-gate generator has no start-up device: after a fast ramp at slow and cold, the ladder stays unbiased after bias_ok rises
     - documents: channel read from 1.5 ms after the ramp
     - func bench's window
     - func_gain met at every corner
