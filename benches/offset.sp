offset: input-referred offset of the whole circuit, untrimmed, one mismatch sample a run
* nl_top from a power-up ramp, no signal, test pins open, trim code 3 (the
* code moves no DC). The output's differential DC is averaged over the last
* 100 us of a 1.5 ms transient (the ladder's slowest mode, about 0.3 ms, has
* settled by then) and referred to the input by this sample's own gain at
* 200 Hz (.ac about the operating point, which must agree with the
* transient's: the bench checks the ibn bus in both).
.param tramp=10u f1=2k a1=0 f2=25k a2=0 tdel=0 b2=0 b1=1 b0=1
.include $ROOT/cells/nl_ladder.spice
.include $ROOT/cells/nl_top.spice
.include $ROOT/benches/fixture.inc
* KLU: the extracted input stage's coupling capacitors make the default
* solver's factorisation about 30 times slower; rshunt (1 TOhm a node)
* gives its capacitor-only nets a DC path (benches/run.py, KLU)
.option klu rshunt=1e12
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xdut.ibn)
.control
set num_threads=1
tran 1u 1.5m 0 2u
let vd = v(outp) - v(outn)
meas tran vout avg vd from=1.4m to=1.5m
meas tran vbn avg v(xdut.ibn) from=1.4m to=1.5m
meas tran vmax max vd from=1.4m to=1.5m
meas tran vmin min vd from=1.4m to=1.5m
let vdrift = vmax - vmin
* keep the transient's figures as strings: the plots below hide its vectors
set vout_s = "$&vout"
set vbn_s = "$&vbn"
set vdrift_s = "$&vdrift"
op
let vbnop = v(xdut.ibn)
set vbnop_s = "$&vbnop"
ac lin 1 200 200
let g = abs(v(outp,outn))
let gdb = 20*log10(g)
let vout = $vout_s
let vbn = $vbn_s
let vdrift = $vdrift_s
let vbnop = $vbnop_s
if vbn < 0.25
  echo "offset: bias dead in the transient (ibn = $&vbn V), no figure"
else
  if vbnop < 0.25
    echo "offset: bias dead at the operating point, no figure"
  else
    if vdrift > 2e-3
      echo "offset: output not settled ($&vdrift V of drift), no figure"
    else
      let vos_mv = 1e3 * vout / g
      echo "gain_200hz_db = $&gdb"
      echo "vos_mv = $&vos_mv"
    end
  end
end
.endc
.end
