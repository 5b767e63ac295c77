* snm: hold butterfly of mb_bit8t (architecture, section 2, Hold SNM)
* WWL = RWL = 0, bit lines at vdd. Sweep 1 forces Q and records QB; sweep 2 forces QB and
* records Q. Both curves go to the run folder; benches/snm_post.py prints hold_mv from them.
* Models, temperature, vdd and the cell come from signoff (or benches/run_deck.py in the tests).
.param vdd=1.8

vdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
xdut wwl rwl wbl wblb rbl vdd 0 vdd 0 q qb mb_bit8t

* Norton force of 1 kS from the sweep source: holds the node within 1 uV of vforce, and draws
* nothing when its select source is 0, so one cell (one mismatch sample) gives both curves.
vforce force 0 0
vsel_q sel_q 0 1
vsel_qb sel_qb 0 0
bforce_q 0 q i = v(sel_q)*1e3*(v(force)-v(q))
bforce_qb 0 qb i = v(sel_qb)*1e3*(v(force)-v(qb))

.control
set wr_vecnames
set wr_singlescale
op
let vtop = v(vdd)
let vstep = vtop/1000
* shell variables outlive the op plot
set vtop = "$&vtop"
set vstep = "$&vstep"
dc vforce 0 $vtop $vstep
wrdata snm_q.dat v(q) v(qb)
alter vsel_q dc=0
alter vsel_qb dc=1
dc vforce 0 $vtop $vstep
wrdata snm_qb.dat v(qb) v(q)
.endc
.end
