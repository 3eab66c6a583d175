* known_loop.cir: an ideal feedback loop of known loop gain, written for
* tests/test_loop.py (made up, no kit devices). The amplifier's input g sees
* Zin = 2 kOhm || 10 pF; the amplifier is -6 with a pole at 1 MHz (e1, r1,
* c1, e2); it drives the feedback side through Zs = 400 Ohm, to brk_g, which
* the probe joins back to g. Loop gain T = 6/(1 + s/w1) * Zin/(Zin + Zs):
* 5 at DC.
.subckt known_loop
rin g 0 2k
cin g 0 10p
e1 a 0 g 0 -6
r1 a b 1k
c1 b 0 {1/(2*3.141592653589793*1e6*1e3)}
e2 o 0 b 0 1
rs o brk_g 400
.ends known_loop
