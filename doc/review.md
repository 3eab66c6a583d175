# Review table

The project's own record of each fault found in the plan: the ten findings
of the design review of the architecture (DR-1 to DR-10) and the three cases
of the second review of the plan. Each names the fix in this design, the run
or row that guards it, and what that run shows now. Figures are from the
whole `signoff run signoff/nesbit.toml` of commit cecbb6f, run by .ci/run on
a clean clone (values in build/signoff/nesbit/spec/values.csv and each
bench's command.log), on the schematics with estimated
wire loads (nothing is drawn yet), at tt / slow / fast unless a corner is
named; noise figures come from .noise.

## Design review of the architecture

| id | finding | fix here | guarded by | shows now |
|---|---|---|---|---|
| DR-1 | the input stage's loop gain T ≈ gm1·(Rin + 1 kOhm) is only about 10, so Rf/(Rin+1k) = 10 gives 19 dB | Rf/(Rin + 1k) ≈ 11.35 (Rin 6 kOhm, Rf 80 kOhm) from the simulated gm1 and the ladder's DC loss (synth.py: -0.094 dB) | gain row; own row loop_gain_input (stab_input's T at 2 kHz ≥ 8) | T at 2 kHz 10.4 / 8.38 / 12.97; gain 20.08 / 19.98 / 20.09 dB. T moves 0.81-1.25 over corners, more than the 0.93-1.16 the review expected (gm1 follows 1/R_rhigh) |
| DR-2 | one two-terminal bank per bridge capacitor halves the bridge and moves the zeros to 23.6/36.6 kHz | nine banks: the bridges C2 and C4 are matched p-p and n-n pairs of twice the value a side (XC2P/XC2N, XC4P/XC4N), written by synth.py per side | ac prints both notches; atten row; own row notch_adjacent (upper zero 23-29 kHz) | notches 16.87 and 25.91 kHz at tt (prototype 16.74, 25.90); upper 23.87 slow, 27.63 fast; atten 59.7 / 59.8 / 59.6 dB |
| DR-3 | the CMFB senses inside the cell, so no bench can break its loop in place; VL2, VL4 have almost no CM capacitance | sense pins cmsp/cmsn on nl_gm, tied to the outputs in nl_ladder; 10 pF of cap_cmim from every node side to vss (a finding of this landing: about 20 deg without them) | stab_gm_cm row (all sense pins of a group broken by one probe, groups {V1,V3,V5}, {VL2}, {VL4}, trim codes 0 and 7); the same bench's CM current step in a transient | worst group 67.0 / 71.1 / 62.2 deg; step overshoot at most 11.2 % (fast, VL4), 0.6 % slow, 3.9 % tt |
| DR-4 | short-channel trim switches at vdd/2 on 1.14 V leave no overdrive; tens of kOhm in series with Cu droop the passband | long-channel transmission gates (l = 1u) sized from the unit they switch for R_on ≤ 1/(300·ω_p·C_unit) at slow; R_on in synth.py's model | ripple and gain rows at slow; own row trim_ron (capbank bench) | R_on of the bench's largest unit 230 Ohm at slow against 624; ripple 0.265 / 0.268 / 0.248 dB |
| DR-5 | one cascode bias for nl_input and nl_gm has no window at slow or fast | every block makes its own cascode biases from the ibn/ibp buses, referenced to its own stack (Interfaces between the blocks) | own row margins (op_margins, every corner) | least Vds - Vdsat 0.048 / 0.033 / 0.039 V (input stage 0.05 at fast, its NMOS cascodes) |
| DR-6 | currents follow the rhigh bias, 3x from slow to fast, so rppd degeneration drops grow to 0.5-1 V at fast | weak-inversion bias, IREF ∝ T/R_rhigh (1.44 / 2.49 / 4.87 uA), every degeneration in rhigh so I·R ∝ T | op_margins at slow and fast; func and thd rows at fast | margins as DR-5; func 20.04 dB and -67.4 dBc at fast; THD -59.1 dBc at fast |
| DR-7 | nl_testctl reaches normal mode only through trst_n: the receiver can power up deaf | weak pull-downs on test_* in nl_testpath (an open pin is normal mode); bias_ok brought out of nl_top for nl_testctl's reset | func bench with test pins open; the whole-circuit power-up with nl_testctl is in signoff/pending (testctl_powerup), as nl_testctl is not built | func with pins open: 20.03 / 19.88 / 20.04 dB, adjacent -77.9 / -72.9 / -67.4 dBc |
| DR-8 | the block noise caps summed to 3.9 uV, over the stretch row with DR-1 | budgets input stage ≤ 2.5 uV, ladder ≤ 2.0 uV | noise row; the noise bench prints each block's share; own rows noise_input_share, noise_ladder_share | total 2.02 / 2.01 / 2.07 uVrms; input stage 1.59, ladder 1.14, source 0.48, bias and test path under 1 nV at tt |
| DR-9 | at Gu = 10 uS the cell's current sources give about 140 nV/rtHz; cutting current costs THD and offset | Gu = 20 uS at about 36 uA a cell; 880 um2 fold sources with 0.14 V of rhigh degeneration | noise and thd rows; own rows gm_noise and gm_hd3 (gm_cell bench: HD3 at 300 mVpp, the largest internal swing) | cell 74.0 / 76.8 / 70.3 nV/rtHz against 80; cell HD3 -54.1 / -50.3 / -57.6 dBc; whole THD -54.1 / -48.3 / -59.1 dBc |
| DR-10 | V1 carries four cell outputs: their g_o breaks the rule, and four proportional CMFBs share a node with no CM capacitance | each cell ≥ 40 MOhm differential; V1's group is in stab_gm_cm's worst case | own row gm_rout (gm_cell bench); stab_gm_cm | r_out 101 / 177 / 47.5 MOhm; the synthesis fits with the simulated r_out |

## Second review of the plan

| case | finding | held? | what was done | shows now |
|---|---|---|---|---|
| 1 | bias_ok cannot reach nl_testctl: the test register has no power-on reset | held for the plan | bias_ok is now an output port of nl_top (after the architecture's fourteen); nl_testctl is not built: its reset rule (reset while trst_n or bias_ok is low) and the power-up run with trst_n high stand in signoff/pending (testctl, testctl_powerup) | not built yet |
| 2 | the telescopic nl_gm's NMOS cascode has no headroom at fast | held: a one-cell run at fast with the output at vcm - 0.08 V gave the best-biased cascode -0.070 V of Vds - Vdsat and 0.59 MOhm single-ended (-0.023 V at tt) | nl_gm folds the pair into rhigh-degenerated PMOS sources, the output between P and N cascodes; the stack is judged at every corner | op_margins 0.048 / 0.033 / 0.039 V; r_out ≥ 47 MOhm at every corner |
| 3 | the test procedure is not planned, and no bench simulates the shorted-input state | held | the testpath bench now also runs the shorted state (test_short high): the short's rejection of the source signal at the pads and the pads' output noise (.noise), guarded by the own row short_works (≤ -20 dB); the procedure itself, with the case's rules, stands in signoff/pending (test_procedure) | short -24.2 / -20.8 / -26.3 dB; the pads' output noise in the shorted state 19.4 / 18.7 / 20.2 uVrms, 1-8 kHz |
