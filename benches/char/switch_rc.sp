* switch_rc: on-resistance of mb_switch from the charge of a capacitor through it
* Own characterisation, not a signoff bench: the second simulation that benches/switch.sp is compared
* with (benches/char/switch_rc.py). EN = vdd; A held 0.5 mV above vdd/2; B, loaded with cload, starts
* 0.5 mV below (.ic, released after the operating point). v(a) - v(b) decays as exp(-t/tau),
* tau = ron (cload + the cell's own capacitance at B), so ron_rc_ohm = tau / cload. The 1 mV step
* keeps ron within about 3 % over the decay where the nfet carries the switch in weak inversion.
* Models, temperature, vdd and the cell from benches/run_deck.py.
.param vdd=1.8
.param cload=100p

vdd vdd 0 {vdd}
ven en 0 {vdd}
va a 0 {vdd/2+0.0005}
cb b 0 {cload}
.ic v(b)={vdd/2-0.0005}
xsw a b en vdd 0 mb_switch
* the difference, for the measure; a B-source output draws nothing from a or b
bd d 0 v=v(a)-v(b)

.control
* 100 pF through up to 1 kohm: tau up to 100 ns; 0.05 ns steps resolve the 5 ns of the fast corners
tran 0.05n 500n
let d0 = v(d)[0]
let thr = d0 / exp(1)
meas tran tau_s when v(d)=$&thr fall=1
let ron_rc_ohm = tau_s / 100e-12
print d0 ron_rc_ohm
.endc
.end
