* wtrip_ramp: write trip of mb_bit8t from a slow WBL ramp (own check of benches/wtrip.sp)
* The bias of benches/wtrip.sp, but WBL ramps down from vdd in a transient of 100 us (18 mV/us at
* 1.8 V), slow beside the cell's flip, so the trip it shows is the DC one to within a few mV.
* Q starts at 1 by .ic on the storage ports. tests/test_wtrip.py reads the ramp with
* benches/wtrip_calc.py and compares it with the DC sweep. Not a signoff bench.
* Models, temperature, vdd and the cell come from signoff (or benches/run_deck.py in the tests).
.param vdd=1.8

vdd vdd 0 {vdd}
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vwbl wbl 0 pwl(0 {vdd} 1u {vdd} 101u 0)
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
xdut wwl rwl wbl wblb rbl vdd 0 vdd 0 q qb mb_bit8t
.ic v(q)={vdd} v(qb)=0

.control
set wr_vecnames
set wr_singlescale
* steps of at most 20 ns: 0.36 mV of WBL at 1.8 V
tran 20n 101u 0 20n
wrdata wtrip_ramp.dat v(wbl) v(q) v(qb)
.endc
.end
