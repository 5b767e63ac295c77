* pulldown_sweep: hold SNM of mb_bit8t against its pull-down widths (design review, finding L1)
* Own characterisation, not a signoff bench: a DC sweep of the schematic, not of the extraction.
* benches/char/pulldown_sweep.py runs it in a run folder that holds
*   case.spice         .lib CORNER, .temp, .param vdd wpd1 wpd2, .csparam vdd
*   mb_bit8t_wpd.spice the subcircuit rendered from motif_bank/netlist/templates/mb_bit8t.spice.j2
*                      with w={wpd1} on XPD1 and w={wpd2} on XPD2
* Hold: WWL = RWL = 0, bit lines at vdd, bodies VPB = vdd and VNB = 0 (architecture, section 2).
.include case.spice
.include mb_bit8t_wpd.spice

vdd vdd 0 {vdd}
vzero zero 0 0

* Seevinck's rotated axes, drawn in the circuit: copy a holds Q - QB = d and so walks curve QB = f(Q)
* at rotated abscissa u = d/sqrt(2); copy b holds Q - QB = d along Q = g(QB). Both curves are
* met at the same u, so the side of the square between them is ((Qa + QBa) - (Qb + QBb)) / 2.
vd d 0 0
xa zero zero vdd vdd vdd vdd 0 vdd 0 qa qba mb_bit8t
bqa qa 0 v = v(qba) + v(d)
xb zero zero vdd vdd vdd vdd 0 vdd 0 qb qbb mb_bit8t
bqbb qbb 0 v = v(qb) - v(d)

* The plain butterfly, for the driver's second calculation: copy c forces Q and records QB,
* copy d forces QB and records Q.
vx x 0 0
xc zero zero vdd vdd vdd vdd 0 vdd 0 qc qbc mb_bit8t
bqc qc 0 v = v(x)
xd zero zero vdd vdd vdd vdd 0 vdd 0 qd qbd mb_bit8t
bqbd qbd 0 v = v(x)

.control
set num_threads = 1
set wr_vecnames
set wr_singlescale
let vtop = vdd
let vlow = -vdd
set vtop = "$&vtop"
set vlow = "$&vlow"
dc vd $vlow $vtop 1m
* side of the square at each u, in mV: positive in the lobe Q = 0, negative in the lobe Q = 1
let side_mv = 500 * ((v(qa) + v(qba)) - (v(qb) + v(qbb)))
let side_neg_mv = -side_mv
meas dc lobe_q0_mv max side_mv
meas dc lobe_q1_mv max side_neg_mv
if lobe_q0_mv < lobe_q1_mv
  let hold_mv = lobe_q0_mv
else
  let hold_mv = lobe_q1_mv
end
print hold_mv
wrdata rotated.dat v(qa) v(qba) v(qb) v(qbb)
dc vx 0 $vtop 1m
wrdata plain.dat v(qc) v(qbc) v(qbd) v(qd)
.endc
.end
