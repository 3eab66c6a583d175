nl_capbank: C0, code 7 / code 0 ratio, R_on of the largest unit, Q at 9 kHz, C at each code
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
vcm b 0 {vdd/2}
va a 0 dc {vdd/2} ac 1
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
XDUT a b t2 t1 t0 vdd 0 nl_capbank c0=200p cu=80p
.control
set num_threads=1
ac lin 1 9k 9k
let y = -i(va)
let c_0 = imag(y)/(2*pi*9k)
let c0pf = c_0*1e12
set c0s = $&c_0
echo "c0_pf = $&c0pf"
op
let vv = v(vdd)
set vvs = $&vv
alter vt2 dc = $vvs
alter vt1 dc = $vvs
alter vt0 dc = $vvs
ac lin 1 9k 9k
let y7 = -i(va)
let c_7 = imag(y7)/(2*pi*9k)
let ratio = c_7/$c0s
let q = imag(y7)/real(y7)
echo "ratio = $&ratio"
echo "q = $&q"
op
let gon = @n.xdut.xn4a.nsg13_lv_nmos[gds] + @n.xdut.xp4a.nsg13_lv_pmos[gds]
let ron = 1/gon
echo "ron_ohm = $&ron"
* the limit: 1/(300*w_p*C_half), C_half = 2*cu = 160 pF
let ronmax = 1/(300*2*pi*8.5e3*160e-12)
echo "ron_max_ohm = $&ronmax"
* THE BANK'S CAPACITANCE AT EACH CODE
* 9 kHz (the Verilog-A model's node
* capacitances: each bank of nl_ladder is this bank scaled by its c0/200 pF) ----
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
ac lin 1 9k 9k
let ck = imag(-i(va))/(2*pi*9k)*1e12
echo "c_code0_pf = $&ck"
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = $vvs
ac lin 1 9k 9k
let ck = imag(-i(va))/(2*pi*9k)*1e12
echo "c_code1_pf = $&ck"
alter vt2 dc = 0
alter vt1 dc = $vvs
alter vt0 dc = 0
ac lin 1 9k 9k
let ck = imag(-i(va))/(2*pi*9k)*1e12
echo "c_code2_pf = $&ck"
alter vt2 dc = 0
alter vt1 dc = $vvs
alter vt0 dc = $vvs
ac lin 1 9k 9k
let ck = imag(-i(va))/(2*pi*9k)*1e12
echo "c_code3_pf = $&ck"
alter vt2 dc = $vvs
alter vt1 dc = 0
alter vt0 dc = 0
ac lin 1 9k 9k
let ck = imag(-i(va))/(2*pi*9k)*1e12
echo "c_code4_pf = $&ck"
alter vt2 dc = $vvs
alter vt1 dc = 0
alter vt0 dc = $vvs
ac lin 1 9k 9k
let ck = imag(-i(va))/(2*pi*9k)*1e12
echo "c_code5_pf = $&ck"
alter vt2 dc = $vvs
alter vt1 dc = $vvs
alter vt0 dc = 0
ac lin 1 9k 9k
let ck = imag(-i(va))/(2*pi*9k)*1e12
echo "c_code6_pf = $&ck"
alter vt2 dc = $vvs
alter vt1 dc = $vvs
alter vt0 dc = $vvs
ac lin 1 9k 9k
let ck = imag(-i(va))/(2*pi*9k)*1e12
echo "c_code7_pf = $&ck"
.endc
.end
