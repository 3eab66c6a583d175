iq_power: supply power of the I/Q pair, test paths off, from a settled transient
.param ramp=1 tramp=10u f1=2k a1=0 f2=25k a2=0 tdel=0 b2=0 b1=1 b0=1 rsup=0
.include $ROOT/cells/nl_ladder.spice
.include $ROOT/cells/nl_chan.spice
.include $ROOT/cells/nl_iq.spice
.include $ROOT/benches/fixture_iq.inc
.option klu rshunt=1e12
.option method=gear reltol=1e-4
.save i(vdd) v(vdd) v(xdut.ibn)
.control
set num_threads=1
* steps up to 10 us: the power is read from the settled end
tran 1u 1m 0 10u
meas tran vv avg v(vdd) from=0.9m to=1m
meas tran iavg avg i(vdd) from=0.9m to=1m
meas tran vbn avg v(xdut.ibn) from=0.9m to=1m
if vbn < 0.25
  echo "iq_power: bias dead (ibn = $&vbn V), no figure"
else
  let p_mw = -iavg * vv * 1e3
  let i_ua = -iavg * 1e6
  echo "p_mw = $&p_mw"
  echo "i_ua = $&i_ua"
end
.endc
.end
