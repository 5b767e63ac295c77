* read_rbl_hand: the second simulation of the read column bench's RBL figures (benches/char/read_column.py --hand)
* Own characterisation (issue 9). Column 0 of mb_array16x16 with its mb_rbl and mb_rdlat as in
* benches/char/read_column.sp, but nothing clocked: RWL of row A = 5 held at vdd, every other RWL low;
* PHLB at vdd (precharge off); RE high, REB low (the RD latch open), 20 fF on RD; RBL of columns 1-15 at vdd.
* RBL is driven by the source vrbl, RWL of row A by vrwl5:
*  1. rd_case = 0 (row A stores 0, its stack conducts): dc sweep of vrbl from vdd to 0 in 73 steps at 13
*     levels of RWL from 0 to vdd: the current that the column draws out of RBL, i_rbl = -i(vrbl) (the
*     read stack less the keeper and the precharge pfet's off current); then, at 13 levels of RBL from
*     vdd/2 to vdd with RWL at vdd, an ac analysis at 1 GHz: RBL's capacitance C = -Im(i(vrbl)) / (2 pi f)
*     (wiring, junctions, gates and the sense inverter's Miller part at that bias).
*  2. rd_case = 1 (row A stores 1, the other rows 0: the leakiest case): dc sweep of vrbl from vdd to 0 in
*     361 steps, RWL at vdd.
* read_column.py integrates C dV/dt = -i_rbl(V, RWL(t)) with the bench's own RWL waveform, from RWL's 10 %
* to RBL's vdd/2, to set against rbl_ns; and takes the levels where i_rbl turns from drawn to fed (RWL at
* vdd) to set against the lowest RBL of a read of 0 and the operating point's RBL, with and without the
* keeper. Storage by .nodeset (a dc sweep ignores .ic); the sweeps write two storage nets so that
* read_column.py can check that they held.
* Models, temperature, vdd and the cell netlists come from benches/char/read_column.py.
.param vdd=1.8
.param rd_case=0
.csparam vdd={vdd}
.csparam rd_case={rd_case}
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
vphlb phlb 0 {vdd}
vre re 0 {vdd}
vreb reb 0 0
vrwl5 rwl5 0 {vdd}
vrbl rbl0 0 dc {vdd} ac 1
vrblx rblx 0 {vdd}
xarr 0 0 0 0 0 0 0 0 0 0 0 rwl5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd rbl0 vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vss mb_array16x16
xrbl0 rbl0 phlb sb0 vdd vss mb_rbl
xrdl0 sb0 re reb rd0 vdd vss mb_rdlat
crd0 rd0 0 20f

* storage of column 0 (the other columns' stacks draw from vrblx only): row A holds rd_case, the others 1 - rd_case
.nodeset v(xarr.q0_0)={(1-rd_case)*vdd} v(xarr.qb0_0)={rd_case*vdd} v(xarr.q1_0)={(1-rd_case)*vdd} v(xarr.qb1_0)={rd_case*vdd}
.nodeset v(xarr.q2_0)={(1-rd_case)*vdd} v(xarr.qb2_0)={rd_case*vdd} v(xarr.q3_0)={(1-rd_case)*vdd} v(xarr.qb3_0)={rd_case*vdd}
.nodeset v(xarr.q4_0)={(1-rd_case)*vdd} v(xarr.qb4_0)={rd_case*vdd} v(xarr.q5_0)={rd_case*vdd} v(xarr.qb5_0)={(1-rd_case)*vdd}
.nodeset v(xarr.q6_0)={(1-rd_case)*vdd} v(xarr.qb6_0)={rd_case*vdd} v(xarr.q7_0)={(1-rd_case)*vdd} v(xarr.qb7_0)={rd_case*vdd}
.nodeset v(xarr.q8_0)={(1-rd_case)*vdd} v(xarr.qb8_0)={rd_case*vdd} v(xarr.q9_0)={(1-rd_case)*vdd} v(xarr.qb9_0)={rd_case*vdd}
.nodeset v(xarr.q10_0)={(1-rd_case)*vdd} v(xarr.qb10_0)={rd_case*vdd} v(xarr.q11_0)={(1-rd_case)*vdd} v(xarr.qb11_0)={rd_case*vdd}
.nodeset v(xarr.q12_0)={(1-rd_case)*vdd} v(xarr.qb12_0)={rd_case*vdd} v(xarr.q13_0)={(1-rd_case)*vdd} v(xarr.qb13_0)={rd_case*vdd}
.nodeset v(xarr.q14_0)={(1-rd_case)*vdd} v(xarr.qb14_0)={rd_case*vdd} v(xarr.q15_0)={(1-rd_case)*vdd} v(xarr.qb15_0)={rd_case*vdd}
.nodeset v(rd0)={rd_case*vdd}

.control
set wr_vecnames
set wr_singlescale
let vtop = vdd
set vtop = "$&vtop"
if rd_case = 0
  let vstep = vdd/72
  let vrstep = vdd/12
  set vstep = "$&vstep"
  set vrstep = "$&vrstep"
  dc vrbl $vtop 0 -$vstep vrwl5 0 $vtop $vrstep
  let i_rbl = -i(vrbl)
  wrdata read_rbl_hand_iv0.dat i_rbl v(sb0) v(xarr.qb5_0) v(xarr.qb6_0) v(rwl5)
  alter vrwl5 dc = $vtop
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
    let lev = $vtop/2 + $k*$vtop/24
    set lev = "$&lev"
    alter vrbl dc = $lev
    ac lin 1 1e9 1e9
    let c_f = -imag(i(vrbl))/(2*pi*1e9)
    echo "hand_c $lev $&c_f"
  end
else
  let vstep = vdd/360
  set vstep = "$&vstep"
  dc vrbl $vtop 0 -$vstep
  let i_rbl = -i(vrbl)
  wrdata read_rbl_hand_iv1.dat i_rbl v(sb0) v(xarr.qb5_0) v(xarr.qb6_0) v(rwl5)
end
.endc
.end
