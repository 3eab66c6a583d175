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
* known_loop_diff: two such loops cross-coupled as a fully differential
* amplifier. Both inputs see Zin; the differential part is -6 with a pole at
* 1 MHz, the common-mode part -2.4 with a pole at 3 MHz, so the differential
* loop gain is the loop above (5 at DC) and the common-mode loop gain
* 2.4/(1 + s/w3) * Zin/(Zin + Zs) (2 at DC).
.subckt known_loop_diff
rinp gp 0 2k
cinp gp 0 10p
rinn gn 0 2k
cinn gn 0 10p
ed ad 0 gp gn -6
rd ad bd 1k
cd bd 0 {1/(2*3.141592653589793*1e6*1e3)}
ec1 ac xc gp 0 -1.2
ec2 xc 0 gn 0 -1.2
rc ac bc 1k
cc bc 0 {1/(2*3.141592653589793*3e6*1e3)}
eop1 op yp bc 0 1
eop2 yp 0 bd 0 0.5
eon1 on yn bc 0 1
eon2 yn 0 bd 0 -0.5
rsp op brk_gp 400
rsn on brk_gn 400
.ends known_loop_diff
