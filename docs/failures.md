# Design failures

Each failure met while building nesbit-ladder, with its cause and its fix.
Figures name the run that showed them (all schematic unless said).

## nl_testpath

1. **Degenerated follower source in triode.** An exact k = 8 copy of the
   degenerated ibp master under each PMOS follower left the source 0.05 V at
   tt: 0.11 V of degeneration plus the follower's 0.44 V gate-source voltage
   did not fit under vdd - (vcm + Vsg). The test-pad gain read -2.08 dB at tt
   and worse at slow (testpath_block bench). Fix: a plain local PMOS mirror
   fed by a k = 1 copy of the master (docs/interfaces.md allows a local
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
