power: supply power of the whole circuit, test path off, from a settled transient
.param ramp=1 tramp=10u f1=2k a1=0 f2=25k a2=0 tdel=0 b2=0 b1=1 b0=1
.include $ROOT/cells/nl_ladder.spice
.include $ROOT/cells/nl_chan.spice
.include $ROOT/cells/nl_top.spice
.include $ROOT/benches/fixture.inc
* KLU: the extracted input stage's coupling capacitors make the default
* solver's factorisation about 30 times slower; rshunt (1 TOhm a node)
* gives its capacitor-only nets a DC path (benches/circuit.py, KLU)
.option klu rshunt=1e12
.option method=gear reltol=1e-4
.save i(vdd) v(vdd) v(xdut.ibn) v(outp) v(outn)
.control
set num_threads=1
tran 1u 1m 0 2u
* the supply's settled value (its source's dc is 0 V, the power-up's start)
meas tran vv avg v(vdd) from=0.9m to=1m
meas tran iavg avg i(vdd) from=0.9m to=1m
meas tran vbn avg v(xdut.ibn) from=0.9m to=1m
* a dead bias draws almost nothing and would pass: print no figure then
if vbn < 0.25
  echo "power: bias dead (ibn = $&vbn V), no figure"
else
  let p_mw = -iavg * vv * 1e3
  let i_ua = -iavg * 1e6
  echo "p_mw = $&p_mw"
  echo "i_ua = $&i_ua"
end
.endc
.end
