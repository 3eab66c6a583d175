short_dc: DC between the test pads in the shorted-input state, one mismatch sample a run
.param ramp=1 tramp=10u f1=2k a1=0 f2=25k a2=0 tdel=0 b2=0 b1=1 b0=1
.include $ROOT/cells/nl_ladder.spice
.include $ROOT/cells/nl_chan.spice
.include $ROOT/cells/nl_top.spice
.include $ROOT/benches/fixture.inc
* test pins through 1 kOhm, rising with the supply
Vten ten 0 dc 0 pwl(0 0 {tramp} {vdd})
Rten ten test_en 1k
Vtsh tsh 0 dc 0 pwl(0 0 {tramp} {vdd})
Rtsh tsh test_short 1k
Vtsl tsl 0 dc 0
Rtsl tsl test_sel 1k
* KLU with rshunt, as every deck without .noise (benches/circuit.py, KLU)
.option klu rshunt=1e12
.option method=gear reltol=1e-4
.save v(tpadp) v(tpadn) v(xdut.ibn)
.control
set num_threads=1
tran 1u 1.5m 0 2u
let vd = v(tpadp) - v(tpadn)
meas tran vpad avg vd from=1.4m to=1.5m
meas tran vbn avg v(xdut.ibn) from=1.4m to=1.5m
meas tran vmax max vd from=1.4m to=1.5m
meas tran vmin min vd from=1.4m to=1.5m
let vdrift = vmax - vmin
if vbn < 0.25
  echo "short_dc: bias dead in the transient (ibn = $&vbn V), no figure"
else
  if vdrift > 2e-3
    echo "short_dc: pads not settled ($&vdrift V of drift), no figure"
  else
    let pad_dc_mv = 1e3 * vpad
    echo "pad_dc_mv = $&pad_dc_mv"
  end
end
.endc
.end
