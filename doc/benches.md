# Bench notes

What each bench does and why. The plain decks (benches/*.sp) and the
receiver fixture (benches/fixture.inc) come first, then the command benches
(benches/*.py), one a file over the shared module benches/circuit.py.

### bias_ok_threshold.sp

Title: bias_ok_threshold: nl_bias's supply thresholds, bias_ok against a slow supply ramp from 0.7 V up to {vdd} and back

nl_bias alone with the startup bench's loads (20 pF on each bus, 5 fF on
bias_ok, the ammeter copy of the ibn master). The supply rises to 0.7 V in
10 us, where the loop runs and bias_ok is low, then ramps to vdd in 1 ms,
back to 0.7 V in 1 ms, and returns to vdd in 10 us. At 0.4 to 0.6 mV/us the
thresholds read within 3 mV of those of a ramp four times slower. Steps
are at most 1 us (failure notes, Benches 25); a run takes 2.9 to 3.5 s of
ngspice CPU time at tt, slow and fast, so the rows' 30 runs cost about
100 s. Figures: vdd_rise and vdd_fall (the supply where
bias_ok crosses vdd/2 on the way up and on the way down), hysteresis_mv,
iref_frac_rise and iref_frac_fall (the copy's current there over its value
at the top), back_us (bias_ok's rise after the return, from its start) and
extra_edges (edges beyond those three, 0 for a clean flag). Unless bias_ok
is low at 0.7 V, rises on the way up, falls on the way down and rises again
after the return, the bench prints no figure.

### capbank.sp

Title: nl_capbank: C0, code 7 / code 0 ratio, R_on of the largest unit, Q at 9 kHz, C at each code

Bank of c0 = 200 pF, cu = 80 pF (the ladder's ratio, Cu = 0.4 C0) between a (driven, ac 1 V) and b (held) at vcm;
trim pins from ideal sources (the bench's CMOS levels).

### gm_cell.sp

Title: nl_gm unit cell: Gu, r_out, noise (.noise), HD3, current, output CM, headroom

Bench-side bias: a PTAT voltage 0.125 V * T/300.15 K across rhigh w=1u l=35u, as the
nl_bias beta multiplier makes IREF (about 1.5 / 2.5 / 4.6 uA at slow / tt / fast),
copied by ideal current-controlled sources into the two nl_bias masters.
XDUT: outputs held at vcm (Gu, r_out, HD3, current, headroom).
XNZ:  outputs loaded by a noiseless 1 MOhm differential resistor (.noise).
XCM:  outputs open, sense pins on them (output common mode).
XNZ and XCM close their own CMFB loops, so each output carries the ladder's 10 pF
common-mode capacitor (as on every node of nl_ladder, whose loops stab_gm_cm
judges). Unloaded, those loops ring at about 1.7 MHz (slow, 1.32 V) and stop the
transient; the input-referred noise does not change (74.9 nV/rtHz either way).

### input_block.sp

Title: input_block: nl_input with nl_bias, gain, noise, current, offset, output limit

Source: the mixer's EMF vsig (differential, floating) behind 1 kOhm a side,
CM vdd/2; each output carries 6.4 pF, the estimated ladder input (two cells)
until integration.
Figures:
  gain_db    .ac, v(outp,outn)/EMF at 2 kHz; phase_2k_deg its phase (0: non-inverting)
  in_uvrms   .noise, input-referred to the EMF, 1-8 kHz, source resistors
             noiseless (their share excluded); in_src_uvrms with them
  i_ua       nl_input's supply current, settled transient after a 1 us ramp
  ibias_ua   nl_bias's supply current, same transient
  vos_mv     input-referred offset: v(outp,outn)/gain at the end of it
  iop_ua     nl_input's supply current at the .op, beside the transient's
  en_1k_nv, en_8k_nv  .noise, input-referred density at 1 and 8 kHz (noiseless
             source): the Verilog-A model's white and 1/f noise of the stage
  vout_150mv_v  .dc, v(outp,outn) with 150 mV of EMF (the output's limit);
             the whole transfer, -150 to 150 mV, is written to input_dc.txt,
             from which the model bench fits the stage's tanh limit
The headroom of nl_input is op_margins' (the whole circuit, every device of
the netlist simulated): device names are the schematic's only, and the
extracted netlist that signoff/nesbit.toml simulates renumbers them.

### iq_power.sp

Title: iq_power: supply power of the I/Q pair, test paths off, from a settled transient

nl_iq in fixture_iq.inc, powered up as power.sp powers nl_top (supply
straight to vdd, test pins open, trim code 3), with steps up to 10 us
since only the settled end is read. Power is vdd times the mean supply
current over the last 100 us of 1 ms, once the ibn bus is alive. A run
takes 70 / 105 / 63 s of CPU time at tt / slow / fast (`signoff sim`, one
core, on the merge 1ae76bd).

### iq_startup.sp

Title: iq_startup: the I/Q pair from supply ramps of 1 us and 1 ms, 0 -> {vdd}; the shared bias and bias_ok

The whole pair in fixture_iq.inc, so nl_bias drives both channels' real
gates on ibn, ibp and vcm (startup.sp loads nl_bias alone with 20 pF a
bus). IREF is the drop on nl_bias's ibn master resistor (sn3), copied by
a VCVS onto a twin rhigh w=1u l=35u and read through the 0 V ammeter
vmeas. bias_ok carries 5 fF. The second ramp rebuilds the fixture at
tramp = 1 ms with alterparam and reset (failure notes, nl_chan / nl_iq 3).
Figures: iref_ua (the lower of the two ramps' settled values), ok_rises
(the most rises of bias_ok through vdd/2 in one ramp) and ok_ibn_frac
(v(ibn) over its settled value at each rise, the least). A ramp in which
bias_ok never rises, or ends low, leaves the flag's figures unprinted. A
run takes 140 / 148 / 118 s of CPU time at tt / slow / fast (same runs).

### power.sp

Title: power: supply power of the whole circuit, test path off, from a settled transient

nl_top from a power-up ramp (supply 0 -> {vdd} in 10 us), test pins open
(their on-chip pull-downs hold normal mode), trim at code 3 (the capacitors
draw no DC current, so the code does not matter here). A dead bias loop
would read as low power, so the bench checks the ibn bus first. Power is vdd times
the mean supply current over the last 100 us of 1 ms; the trim drivers and
the source are the bench's, not the IP's, and are not counted.

### short_dc.sp

Title: short_dc: DC between the test pads in the shorted-input state, one mismatch sample a run

nl_top from a power-up ramp with test_en and test_short high (the input
short on, the mux on the ladder's output, as the tester reads it; test_sel
low), no signal, trim code 3. The pads' differential DC is averaged over
the last 100 us of a 1.5 ms transient (the ladder's slowest mode, about
0.3 ms, has settled by then), from a settled transient, not an .op (a
beta multiplier may sit at zero there). No row: `make mismatch` runs it
with 30 fixed seeds for the test procedure's guard band (architecture,
Mismatch).

### startup.sp

Title: startup: nl_bias from supply ramps of 1 us, 1 ms and 10 us, 0 -> {vdd}; IREF and bias_ok against it

IREF is read from a bench-side copy of the ibn master (sg13_lv_nmos w=4u
l=2u over rhigh w=1u l=35u, the interface's rule) through the 0 V ammeter
VMEAS; an ideal VCVS holds the copy's drain at v(ibn), the master's own
drain, so the copy reads what the master and the blocks' copies carry
(a drain at vdd would read ~10 % more: DIBL of the l=2u device).
Bus loads: the consumers' gates, estimated for the two channels (I/Q) the
bias is sized for: ibn ~190 units of 8 um2 a channel (12 nl_gm at 10 units,
nl_input ~70) and ibp about as much PMOS gate area (units of 16 um2); at
~6 fF/um2 in saturation that is ~20 pF on each bus.
Figures: iref_ua (after settling, lower of the two ramps), settle_us (from
the supply at 90 % to IREF inside +-2 % of its final value, worse ramp),
okv_min (bias_ok after settling, lower of the two, in V), idd_ua (supply
current settled, higher of the two ramps); these from the 1 us and 1 ms
ramps only. bias_ok against the bias, in all three ramps (the 10 us one is
the whole circuit's power-up ramp), bias_ok loaded by 5 fF as in
testctl_powerup: at each rise through vdd/2, v(ibn) over its settled value
(as testctl_powerup's ibn_at_ok) and the copy's current over its settled
value; ok_ibn_frac and ok_iref_frac (the least over rises and ramps),
ok_rises (the most rises in one ramp), and for each ramp the fractions,
ok_fast_ramp_us and ok_10us_ramp_us (the first rise) and ok_slow_ramp_vdd
(the supply at the first rise in the 1 ms ramp). A ramp in which bias_ok
never rises, or ends low, leaves the flag's figures unprinted.

### testpath_block.sp

Title: nl_testpath block bench: gain a mux setting, currents, off-state isolation

The IP's neighbours are modelled: aop/aon (input stage out) through 1 kOhm,
lop/lon (ladder V5 nodes) through 25 kOhm a side, inp/inn from the mixer
(1 kOhm a side), 10 pF a pad, digital pins through 1 kOhm with 10 ns
edges or left open. tbias comes from a copy of nl_bias's ibp master (w=8u
l=2u over rhigh w=1u l=35u, bulk vdd) fed by IREF, gated by test_en as
nl_bias does: a gated NMOS mirror feeds the master, a PMOS pulls tbias to
vdd while test_en is low. IREF is 2.5 uA at tt and follows nl_bias's law
IREF ~ T/R_rhigh at the other corners (sensed on a bench rhigh), so the
followers' headroom at slow and fast is that of the real circuit.

### fixture.inc

fixture.inc: nl_top as the receiver sees it, shared by the whole-circuit
benches. Included by plain decks and by benches/circuit.py's decks.

Supply: with ramp=1, a power-up: the supply, the mixer's common mode and
the trim drivers rise from 0 V (the supply in {tramp}), for a transient
from power-up; their dc values are 0 V too, since ngspice takes the dc
value for the operating point at t = 0 (with the final values there, a
run started powered and stepped to 0 V at its first point). With ramp=0, DC sources only, for decks that find an
operating point (.op, .ac, .noise) by Newton from the end of a power-up
run with ramp=1 (benches/circuit.py, power_up).
The mixer model: a differential EMF v(vin) split about a common mode of
vdd/2 (which follows the supply ramp, as the mixer's own does), 1 kOhm a
side (2 kOhm differential source). Loads: 2 pF a side on
the outputs, 10 pF a pad. Trim pins are driven through 1 kOhm by CMOS
drivers on the same supply, so a high bit rises with it; an edge 10 ns
after the ramp cost the power-up about 90 time points at every code, its
bits low included (the PWL's corners are breakpoints).
Test pins are the
bench's own business (left open unless a bench drives them).
The including deck sets .param ramp tramp f1 a1 f2 a2 tdel b2 b1 b0.


### fixture_iq.inc

fixture_iq.inc: nl_iq as the receiver sees it, shared by the pair's
benches. It is fixture.inc for two channels: each has its own mixer
(channel I's EMF v(vin) from vin1 and vin2, channel Q's v(vqin) from
vqin1) at vdd/2 behind 1 kOhm a side, 2 pF on each output and 10 pF a
pad. Both sources carry ac 1, so an .ac drives both channels, each from
its own EMF, unless the bench sets one to 0 (failure notes, nl_chan / nl_iq
2). With rsup above 0 the supply reaches vdd through that resistance. The
including deck sets the parameters of fixture.inc and rsup.


## Command benches

### The shared module

benches/circuit.py writes every whole-circuit deck: signoff's header and
netlist, the levels above the leaf cells (nl_ladder, nl_chan, nl_top), the
fixture, KLU with the 1 TOhm shunt unless the deck runs .noise, then the
bench's lines. The pair's benches call use_top first, so that every deck
of the run holds nl_iq and fixture_iq.inc instead. A deck that falls back to ngspice's transient operating point
fails.

Operating points start from a power-up, once a bench run. The first state
a bench needs is powered up from 0 V (1 ms, the fixture's ramps), first at
reltol 3e-4 and again at the header's 1e-4 where the step collapses
(failure notes, Benches 29); its end is the .nodeset of every later deck:

- another trim code takes that end less the banks' bit inverters and the
  trim pins, which Newton finds at once (Benches 27);
- other test pins are reached by a 30 us transient from the power-up's
  operating point that steps the pins at 1 us; its end is that state's
  .nodeset (Benches 26);
- where an operating point fails from such a nodeset, the state gets a
  power-up of its own and the deck runs again.

The code sweep is one deck that steps the trim drivers through codes 0 to
7, an .ac at each; the shared pick rule (measure.pick_trim_code) takes the
code whose -3 dB frequency is nearest 9.15 kHz on a log scale. Netlist
rewriting (the loop breaks, the ladder's probe variants, the device list of
op_margins) is benches/netlist.py, Middlebrook's double injection
benches/loops.py.

### The benches

| bench | what it runs |
|---|---|
| ac | the sweep, 100 Hz to 1 MHz; the response at the picked code |
| noise | the sweep from 1 kHz, then .noise at the picked code on the default solver; each block's share from ngspice's per-device integrals |
| thd | the sweep, then 3.5 ms of transient from the operating point at the picked code, the tone set for 200 mVpp at the output; FFT of whole periods after 1.5 ms |
| func | the sweep, then a power-up at the picked code with both tones from t = 0, trapezoidal steps up to 1 us (Benches 28), test pins open; the tones over 1.5 to 3.5 ms |
| offset | a power-up whose last 100 us must have settled; the figure is the operating point's, which must agree with that window; referred by the sample's gain at 200 Hz |
| testpath | the sweep with test_en high; pad gain at 4 kHz over each mux input; the shorted state's leak and pad noise; a DC source in series with one input gate, stepped by 2 mV with the short on and off; the shorted operating point held 100 us for the pads' levels |
| short_noise | the shorted state's pad noise alone, for `make mismatch` (no row) |
| op_margins | Vds - Vdsat of every MOS of the netlist simulated but dummies, diodes and the exempt groups (benches/op_margins.py, EXEMPT, each with its reason; an exemption that names no device fails), normal mode and test mode |
| stab_gm_cm | for each node group, one probe on all its sense pins, codes 0 and 7 in one deck; a common-mode current step from the operating point |
| stab_input, stab_input_cm | double injection at the rppd gate stoppers found by their connections, in the whole circuit, code 3 |
| input_loop | the same on nl_input alone in its receiver fixture, and the extracted stage's gain against its schematic's |
| fixed_trim | the sweep at 27 C and at the corner's temperature; the 27 C pick judged at the corner, and its neighbour across the nearer code boundary |
| model | gm_cell, capbank and input_block at the corner give the Verilog-A model's parameters, the offset from input_block's circuit with the corner's mismatch sample of seed 1; the transistors as that sample |
| skew | op_margins and gm_cell under headers of its own (benches/skews.py) |
| testctl_powerup | the sweep, then a power-up with nl_testctl in Icarus through d_cosim |
| blocker | no row: the sweep, then 3 ms transients with the adjacent tone raised by steps of sqrt(2) |
| iq | the pair with the supply through 10 Ohm: the sweep from 2 to 40 kHz at 25 points a decade, both channels driven, the pick on their mean in dB; then .ac from 2 to 25 kHz in 1 kHz steps, each channel driven alone; 240 / 238 / 221 s of CPU time at tt / slow / fast (one run each on 1ae76bd), and 2191 s for the 10 samples at tt on 83387f5 |
| iq_testpath | the pair: the sweep with channel I's path on; then .ac at 4 kHz with each channel's path on in turn (the other state reached by switching the enables), each channel driven alone; 240 / 249 / 214 s of CPU time at tt / slow / fast (on 1ae76bd) |
