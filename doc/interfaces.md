# Interfaces between the blocks

The contract that every block of nesbit-ladder is designed to; the ports and
budgets themselves are those of the architecture (Top-level ports; Blocks and
budgets). This page fixes what the architecture leaves to the designers.

## Supply, levels, polarity

- vdd 1.2 V (1.14 slow, 1.32 fast), vss 0 V. All signal nodes sit at
  vcm = vdd/2.
- Differential transconductance of nl_gm: the short-circuit current that
  flows out of outp (and into outn) is i = Gu * (v(inp) - v(inn)), so a
  floating resistor R between outp and outn gives
  v(outp) - v(outn) = +Gu * R * (v(inp) - v(inn)). Gu = 20 uS at tt.
- nl_input is non-inverting: v(outp) - v(outn) = +A * (v(inp) - v(inn)).

## Bias buses: ibn, ibp

nl_bias makes one PTAT reference current, IREF = 2.5 uA at tt
(IREF is proportional to T / R_rhigh: the plan's estimate was about 1.5 uA
at slow and 4.6 uA at fast; the startup bench reads 2.49 / 1.44 / 4.87 uA at
tt / slow / fast on the schematic),
and hands it to the blocks as the gate voltages of two degenerated masters:

| bus | master device in nl_bias | source degeneration | carries |
|---|---|---|---|
| ibn | sg13_lv_nmos w=4u l=2u, source to vss through the resistor | rhigh w=1u l=35u (about 50 kOhm at tt), bn to vss | IREF into its drain |
| ibp | sg13_lv_pmos w=8u l=2u, source to vdd through the resistor, bulk vdd | rhigh w=1u l=35u (about 50 kOhm at tt), bn to vss | IREF out of its drain |

A block sinks k * IREF with an nl_bias-identical NMOS whose width (or finger
count) is k times the master's, same l, and whose source goes to vss through
rhigh w=1u l=35u divided by k (k parallel copies, or w=k*1u): the same
degeneration drop IREF*R (about 0.125 V at tt, proportional to T) as the
master, so the copy is exact. Sources are made the same way from ibp. A
block that wants a plain (undegenerated) or otherwise different current
source mirrors a current from the bus into a local master of its own.
Cascode gate biases are made inside each block, referenced to the stack that
they bias (design review DR-5); no cascode bias crosses a block boundary.
Where a stack hangs from vcm, its cascode gates start from vcm (design
review R2-2): nl_gm's N cascode gate is vcm less a unit current's rhigh
drop, and its P gate is built from that node, so the sink node sits
0.25-0.30 V below vcm and the fold node 0.24-0.32 V above it at every
corner and supply (gm_cell bench, schematic, by reading its operating
point); vcm feeds only gates there. nl_input's output stacks run from a
rail to an output held at vcm by its own CMFB; their replicas, referenced
to the rail, set each source (or sink) and its cascode an even share of
the room at ff / 85 C / 1.14 V, the tightest crossing (a follower from vcm
has no room under 1.14 V: about 0.3 V of Vgs plus the sink's 0.28 V).

## vcm, bias_ok, tbias

- vcm: vdd/2 from an rhigh divider in nl_bias (at most 1 uA), filtered;
  gates only (no DC current may be drawn from it by any block).
- bias_ok: CMOS level, high once ibn carries its current and the supply
  is high enough for IREF to be near its settled value (0.93 / 0.92 /
  1.05 V at tt / slow / fast in a 1 ms ramp), low while the loop is dead
  or the supply below that (a dip to 0.8 V and a loop stopped by hand, at
  tt in a scratch deck). Once it is high, the supply detector's threshold
  drops: bias_ok falls only below 0.86 / 0.86 / 0.94 V, with IREF still at
  0.89 / 0.89 / 0.90 of its settled value (`signoff sim` of the
  bias_ok_threshold bench at tt / slow / fast, schematic, commit 53ec2b8;
  design review R3-2), so a droop inside the supply range never resets
  nl_testctl. The startup bench reads v(ibn) at least 0.958 of
  its settled value at the rise in ramps of 1 us, 1 ms and 10 us, and
  testctl_powerup 1.00 (failure notes, nl_bias 3).
  nl_testctl resets on it (asynchronously while it or trst_n is low,
  released on tck); the power-up bench reads it at one threshold, vdd/2.
  It does not mean the channel is ready: the channel is read from 1.5 ms
  after the supply ramp, where the func bench reads it.
- tbias: gate voltage for the PMOS current sources of nl_testpath's
  followers, made like ibp (same master, same degeneration rule); it is
  pulled to vdd (sources off) while test_en is low.

## Trim

t2 t1 t0 (trim2..0 at the top): CMOS levels, binary code 0..7, bit high =
that unit switched in. Each nl_capbank is C0 + code*Cu, Cu = 0.4*C0.

## Test register (nl_testctl)

rtl/nl_testctl.sv is the serial register that the tester uses to set the
test pins. On each rising tck with tld low, tdi shifts in and the register
moves one stage towards tdo. On a rising tck with tld high the shift
register holds and the outputs take its contents. The tester changes tdi and
tld on the falling edge of tck, at up to 10 MHz (the flow times tck at
20 ns).

| port | direction | function |
|---|---|---|
| tck | in | shift and load clock |
| trst_n | in | reset, active low |
| tdi | in | serial data |
| tld | in | high: load the outputs on the next rising tck instead of shifting |
| bias_ok | in | from nl_bias; low resets the register |
| test_en | out | a test path is on: nl_bias's follower bias, and nl_top's one test path |
| test_en_i | out | channel I's test path on |
| test_en_q | out | channel Q's test path on |
| test_short | out | inputs shorted (while that channel's path is on) |
| test_sel | out | mux: 0 ladder output, 1 input-stage output |
| tdo | out | the last stage of the shift register |

A pattern is four bits, shifted test_en first. After four rising tck the
bits sit as below, and one more rising tck with tld high loads them. tdo
shows the first bit of the pattern once the pattern is in, so the tester
can read a pattern back by shifting four more bits.

| order shifted | bit | stage after four shifts |
|---|---|---|
| 1 | test_en | 3 (tdo) |
| 2 | test_short | 2 |
| 3 | test_sel | 1 |
| 4 | test_q | 0 (next to tdi) |

test_q has no pin of its own. It selects which channel's path the pads
follow:

| test_en | test_q | test_en_i | test_en_q |
|---|---|---|---|
| 0 | x | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

The two enables are decoded before their own flip-flops, so they never go
high together, not even for a glitch, and test_en is high exactly when one
of them is. A three-bit pattern of the single-channel register followed by
a 0 sets channel I. nl_top has one channel, so only test_en, test_short and
test_sel reach its pins there. nl_iq takes test_en_i and test_en_q as well.

Reset is asynchronous. While trst_n or bias_ok is low every flip-flop is
cleared at once, with no clock, so every output is low and the receiver is
in normal mode. The release passes through a two-stage synchroniser on tck.
The first two rising tck after both pins are high are swallowed, and the
third shifts or loads. A receiver that never clocks tck therefore stays in
reset, which is normal mode.

## The I/Q pair (nl_chan, nl_iq)

nl_chan is one channel: nl_input, nl_ladder and nl_testpath with the
estimated wires between them. nl_top is nl_bias with one nl_chan (XCH) and
keeps its ports, so every locked row still runs on it. nl_iq is nl_bias
with two, XI and XQ, which share vcm, ibn, ibp and tbias, the trim code and
one pad pair.

| nl_chan port, in order | meaning |
|---|---|
| vdd vss | supply |
| inp inn | input from the mixer |
| outp outn | the ladder's V5 pair |
| trim2 trim1 trim0 | trim code |
| test_en test_short test_sel | the channel's own test path |
| tpadp tpadn | test pads |
| vcm ibn ibp tbias | from nl_bias |

| nl_iq port, in order | direction | meaning |
|---|---|---|
| vdd vss | supply | |
| inip inin | in | channel I's input |
| outip outin | out | channel I's output |
| inqp inqn | in | channel Q's input |
| outqp outqn | out | channel Q's output |
| trim2 trim1 trim0 | in | one code for both ladders |
| test_en | in | nl_bias's follower bias (tbias), high while either path is on |
| test_en_i | in | channel I's test path |
| test_en_q | in | channel Q's test path |
| test_short | in | input short of the enabled path |
| test_sel | in | mux of the enabled path |
| tpadp tpadn | out | the shared test pads |
| bias_ok | out | as on nl_top |

The three enables come from nl_testctl's decode, so test_en is high
exactly when one channel's enable is. A channel whose enable is low is
parked as in nl_top's normal mode. Its follower gates sit at vdd, its
current sources and pad-load switch are off, and its short and mux are
open, so the pads are driven and loaded by the selected channel alone.
The parked followers keep their sources and n-wells on the pads, where
they are reverse biased. Each nl_testpath switches its own copy of the
tbias master with its enable, because tbias is shared and biased while
either path is on (failure notes, nl_chan / nl_iq 1). test_short and
test_sel reach both test paths, so a high pin sinks about 2 uA into the
two pull-downs. test_en reaches nl_bias only and gets its own weak
pull-down in nl_iq, so an open pin still means normal mode.

nl_bias drives both channels' gates on ibn, ibp and vcm. It sits between
the channels, and the estimated bus wires grow from 40 fF to 96 fF
(about 1.2 mm). tbias gets 80 fF and each pad 120 fF for the far
channel's run.
