* switch_coff: capacitance at A of mb_switch while it is off (EN = 0), for the capacitor bank
* Own characterisation, not a signoff bench (architecture, section 9: the bank's units hang on this
* switch). B held at vdd/2; A at vdd/2. Two ways: the small-signal admittance at 1 MHz
* (c_off_ac_ff), and the charge drawn by a 10 mV step on A, integrated over 20 ns (c_off_tran_ff).
* Models, temperature, vdd and the cell from benches/run_deck.py.
.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 0
va a 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 1n {vdd/2} 1.1n {vdd/2+0.01})
vb b 0 {vdd/2}
xsw a b en vdd 0 mb_switch

.control
ac lin 1 1meg 1meg
let c_off_ac_ff = imag(-i(va)) / (2 * pi * 1e6) * 1e15
print c_off_ac_ff
tran 0.01n 21n
* charge into A (i(va) is negative when current flows out of its + node into A)
meas tran q_c integ i(va) from=0.5n to=21n
let c_off_tran_ff = -q_c / 0.01 * 1e15
print c_off_tran_ff
.endc
.end
