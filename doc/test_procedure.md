# Test procedure

The production test of nesbit-ladder (specification, requirement 5): a
tester reads the two test pads of each part with the input shorted, and
testproc/nesbit_testproc.py turns those readings into tester limits and a
pass or fail for each part, at a stated corner. The limits come from the
test path's figures simulated at that corner (testproc/data/figures.json,
generated) and from the mismatch record's spread (architecture, Mismatch).

    python3 testproc/nesbit_testproc.py --corner tt readings.csv --out report.csv
    python3 testproc/nesbit_testproc.py --corner tt --limits
    make testproc        # the table again: records/testproc_figures.py

## What the tester reads

The part powered at its supply for at least 1.5 ms before the pads are
read (bias_ok's rise does not mean the channel is ready; datasheet, Pins),
test pins set through the test register:
test_en and test_short high, test_sel low. The input short joins inp and
inn, the mux sends the ladder's output to the source followers, and the
pads carry the whole channel's own offset and noise (architecture, Rules
between the blocks; second review of the plan, case 3). For each part the
tester gives one line of a CSV file:

| column | reading | example |
|---|---|---|
| part | the part's id | w3-x12-y07 |
| offset | DC between the pads, V(tpadp) - V(tpadn), either sign | 12.4 mV |
| noise | rms noise between the pads, 1 to 8 kHz | 18.7 uV |
| padp_dc | DC level of pad p | 0.94 V |
| padn_dc | DC level of pad n | 0.94 V |

Every reading carries its unit: V, mV, uV (or µV) for the offset; V, mV,
uV, nV, optionally with "rms", for the noise; V or mV for the pad levels.
Units are matched as written, case included, so "3 MV" and "3 mv" are not
3 mV. We chose to refuse such a reading rather than the whole file: its
row is reported as NOT JUDGED and the other rows are still judged, so one
mistyped cell does not hold up a lot, and the part is not passed.
Columns may come in any order, further columns are ignored, lines that
begin with # are comments. The report is a CSV of the same rows in the
same order, each with its verdict (PASS, FAIL, NOT JUDGED), its readings,
the input-referred offset and noise that they stand for, and every reason
for a failure; its first lines state the limits and how each was derived.

## Limits

At the stated corner (tt, slow or fast), with the figures of the table:

- **Offset.** The pad offset is referred to the input by the shorted
  state's offset transfer T, the pads' DC per volt of input-referred
  offset with the short on (testpath.short_offset_gain), not by
  short_rel_db, which is the source's signal leaking through the short
  (design review R2-7). The limit is |offset| <= 4 mV x T - G: the
  specification's 4 mV, through T, less a guard band G. G is |mean| + 3
  sigma of the residual, the part of the pads' DC with the short on that
  the input-referred offset does not explain (short_dc.pad_dc_mv - T x
  offset.vos_mv, seed by seed over the mismatch record's 30 fixed seeds):
  the followers' offset, and the ladder's, which reaches the pads through a
  smaller gain than T. A part whose input-referred offset is over 4 mV
  reads more than 4 mV x T less the followers' share, so it fails unless
  that share is below -G. The second review of the plan, case 3 (4.4 mV
  read through a follower mismatch of -4 mV) must fail in both orders of
  the pads: tests/test_procedure.py checks it on the hand-written test
  table, and at every corner of the committed table.
  Where the record has no offset at the corner (it runs the offset at slow
  and fast; tt's is the offset row's, in CI), the spread of the pad DC
  itself stands in for the residual's: with the follower's and the input
  stage's offsets independent it is the larger, so the guard grows.
- **Noise, upper.** The pad noise is referred to the input by the ratio of
  the simulated pad noise with the short on (testpath.short_onoise_uvrms)
  to the input-referred noise (noise.in_uvrms, source resistor included),
  both 1 to 8 kHz from .noise at the same corner. The limit is the
  specification's 6 uVrms through that ratio, times (1 - 3 sigma/mean) of
  the pad noise over the mismatch record's seeds: a part whose ratio is 3
  sigma low still fails at 6 uV.
- **Noise, lower.** Half the least simulated pad noise with the short on
  (the least of: the nominal figure, the record's least seed, its mean less
  3 sigma). A part with its bias dead reads only the pad-load resistor's
  noise, about 1.9 uV against about 18 uV for a good part (design review
  R2-8, a hand estimate; a stuck-open short also reads low, says the
  review). The half is a choice: it leaves room for the tester's own error
  on an 18 uV reading and stays about four times above that dead-part
  estimate (half of the least simulated 16.2 to 19.4 uV).
- **Pad levels.** Each pad's DC within 0.1 V of its simulated level with
  the short on (a settled transient, testpath.short_padp_v and
  short_padn_v). It is there for parts whose pads are not biased as
  designed (a dead bias, a pad at a rail); no bench here simulates such a
  part. 0.1 V is a choice, five times the 19 to 20 mV that an offset at
  the limit moves each pad by (half of 4 mV x T).
- **Readings.** A missing or non-finite reading fails the part (R2-8):
  `abs(nan) > limit` is false, so a NaN would otherwise pass.

A part passes only if every reading is there, finite and inside its
limits. The limits at a corner are refused (exit 2, no verdicts) when the
table lacks a figure they need, when its mismatch spread at that corner is
missing or comes from fewer than 20 seeds, or when they leave no room.

## Input that cannot be judged

- a missing column, a column twice, an unknown corner, a file that cannot
  be read, a file with a header and no parts, a table without a needed
  figure: a clear error, nothing judged, exit 2;
- a row with a garbled number (`3..1 mV`), a unit the procedure does not
  know (`3.1 mA`, `3 MV`), a number without a unit, a wrong number of
  fields, or no part id: reported as NOT JUDGED with the reason, in its
  place among the others; the other rows are judged; exit 1. A part not
  judged has not passed;
- a part id on more than one row: none of those rows is judged, and each
  names the other lines that carry the id (exit 1). A retest and a
  mislabelled part look the same in the file, so the tester must settle
  which reading belongs to the part.

## Where the figures come from

Simulated, in testproc/data/figures.json (generated by
records/testproc_figures.py, `make testproc`; its first keys name the commit,
the date and the commands): `signoff sim signoff/nesbit.toml testpath` and
`... noise`, at tt, slow and fast, one ngspice run a bench at a time, on
commit 000520b (clean tree), 2026-12-21. The whole circuit is transistors: the input stage
extracted from its layout (nl_input's layout key, build/gds/nl_input.gds
from `make gds`), the other blocks from their schematics with estimated
wire loads. Noise comes from .noise.

| figure | tt | slow | fast |
|---|---|---|---|
| trim code picked | 3 | 1 | 6 |
| testpath.short_offset_gain, pad DC per volt of input-referred offset, short on (V/V) | 9.622 | 9.329 | 9.772 |
| testpath.short_gate_gain, pad DC per volt in series with an input gate (V/V) | 10.55 | 10.24 | 10.70 |
| testpath.short_onoise_uvrms, pad noise 1-8 kHz, short on (uVrms) | 19.17 | 18.31 | 19.82 |
| noise.in_uvrms, input-referred noise 1-8 kHz, source included (uVrms) | 1.986 | 1.948 | 2.017 |
| testpath.short_padp_v, short_padn_v, each pad's DC, short on (V) | 0.9435 | 0.9770 | 0.9347 |

short_offset_gain is the figure of design review R2-7 (about 9.5 at tt by
hand): a DC source in series with one gate of the input pair, stepped by
+/-2 mV with the short on, moves the pads by short_gate_gain; with the
short off the same steps move the main output by 11.34 V/V (tt) while the
source EMF's gain is 20.30 dB (10.35 V/V), so one gate volt is 1.096 V of
input-referred offset as the offset row refers it (output DC over the gain
from the EMF), and 10.55 / 1.096 = 9.62.

From the mismatch record (doc/mismatch.md, `make mismatch`, 30 fixed
seeds, commit 7adac8a, run 2026-12-21; every sample of the benches used
here gave its figures): the offset at slow and fast, and the shorted state's pad DC and
pad noise (short_noise: trim code 3, where the testpath bench uses the
code it picks) at every corner. The residual's guard G is 1.64 mV at slow
and 1.63 mV at fast (seed by seed); at tt, with no offset in the record,
the pad DC's own spread stands in: 7.33 mV. The pad noise's sigma/mean is
0.56 / 0.71 / 0.48 %.

The limits (`python3 testproc/nesbit_testproc.py --corner X --limits`, on
that table):

| limit | tt | slow | fast |
|---|---|---|---|
| offset, \|V(tpadp) - V(tpadn)\| at most (mV) | 31.17 | 35.67 | 37.45 |
| pad noise 1-8 kHz, at least (uV) | 9.425 | 8.076 | 9.704 |
| pad noise 1-8 kHz, at most (uV) | 56.94 | 55.19 | 58.12 |
| each pad's DC (V) | 0.844-1.044 | 0.877-1.077 | 0.835-1.035 |

Derived, not simulated: every limit. The 4 mV and 6 uVrms are the
specification's rows; T and the noise ratio are the table's; the guard
bands are 3 sigma of the record's spreads; the lower noise limit's half and
the pad window's 0.1 V are this procedure's choices (Limits, above).

## What the figures leave out

- T is one number for all the part's offset. The ladder's own offset
  reaches the pads through the test path's gain (testpath.rel_gain_db,
  -1.68 dB at tt: 0.82) and the output through 1; the procedure refers it
  as 0.82 / 9.62 of itself, the offset row as 1 / 10.35: about 11 % low
  (by hand, from those figures). The guard band, from the pad DC that
  the input-referred offset does not explain seed by seed, holds that
  share with the followers'. At tt the record has no offset samples, and
  the whole pad DC spread stands in (a larger guard).
- The pad noise is referred by one ratio: a part whose excess noise comes
  from another block than the simulated shares would be referred in
  another proportion.
- The dead-part level (about 1.9 uV) is the review's hand estimate; no
  bench here simulates a dead bias in the shorted state.
- A tester's own offset and noise are not in the limits.

## Tests

tests/test_procedure.py (run by `make test`) on cases in tests/cases/
(testproc_*): a hand-written table with round numbers (limits checked by
hand), good parts, the case-3 parts with pad p above and below pad n, the
dead part (0 mV, 2 uV), (NaN, NaN), a missing reading, a pad out of its
window, noise over the limit, a file with garbled rows, a file without the
noise column, an unknown corner, a corner without a spread or with a
failed simulation, a byte-order mark and a typographic minus, a file with
no parts, a repeated part id, units in the wrong case; the generator's
reading of a mismatch record written by hand in the record's format; and
the committed table: its form, and at each corner either the refusal (no
spread) or case 3 failing and a one-sigma part passing.

A second hand-written table (testproc_table_uneven.json) has a negative
residual mean at every corner, unequal pad levels, and a pad noise spread
in which a different one of the lower limit's three candidates is the
least at each corner (the least seed at tt, the mean less 3 sigma at slow,
the nominal figure at fast). Its limits are checked against figures worked
by hand, and parts at tt (testproc_uneven.csv) include each pad inside its
own window but outside the other's.

tests/test_procedure_slips.py applies each of three planted slips
(tests/cases/testproc_slip_*.patch) to a copy of the procedure and runs
tests/test_procedure.py on that copy: the guard band taking the residual's
mean with its sign, the lower noise limit taking the mean in place of the
least seed, and the two pads' windows swapped. Each slip makes at least
one test fail, and the unpatched copy passes. All three slips passed the
19 tests that stood before these cases.
