* wtrip: write trip of mb_bit8t (architecture, section 2, Write trip)
* Q holds 1 (.nodeset on the storage ports, released before the sweep's first point settles);
* WWL = WBLB = vdd; WBL swept down from vdd in vdd/1000 steps, each point starting from the last,
* so the cell keeps its state until it flips by itself. The curve goes to the run folder;
* benches/wtrip_post.py prints trip_mv, the WBL voltage at which Q falls through QB.
* Models, temperature, vdd and the cell come from signoff (or benches/run_deck.py in the tests).
.param vdd=1.8

vdd vdd 0 {vdd}
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
xdut wwl rwl wbl wblb rbl vdd 0 vdd 0 q qb mb_bit8t
.nodeset v(q)={vdd} v(qb)=0

.control
set wr_vecnames
set wr_singlescale
op
let vtop = v(vdd)
let vstep = vtop/1000
set vtop = "$&vtop"
set vstep = "$&vstep"
dc vwbl $vtop 0 -$vstep
wrdata wtrip_dc.dat v(wbl) v(q) v(qb)
.endc
.end
