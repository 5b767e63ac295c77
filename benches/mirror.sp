* mirror: current error of the 1:1 mirror mb_mirror (architecture, section 2, row mirror_error)
* 10 uA into IN from the supply, OUT held at vdd/2; error_pct = |I_OUT / I_IN - 1| x 100,
* both currents read from ammeters (0 V sources) at the operating point.
* Models, temperature, vdd and the cell come from signoff (or benches/run_deck.py).
.param vdd=1.8
.param iin=10u

vdd vdd 0 {vdd}
iin vdd inx {iin}
vin_a inx in 0
vout out 0 {vdd/2}
xdut in out 0 mb_mirror

.control
op
* i(vin_a) is the current into IN; i(vout) is negative, the current into OUT leaves its + node
let error_pct = abs(-i(vout) / i(vin_a) - 1) * 100
print error_pct
.endc
.end
