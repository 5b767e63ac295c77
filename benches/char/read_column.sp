* read_column: one column of mb_rf16x16's read port: CLK rising to RD, split; the long high phase
* Own characterisation (issue 9), not a signoff bench; benches/char/read_column.py runs it at every corner
* and computes the figures from the waveform it writes (benches/char/read_column_calc.py).
* The circuit (architecture, section 3): mb_clkd; mb_latch for REN and RA[3:0] (open while CLK and CLKD
* are low, giving REN_l, RA_l); the read decoder mb_dec4x16 on RA_l; 8 mb_wldrv2 (RWL = DEC & REN_l & CLK) on the 16 rows of
* mb_array16x16; column 0's mb_rbl and mb_rdlat with 20 fF on RD; mb_rdctl (PHLB, RE, REB). Columns 1-15
* get their own mb_rbl and mb_rdlat, so that PHLB, RE and REB carry their 16 columns' gates, but their
* RBL is held at vdd by a source: only column 0 is read.
* Storage is set by .ic on the array's storage nets (q<r>_<c>, qb<r>_<c>): allowed in this
* characterisation bench only; the access bench writes through the write port (architecture, section 7).
* Case rd_case: row A = 5 holds rd_case in every column, every other row 1 - rd_case.
* CLK: rising through vdd/2 at 2n, 12n, 27n, 37n, falling at 7n, 22n, 32n, 42n
* (edge 2 has a 10 ns high phase), 0.2 ns from 10 to 90 %. Edge 1 reads row B = 10, edge 2 row A,
* edge 3 is idle (REN low), edge 4 reads row B. REN and RA hold each edge's value from 1 ns before to
* 0.3 ns after it and the inverse outside (every address bit differs between A and B), so every input
* changes at both limits of the interface (architecture, section 3). At t = 0 they stand at REN = 1, RA = A,
* the operating point's values, and the input latches start there (.ic on their loops).
* run_tran = 1: the transient, written to read_column_case<rd_case>.dat, and meas lines of edge 2.
* run_op = 1: the long high phase (architecture, section 2, cycle errors): every source held at its
* high-phase level (CLK, REN high; RA = A) for 1 s from the precharged state (RBL at vdd, the storage and
* the input latches set by .ic); RBL and RD at its end are the operating point that the high phase tends
* to, and rbl_late_v (at 0.9 s) shows that RBL has settled. An .op alone is not used: the keeper and the
* sense inverter make two states (RBL high, keeper on; RBL low, keeper off) and the solver lands on
* either. With rd_case = 1 this reads a 1 while the 15 other rows store 0, the leakiest case.
* Models, temperature, vdd and the cell netlists come from benches/char/read_column.py.
.param vdd=1.8
.param rd_case=1
.param run_op=0
.param run_tran=1
.param tstop=44n
* 75 um of met2 on each column-wide line (PHLB, RE, REB), not in the cells' own extraction
.param cwire=10f
.csparam vdd={vdd}
.csparam rd_case={rd_case}
.csparam run_op={run_op}
.csparam run_tran={run_tran}
.csparam tstop={tstop}
* KLU, as signoff's [spice] options = "klu" (architecture, section 8)
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 dc {1*vdd} pwl(0 {0*vdd} 1.875n {0*vdd} 2.125n {1*vdd} 6.875n {1*vdd} 7.125n {0*vdd} 11.875n {0*vdd} 12.125n {1*vdd} 21.875n {1*vdd} 22.125n {0*vdd} 26.875n {0*vdd} 27.125n {1*vdd} 31.875n {1*vdd} 32.125n {0*vdd} 36.875n {0*vdd} 37.125n {1*vdd} 41.875n {1*vdd} 42.125n {0*vdd})
vren ren 0 dc {1*vdd} pwl(0 {1*vdd} 0.3n {1*vdd} 0.55n {0*vdd} 0.75n {0*vdd} 1n {1*vdd} 2.3n {1*vdd} 2.55n {0*vdd} 10.75n {0*vdd} 11n {1*vdd} 12.3n {1*vdd} 12.55n {0*vdd} 24.5n {0*vdd} 24.75n {1*vdd} 25.75n {1*vdd} 26n {0*vdd} 27.3n {0*vdd} 27.55n {1*vdd} 34.5n {1*vdd} 34.75n {0*vdd} 35.75n {0*vdd} 36n {1*vdd} 37.3n {1*vdd} 37.55n {0*vdd})
vra0 ra0 0 dc {1*vdd} pwl(0 {1*vdd} 0.75n {1*vdd} 1n {0*vdd} 2.3n {0*vdd} 2.55n {1*vdd} 9.5n {1*vdd} 9.75n {0*vdd} 10.75n {0*vdd} 11n {1*vdd} 12.3n {1*vdd} 12.55n {0*vdd} 25.75n {0*vdd} 26n {1*vdd} 27.3n {1*vdd} 27.55n {0*vdd} 34.5n {0*vdd} 34.75n {1*vdd} 35.75n {1*vdd} 36n {0*vdd} 37.3n {0*vdd} 37.55n {1*vdd})
vra1 ra1 0 dc {0*vdd} pwl(0 {0*vdd} 0.75n {0*vdd} 1n {1*vdd} 2.3n {1*vdd} 2.55n {0*vdd} 9.5n {0*vdd} 9.75n {1*vdd} 10.75n {1*vdd} 11n {0*vdd} 12.3n {0*vdd} 12.55n {1*vdd} 25.75n {1*vdd} 26n {0*vdd} 27.3n {0*vdd} 27.55n {1*vdd} 34.5n {1*vdd} 34.75n {0*vdd} 35.75n {0*vdd} 36n {1*vdd} 37.3n {1*vdd} 37.55n {0*vdd})
vra2 ra2 0 dc {1*vdd} pwl(0 {1*vdd} 0.75n {1*vdd} 1n {0*vdd} 2.3n {0*vdd} 2.55n {1*vdd} 9.5n {1*vdd} 9.75n {0*vdd} 10.75n {0*vdd} 11n {1*vdd} 12.3n {1*vdd} 12.55n {0*vdd} 25.75n {0*vdd} 26n {1*vdd} 27.3n {1*vdd} 27.55n {0*vdd} 34.5n {0*vdd} 34.75n {1*vdd} 35.75n {1*vdd} 36n {0*vdd} 37.3n {0*vdd} 37.55n {1*vdd})
vra3 ra3 0 dc {0*vdd} pwl(0 {0*vdd} 0.75n {0*vdd} 1n {1*vdd} 2.3n {1*vdd} 2.55n {0*vdd} 9.5n {0*vdd} 9.75n {1*vdd} 10.75n {1*vdd} 11n {0*vdd} 12.3n {0*vdd} 12.55n {1*vdd} 25.75n {1*vdd} 26n {0*vdd} 27.3n {0*vdd} 27.55n {1*vdd} 34.5n {1*vdd} 34.75n {0*vdd} 35.75n {0*vdd} 36n {1*vdd} 37.3n {1*vdd} 37.55n {0*vdd})

xclkd clk clkd phl vdd vss mb_clkd
xlren ren clk clkd ren_l vdd vss mb_latch
xlra0 ra0 clk clkd ra_l0 vdd vss mb_latch
xlra1 ra1 clk clkd ra_l1 vdd vss mb_latch
xlra2 ra2 clk clkd ra_l2 vdd vss mb_latch
xlra3 ra3 clk clkd ra_l3 vdd vss mb_latch
xdec ra_l0 ra_l1 ra_l2 ra_l3 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 vdd vss mb_dec4x16
xrwl0 dec0 dec1 ren_l clk rwl0 rwl1 vdd vss mb_wldrv2
xrwl1 dec2 dec3 ren_l clk rwl2 rwl3 vdd vss mb_wldrv2
xrwl2 dec4 dec5 ren_l clk rwl4 rwl5 vdd vss mb_wldrv2
xrwl3 dec6 dec7 ren_l clk rwl6 rwl7 vdd vss mb_wldrv2
xrwl4 dec8 dec9 ren_l clk rwl8 rwl9 vdd vss mb_wldrv2
xrwl5 dec10 dec11 ren_l clk rwl10 rwl11 vdd vss mb_wldrv2
xrwl6 dec12 dec13 ren_l clk rwl12 rwl13 vdd vss mb_wldrv2
xrwl7 dec14 dec15 ren_l clk rwl14 rwl15 vdd vss mb_wldrv2
xctl clk clkd ren_l phlb re reb vdd vss mb_rdctl
cphlb phlb 0 {cwire}
cre re 0 {cwire}
creb reb 0 {cwire}
* the array: write port idle (WWL low, bit lines at vdd); RBL of columns 1-15 held at vdd
xarr 0 rwl0 0 rwl1 0 rwl2 0 rwl3 0 rwl4 0 rwl5 0 rwl6 0 rwl7 0 rwl8 0 rwl9 0 rwl10 0 rwl11 0 rwl12 0 rwl13 0 rwl14 0 rwl15 vdd vdd rbl0 vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vdd rblx vdd vss mb_array16x16
vrblx rblx 0 {vdd}
xrbl0 rbl0 phlb sb0 vdd vss mb_rbl
xrdl0 sb0 re reb rd0 vdd vss mb_rdlat
crd0 rd0 0 20f
xrbl1 rblx phlb sb1 vdd vss mb_rbl
xrdl1 sb1 re reb rd1 vdd vss mb_rdlat
crd1 rd1 0 20f
xrbl2 rblx phlb sb2 vdd vss mb_rbl
xrdl2 sb2 re reb rd2 vdd vss mb_rdlat
crd2 rd2 0 20f
xrbl3 rblx phlb sb3 vdd vss mb_rbl
xrdl3 sb3 re reb rd3 vdd vss mb_rdlat
crd3 rd3 0 20f
xrbl4 rblx phlb sb4 vdd vss mb_rbl
xrdl4 sb4 re reb rd4 vdd vss mb_rdlat
crd4 rd4 0 20f
xrbl5 rblx phlb sb5 vdd vss mb_rbl
xrdl5 sb5 re reb rd5 vdd vss mb_rdlat
crd5 rd5 0 20f
xrbl6 rblx phlb sb6 vdd vss mb_rbl
xrdl6 sb6 re reb rd6 vdd vss mb_rdlat
crd6 rd6 0 20f
xrbl7 rblx phlb sb7 vdd vss mb_rbl
xrdl7 sb7 re reb rd7 vdd vss mb_rdlat
crd7 rd7 0 20f
xrbl8 rblx phlb sb8 vdd vss mb_rbl
xrdl8 sb8 re reb rd8 vdd vss mb_rdlat
crd8 rd8 0 20f
xrbl9 rblx phlb sb9 vdd vss mb_rbl
xrdl9 sb9 re reb rd9 vdd vss mb_rdlat
crd9 rd9 0 20f
xrbl10 rblx phlb sb10 vdd vss mb_rbl
xrdl10 sb10 re reb rd10 vdd vss mb_rdlat
crd10 rd10 0 20f
xrbl11 rblx phlb sb11 vdd vss mb_rbl
xrdl11 sb11 re reb rd11 vdd vss mb_rdlat
crd11 rd11 0 20f
xrbl12 rblx phlb sb12 vdd vss mb_rbl
xrdl12 sb12 re reb rd12 vdd vss mb_rdlat
crd12 rd12 0 20f
xrbl13 rblx phlb sb13 vdd vss mb_rbl
xrdl13 sb13 re reb rd13 vdd vss mb_rdlat
crd13 rd13 0 20f
xrbl14 rblx phlb sb14 vdd vss mb_rbl
xrdl14 sb14 re reb rd14 vdd vss mb_rdlat
crd14 rd14 0 20f
xrbl15 rblx phlb sb15 vdd vss mb_rbl
xrdl15 sb15 re reb rd15 vdd vss mb_rdlat
crd15 rd15 0 20f

* storage: row A holds rd_case, every other row 1 - rd_case, in every column
.ic v(xarr.q0_0)={(1-rd_case)*vdd} v(xarr.qb0_0)={rd_case*vdd} v(xarr.q0_1)={(1-rd_case)*vdd} v(xarr.qb0_1)={rd_case*vdd} v(xarr.q0_2)={(1-rd_case)*vdd} v(xarr.qb0_2)={rd_case*vdd} v(xarr.q0_3)={(1-rd_case)*vdd} v(xarr.qb0_3)={rd_case*vdd}
.ic v(xarr.q0_4)={(1-rd_case)*vdd} v(xarr.qb0_4)={rd_case*vdd} v(xarr.q0_5)={(1-rd_case)*vdd} v(xarr.qb0_5)={rd_case*vdd} v(xarr.q0_6)={(1-rd_case)*vdd} v(xarr.qb0_6)={rd_case*vdd} v(xarr.q0_7)={(1-rd_case)*vdd} v(xarr.qb0_7)={rd_case*vdd}
.ic v(xarr.q0_8)={(1-rd_case)*vdd} v(xarr.qb0_8)={rd_case*vdd} v(xarr.q0_9)={(1-rd_case)*vdd} v(xarr.qb0_9)={rd_case*vdd} v(xarr.q0_10)={(1-rd_case)*vdd} v(xarr.qb0_10)={rd_case*vdd} v(xarr.q0_11)={(1-rd_case)*vdd} v(xarr.qb0_11)={rd_case*vdd}
.ic v(xarr.q0_12)={(1-rd_case)*vdd} v(xarr.qb0_12)={rd_case*vdd} v(xarr.q0_13)={(1-rd_case)*vdd} v(xarr.qb0_13)={rd_case*vdd} v(xarr.q0_14)={(1-rd_case)*vdd} v(xarr.qb0_14)={rd_case*vdd} v(xarr.q0_15)={(1-rd_case)*vdd} v(xarr.qb0_15)={rd_case*vdd}
.ic v(xarr.q1_0)={(1-rd_case)*vdd} v(xarr.qb1_0)={rd_case*vdd} v(xarr.q1_1)={(1-rd_case)*vdd} v(xarr.qb1_1)={rd_case*vdd} v(xarr.q1_2)={(1-rd_case)*vdd} v(xarr.qb1_2)={rd_case*vdd} v(xarr.q1_3)={(1-rd_case)*vdd} v(xarr.qb1_3)={rd_case*vdd}
.ic v(xarr.q1_4)={(1-rd_case)*vdd} v(xarr.qb1_4)={rd_case*vdd} v(xarr.q1_5)={(1-rd_case)*vdd} v(xarr.qb1_5)={rd_case*vdd} v(xarr.q1_6)={(1-rd_case)*vdd} v(xarr.qb1_6)={rd_case*vdd} v(xarr.q1_7)={(1-rd_case)*vdd} v(xarr.qb1_7)={rd_case*vdd}
.ic v(xarr.q1_8)={(1-rd_case)*vdd} v(xarr.qb1_8)={rd_case*vdd} v(xarr.q1_9)={(1-rd_case)*vdd} v(xarr.qb1_9)={rd_case*vdd} v(xarr.q1_10)={(1-rd_case)*vdd} v(xarr.qb1_10)={rd_case*vdd} v(xarr.q1_11)={(1-rd_case)*vdd} v(xarr.qb1_11)={rd_case*vdd}
.ic v(xarr.q1_12)={(1-rd_case)*vdd} v(xarr.qb1_12)={rd_case*vdd} v(xarr.q1_13)={(1-rd_case)*vdd} v(xarr.qb1_13)={rd_case*vdd} v(xarr.q1_14)={(1-rd_case)*vdd} v(xarr.qb1_14)={rd_case*vdd} v(xarr.q1_15)={(1-rd_case)*vdd} v(xarr.qb1_15)={rd_case*vdd}
.ic v(xarr.q2_0)={(1-rd_case)*vdd} v(xarr.qb2_0)={rd_case*vdd} v(xarr.q2_1)={(1-rd_case)*vdd} v(xarr.qb2_1)={rd_case*vdd} v(xarr.q2_2)={(1-rd_case)*vdd} v(xarr.qb2_2)={rd_case*vdd} v(xarr.q2_3)={(1-rd_case)*vdd} v(xarr.qb2_3)={rd_case*vdd}
.ic v(xarr.q2_4)={(1-rd_case)*vdd} v(xarr.qb2_4)={rd_case*vdd} v(xarr.q2_5)={(1-rd_case)*vdd} v(xarr.qb2_5)={rd_case*vdd} v(xarr.q2_6)={(1-rd_case)*vdd} v(xarr.qb2_6)={rd_case*vdd} v(xarr.q2_7)={(1-rd_case)*vdd} v(xarr.qb2_7)={rd_case*vdd}
.ic v(xarr.q2_8)={(1-rd_case)*vdd} v(xarr.qb2_8)={rd_case*vdd} v(xarr.q2_9)={(1-rd_case)*vdd} v(xarr.qb2_9)={rd_case*vdd} v(xarr.q2_10)={(1-rd_case)*vdd} v(xarr.qb2_10)={rd_case*vdd} v(xarr.q2_11)={(1-rd_case)*vdd} v(xarr.qb2_11)={rd_case*vdd}
.ic v(xarr.q2_12)={(1-rd_case)*vdd} v(xarr.qb2_12)={rd_case*vdd} v(xarr.q2_13)={(1-rd_case)*vdd} v(xarr.qb2_13)={rd_case*vdd} v(xarr.q2_14)={(1-rd_case)*vdd} v(xarr.qb2_14)={rd_case*vdd} v(xarr.q2_15)={(1-rd_case)*vdd} v(xarr.qb2_15)={rd_case*vdd}
.ic v(xarr.q3_0)={(1-rd_case)*vdd} v(xarr.qb3_0)={rd_case*vdd} v(xarr.q3_1)={(1-rd_case)*vdd} v(xarr.qb3_1)={rd_case*vdd} v(xarr.q3_2)={(1-rd_case)*vdd} v(xarr.qb3_2)={rd_case*vdd} v(xarr.q3_3)={(1-rd_case)*vdd} v(xarr.qb3_3)={rd_case*vdd}
.ic v(xarr.q3_4)={(1-rd_case)*vdd} v(xarr.qb3_4)={rd_case*vdd} v(xarr.q3_5)={(1-rd_case)*vdd} v(xarr.qb3_5)={rd_case*vdd} v(xarr.q3_6)={(1-rd_case)*vdd} v(xarr.qb3_6)={rd_case*vdd} v(xarr.q3_7)={(1-rd_case)*vdd} v(xarr.qb3_7)={rd_case*vdd}
.ic v(xarr.q3_8)={(1-rd_case)*vdd} v(xarr.qb3_8)={rd_case*vdd} v(xarr.q3_9)={(1-rd_case)*vdd} v(xarr.qb3_9)={rd_case*vdd} v(xarr.q3_10)={(1-rd_case)*vdd} v(xarr.qb3_10)={rd_case*vdd} v(xarr.q3_11)={(1-rd_case)*vdd} v(xarr.qb3_11)={rd_case*vdd}
.ic v(xarr.q3_12)={(1-rd_case)*vdd} v(xarr.qb3_12)={rd_case*vdd} v(xarr.q3_13)={(1-rd_case)*vdd} v(xarr.qb3_13)={rd_case*vdd} v(xarr.q3_14)={(1-rd_case)*vdd} v(xarr.qb3_14)={rd_case*vdd} v(xarr.q3_15)={(1-rd_case)*vdd} v(xarr.qb3_15)={rd_case*vdd}
.ic v(xarr.q4_0)={(1-rd_case)*vdd} v(xarr.qb4_0)={rd_case*vdd} v(xarr.q4_1)={(1-rd_case)*vdd} v(xarr.qb4_1)={rd_case*vdd} v(xarr.q4_2)={(1-rd_case)*vdd} v(xarr.qb4_2)={rd_case*vdd} v(xarr.q4_3)={(1-rd_case)*vdd} v(xarr.qb4_3)={rd_case*vdd}
.ic v(xarr.q4_4)={(1-rd_case)*vdd} v(xarr.qb4_4)={rd_case*vdd} v(xarr.q4_5)={(1-rd_case)*vdd} v(xarr.qb4_5)={rd_case*vdd} v(xarr.q4_6)={(1-rd_case)*vdd} v(xarr.qb4_6)={rd_case*vdd} v(xarr.q4_7)={(1-rd_case)*vdd} v(xarr.qb4_7)={rd_case*vdd}
.ic v(xarr.q4_8)={(1-rd_case)*vdd} v(xarr.qb4_8)={rd_case*vdd} v(xarr.q4_9)={(1-rd_case)*vdd} v(xarr.qb4_9)={rd_case*vdd} v(xarr.q4_10)={(1-rd_case)*vdd} v(xarr.qb4_10)={rd_case*vdd} v(xarr.q4_11)={(1-rd_case)*vdd} v(xarr.qb4_11)={rd_case*vdd}
.ic v(xarr.q4_12)={(1-rd_case)*vdd} v(xarr.qb4_12)={rd_case*vdd} v(xarr.q4_13)={(1-rd_case)*vdd} v(xarr.qb4_13)={rd_case*vdd} v(xarr.q4_14)={(1-rd_case)*vdd} v(xarr.qb4_14)={rd_case*vdd} v(xarr.q4_15)={(1-rd_case)*vdd} v(xarr.qb4_15)={rd_case*vdd}
.ic v(xarr.q5_0)={rd_case*vdd} v(xarr.qb5_0)={(1-rd_case)*vdd} v(xarr.q5_1)={rd_case*vdd} v(xarr.qb5_1)={(1-rd_case)*vdd} v(xarr.q5_2)={rd_case*vdd} v(xarr.qb5_2)={(1-rd_case)*vdd} v(xarr.q5_3)={rd_case*vdd} v(xarr.qb5_3)={(1-rd_case)*vdd}
.ic v(xarr.q5_4)={rd_case*vdd} v(xarr.qb5_4)={(1-rd_case)*vdd} v(xarr.q5_5)={rd_case*vdd} v(xarr.qb5_5)={(1-rd_case)*vdd} v(xarr.q5_6)={rd_case*vdd} v(xarr.qb5_6)={(1-rd_case)*vdd} v(xarr.q5_7)={rd_case*vdd} v(xarr.qb5_7)={(1-rd_case)*vdd}
.ic v(xarr.q5_8)={rd_case*vdd} v(xarr.qb5_8)={(1-rd_case)*vdd} v(xarr.q5_9)={rd_case*vdd} v(xarr.qb5_9)={(1-rd_case)*vdd} v(xarr.q5_10)={rd_case*vdd} v(xarr.qb5_10)={(1-rd_case)*vdd} v(xarr.q5_11)={rd_case*vdd} v(xarr.qb5_11)={(1-rd_case)*vdd}
.ic v(xarr.q5_12)={rd_case*vdd} v(xarr.qb5_12)={(1-rd_case)*vdd} v(xarr.q5_13)={rd_case*vdd} v(xarr.qb5_13)={(1-rd_case)*vdd} v(xarr.q5_14)={rd_case*vdd} v(xarr.qb5_14)={(1-rd_case)*vdd} v(xarr.q5_15)={rd_case*vdd} v(xarr.qb5_15)={(1-rd_case)*vdd}
.ic v(xarr.q6_0)={(1-rd_case)*vdd} v(xarr.qb6_0)={rd_case*vdd} v(xarr.q6_1)={(1-rd_case)*vdd} v(xarr.qb6_1)={rd_case*vdd} v(xarr.q6_2)={(1-rd_case)*vdd} v(xarr.qb6_2)={rd_case*vdd} v(xarr.q6_3)={(1-rd_case)*vdd} v(xarr.qb6_3)={rd_case*vdd}
.ic v(xarr.q6_4)={(1-rd_case)*vdd} v(xarr.qb6_4)={rd_case*vdd} v(xarr.q6_5)={(1-rd_case)*vdd} v(xarr.qb6_5)={rd_case*vdd} v(xarr.q6_6)={(1-rd_case)*vdd} v(xarr.qb6_6)={rd_case*vdd} v(xarr.q6_7)={(1-rd_case)*vdd} v(xarr.qb6_7)={rd_case*vdd}
.ic v(xarr.q6_8)={(1-rd_case)*vdd} v(xarr.qb6_8)={rd_case*vdd} v(xarr.q6_9)={(1-rd_case)*vdd} v(xarr.qb6_9)={rd_case*vdd} v(xarr.q6_10)={(1-rd_case)*vdd} v(xarr.qb6_10)={rd_case*vdd} v(xarr.q6_11)={(1-rd_case)*vdd} v(xarr.qb6_11)={rd_case*vdd}
.ic v(xarr.q6_12)={(1-rd_case)*vdd} v(xarr.qb6_12)={rd_case*vdd} v(xarr.q6_13)={(1-rd_case)*vdd} v(xarr.qb6_13)={rd_case*vdd} v(xarr.q6_14)={(1-rd_case)*vdd} v(xarr.qb6_14)={rd_case*vdd} v(xarr.q6_15)={(1-rd_case)*vdd} v(xarr.qb6_15)={rd_case*vdd}
.ic v(xarr.q7_0)={(1-rd_case)*vdd} v(xarr.qb7_0)={rd_case*vdd} v(xarr.q7_1)={(1-rd_case)*vdd} v(xarr.qb7_1)={rd_case*vdd} v(xarr.q7_2)={(1-rd_case)*vdd} v(xarr.qb7_2)={rd_case*vdd} v(xarr.q7_3)={(1-rd_case)*vdd} v(xarr.qb7_3)={rd_case*vdd}
.ic v(xarr.q7_4)={(1-rd_case)*vdd} v(xarr.qb7_4)={rd_case*vdd} v(xarr.q7_5)={(1-rd_case)*vdd} v(xarr.qb7_5)={rd_case*vdd} v(xarr.q7_6)={(1-rd_case)*vdd} v(xarr.qb7_6)={rd_case*vdd} v(xarr.q7_7)={(1-rd_case)*vdd} v(xarr.qb7_7)={rd_case*vdd}
.ic v(xarr.q7_8)={(1-rd_case)*vdd} v(xarr.qb7_8)={rd_case*vdd} v(xarr.q7_9)={(1-rd_case)*vdd} v(xarr.qb7_9)={rd_case*vdd} v(xarr.q7_10)={(1-rd_case)*vdd} v(xarr.qb7_10)={rd_case*vdd} v(xarr.q7_11)={(1-rd_case)*vdd} v(xarr.qb7_11)={rd_case*vdd}
.ic v(xarr.q7_12)={(1-rd_case)*vdd} v(xarr.qb7_12)={rd_case*vdd} v(xarr.q7_13)={(1-rd_case)*vdd} v(xarr.qb7_13)={rd_case*vdd} v(xarr.q7_14)={(1-rd_case)*vdd} v(xarr.qb7_14)={rd_case*vdd} v(xarr.q7_15)={(1-rd_case)*vdd} v(xarr.qb7_15)={rd_case*vdd}
.ic v(xarr.q8_0)={(1-rd_case)*vdd} v(xarr.qb8_0)={rd_case*vdd} v(xarr.q8_1)={(1-rd_case)*vdd} v(xarr.qb8_1)={rd_case*vdd} v(xarr.q8_2)={(1-rd_case)*vdd} v(xarr.qb8_2)={rd_case*vdd} v(xarr.q8_3)={(1-rd_case)*vdd} v(xarr.qb8_3)={rd_case*vdd}
.ic v(xarr.q8_4)={(1-rd_case)*vdd} v(xarr.qb8_4)={rd_case*vdd} v(xarr.q8_5)={(1-rd_case)*vdd} v(xarr.qb8_5)={rd_case*vdd} v(xarr.q8_6)={(1-rd_case)*vdd} v(xarr.qb8_6)={rd_case*vdd} v(xarr.q8_7)={(1-rd_case)*vdd} v(xarr.qb8_7)={rd_case*vdd}
.ic v(xarr.q8_8)={(1-rd_case)*vdd} v(xarr.qb8_8)={rd_case*vdd} v(xarr.q8_9)={(1-rd_case)*vdd} v(xarr.qb8_9)={rd_case*vdd} v(xarr.q8_10)={(1-rd_case)*vdd} v(xarr.qb8_10)={rd_case*vdd} v(xarr.q8_11)={(1-rd_case)*vdd} v(xarr.qb8_11)={rd_case*vdd}
.ic v(xarr.q8_12)={(1-rd_case)*vdd} v(xarr.qb8_12)={rd_case*vdd} v(xarr.q8_13)={(1-rd_case)*vdd} v(xarr.qb8_13)={rd_case*vdd} v(xarr.q8_14)={(1-rd_case)*vdd} v(xarr.qb8_14)={rd_case*vdd} v(xarr.q8_15)={(1-rd_case)*vdd} v(xarr.qb8_15)={rd_case*vdd}
.ic v(xarr.q9_0)={(1-rd_case)*vdd} v(xarr.qb9_0)={rd_case*vdd} v(xarr.q9_1)={(1-rd_case)*vdd} v(xarr.qb9_1)={rd_case*vdd} v(xarr.q9_2)={(1-rd_case)*vdd} v(xarr.qb9_2)={rd_case*vdd} v(xarr.q9_3)={(1-rd_case)*vdd} v(xarr.qb9_3)={rd_case*vdd}
.ic v(xarr.q9_4)={(1-rd_case)*vdd} v(xarr.qb9_4)={rd_case*vdd} v(xarr.q9_5)={(1-rd_case)*vdd} v(xarr.qb9_5)={rd_case*vdd} v(xarr.q9_6)={(1-rd_case)*vdd} v(xarr.qb9_6)={rd_case*vdd} v(xarr.q9_7)={(1-rd_case)*vdd} v(xarr.qb9_7)={rd_case*vdd}
.ic v(xarr.q9_8)={(1-rd_case)*vdd} v(xarr.qb9_8)={rd_case*vdd} v(xarr.q9_9)={(1-rd_case)*vdd} v(xarr.qb9_9)={rd_case*vdd} v(xarr.q9_10)={(1-rd_case)*vdd} v(xarr.qb9_10)={rd_case*vdd} v(xarr.q9_11)={(1-rd_case)*vdd} v(xarr.qb9_11)={rd_case*vdd}
.ic v(xarr.q9_12)={(1-rd_case)*vdd} v(xarr.qb9_12)={rd_case*vdd} v(xarr.q9_13)={(1-rd_case)*vdd} v(xarr.qb9_13)={rd_case*vdd} v(xarr.q9_14)={(1-rd_case)*vdd} v(xarr.qb9_14)={rd_case*vdd} v(xarr.q9_15)={(1-rd_case)*vdd} v(xarr.qb9_15)={rd_case*vdd}
.ic v(xarr.q10_0)={(1-rd_case)*vdd} v(xarr.qb10_0)={rd_case*vdd} v(xarr.q10_1)={(1-rd_case)*vdd} v(xarr.qb10_1)={rd_case*vdd} v(xarr.q10_2)={(1-rd_case)*vdd} v(xarr.qb10_2)={rd_case*vdd} v(xarr.q10_3)={(1-rd_case)*vdd} v(xarr.qb10_3)={rd_case*vdd}
.ic v(xarr.q10_4)={(1-rd_case)*vdd} v(xarr.qb10_4)={rd_case*vdd} v(xarr.q10_5)={(1-rd_case)*vdd} v(xarr.qb10_5)={rd_case*vdd} v(xarr.q10_6)={(1-rd_case)*vdd} v(xarr.qb10_6)={rd_case*vdd} v(xarr.q10_7)={(1-rd_case)*vdd} v(xarr.qb10_7)={rd_case*vdd}
.ic v(xarr.q10_8)={(1-rd_case)*vdd} v(xarr.qb10_8)={rd_case*vdd} v(xarr.q10_9)={(1-rd_case)*vdd} v(xarr.qb10_9)={rd_case*vdd} v(xarr.q10_10)={(1-rd_case)*vdd} v(xarr.qb10_10)={rd_case*vdd} v(xarr.q10_11)={(1-rd_case)*vdd} v(xarr.qb10_11)={rd_case*vdd}
.ic v(xarr.q10_12)={(1-rd_case)*vdd} v(xarr.qb10_12)={rd_case*vdd} v(xarr.q10_13)={(1-rd_case)*vdd} v(xarr.qb10_13)={rd_case*vdd} v(xarr.q10_14)={(1-rd_case)*vdd} v(xarr.qb10_14)={rd_case*vdd} v(xarr.q10_15)={(1-rd_case)*vdd} v(xarr.qb10_15)={rd_case*vdd}
.ic v(xarr.q11_0)={(1-rd_case)*vdd} v(xarr.qb11_0)={rd_case*vdd} v(xarr.q11_1)={(1-rd_case)*vdd} v(xarr.qb11_1)={rd_case*vdd} v(xarr.q11_2)={(1-rd_case)*vdd} v(xarr.qb11_2)={rd_case*vdd} v(xarr.q11_3)={(1-rd_case)*vdd} v(xarr.qb11_3)={rd_case*vdd}
.ic v(xarr.q11_4)={(1-rd_case)*vdd} v(xarr.qb11_4)={rd_case*vdd} v(xarr.q11_5)={(1-rd_case)*vdd} v(xarr.qb11_5)={rd_case*vdd} v(xarr.q11_6)={(1-rd_case)*vdd} v(xarr.qb11_6)={rd_case*vdd} v(xarr.q11_7)={(1-rd_case)*vdd} v(xarr.qb11_7)={rd_case*vdd}
.ic v(xarr.q11_8)={(1-rd_case)*vdd} v(xarr.qb11_8)={rd_case*vdd} v(xarr.q11_9)={(1-rd_case)*vdd} v(xarr.qb11_9)={rd_case*vdd} v(xarr.q11_10)={(1-rd_case)*vdd} v(xarr.qb11_10)={rd_case*vdd} v(xarr.q11_11)={(1-rd_case)*vdd} v(xarr.qb11_11)={rd_case*vdd}
.ic v(xarr.q11_12)={(1-rd_case)*vdd} v(xarr.qb11_12)={rd_case*vdd} v(xarr.q11_13)={(1-rd_case)*vdd} v(xarr.qb11_13)={rd_case*vdd} v(xarr.q11_14)={(1-rd_case)*vdd} v(xarr.qb11_14)={rd_case*vdd} v(xarr.q11_15)={(1-rd_case)*vdd} v(xarr.qb11_15)={rd_case*vdd}
.ic v(xarr.q12_0)={(1-rd_case)*vdd} v(xarr.qb12_0)={rd_case*vdd} v(xarr.q12_1)={(1-rd_case)*vdd} v(xarr.qb12_1)={rd_case*vdd} v(xarr.q12_2)={(1-rd_case)*vdd} v(xarr.qb12_2)={rd_case*vdd} v(xarr.q12_3)={(1-rd_case)*vdd} v(xarr.qb12_3)={rd_case*vdd}
.ic v(xarr.q12_4)={(1-rd_case)*vdd} v(xarr.qb12_4)={rd_case*vdd} v(xarr.q12_5)={(1-rd_case)*vdd} v(xarr.qb12_5)={rd_case*vdd} v(xarr.q12_6)={(1-rd_case)*vdd} v(xarr.qb12_6)={rd_case*vdd} v(xarr.q12_7)={(1-rd_case)*vdd} v(xarr.qb12_7)={rd_case*vdd}
.ic v(xarr.q12_8)={(1-rd_case)*vdd} v(xarr.qb12_8)={rd_case*vdd} v(xarr.q12_9)={(1-rd_case)*vdd} v(xarr.qb12_9)={rd_case*vdd} v(xarr.q12_10)={(1-rd_case)*vdd} v(xarr.qb12_10)={rd_case*vdd} v(xarr.q12_11)={(1-rd_case)*vdd} v(xarr.qb12_11)={rd_case*vdd}
.ic v(xarr.q12_12)={(1-rd_case)*vdd} v(xarr.qb12_12)={rd_case*vdd} v(xarr.q12_13)={(1-rd_case)*vdd} v(xarr.qb12_13)={rd_case*vdd} v(xarr.q12_14)={(1-rd_case)*vdd} v(xarr.qb12_14)={rd_case*vdd} v(xarr.q12_15)={(1-rd_case)*vdd} v(xarr.qb12_15)={rd_case*vdd}
.ic v(xarr.q13_0)={(1-rd_case)*vdd} v(xarr.qb13_0)={rd_case*vdd} v(xarr.q13_1)={(1-rd_case)*vdd} v(xarr.qb13_1)={rd_case*vdd} v(xarr.q13_2)={(1-rd_case)*vdd} v(xarr.qb13_2)={rd_case*vdd} v(xarr.q13_3)={(1-rd_case)*vdd} v(xarr.qb13_3)={rd_case*vdd}
.ic v(xarr.q13_4)={(1-rd_case)*vdd} v(xarr.qb13_4)={rd_case*vdd} v(xarr.q13_5)={(1-rd_case)*vdd} v(xarr.qb13_5)={rd_case*vdd} v(xarr.q13_6)={(1-rd_case)*vdd} v(xarr.qb13_6)={rd_case*vdd} v(xarr.q13_7)={(1-rd_case)*vdd} v(xarr.qb13_7)={rd_case*vdd}
.ic v(xarr.q13_8)={(1-rd_case)*vdd} v(xarr.qb13_8)={rd_case*vdd} v(xarr.q13_9)={(1-rd_case)*vdd} v(xarr.qb13_9)={rd_case*vdd} v(xarr.q13_10)={(1-rd_case)*vdd} v(xarr.qb13_10)={rd_case*vdd} v(xarr.q13_11)={(1-rd_case)*vdd} v(xarr.qb13_11)={rd_case*vdd}
.ic v(xarr.q13_12)={(1-rd_case)*vdd} v(xarr.qb13_12)={rd_case*vdd} v(xarr.q13_13)={(1-rd_case)*vdd} v(xarr.qb13_13)={rd_case*vdd} v(xarr.q13_14)={(1-rd_case)*vdd} v(xarr.qb13_14)={rd_case*vdd} v(xarr.q13_15)={(1-rd_case)*vdd} v(xarr.qb13_15)={rd_case*vdd}
.ic v(xarr.q14_0)={(1-rd_case)*vdd} v(xarr.qb14_0)={rd_case*vdd} v(xarr.q14_1)={(1-rd_case)*vdd} v(xarr.qb14_1)={rd_case*vdd} v(xarr.q14_2)={(1-rd_case)*vdd} v(xarr.qb14_2)={rd_case*vdd} v(xarr.q14_3)={(1-rd_case)*vdd} v(xarr.qb14_3)={rd_case*vdd}
.ic v(xarr.q14_4)={(1-rd_case)*vdd} v(xarr.qb14_4)={rd_case*vdd} v(xarr.q14_5)={(1-rd_case)*vdd} v(xarr.qb14_5)={rd_case*vdd} v(xarr.q14_6)={(1-rd_case)*vdd} v(xarr.qb14_6)={rd_case*vdd} v(xarr.q14_7)={(1-rd_case)*vdd} v(xarr.qb14_7)={rd_case*vdd}
.ic v(xarr.q14_8)={(1-rd_case)*vdd} v(xarr.qb14_8)={rd_case*vdd} v(xarr.q14_9)={(1-rd_case)*vdd} v(xarr.qb14_9)={rd_case*vdd} v(xarr.q14_10)={(1-rd_case)*vdd} v(xarr.qb14_10)={rd_case*vdd} v(xarr.q14_11)={(1-rd_case)*vdd} v(xarr.qb14_11)={rd_case*vdd}
.ic v(xarr.q14_12)={(1-rd_case)*vdd} v(xarr.qb14_12)={rd_case*vdd} v(xarr.q14_13)={(1-rd_case)*vdd} v(xarr.qb14_13)={rd_case*vdd} v(xarr.q14_14)={(1-rd_case)*vdd} v(xarr.qb14_14)={rd_case*vdd} v(xarr.q14_15)={(1-rd_case)*vdd} v(xarr.qb14_15)={rd_case*vdd}
.ic v(xarr.q15_0)={(1-rd_case)*vdd} v(xarr.qb15_0)={rd_case*vdd} v(xarr.q15_1)={(1-rd_case)*vdd} v(xarr.qb15_1)={rd_case*vdd} v(xarr.q15_2)={(1-rd_case)*vdd} v(xarr.qb15_2)={rd_case*vdd} v(xarr.q15_3)={(1-rd_case)*vdd} v(xarr.qb15_3)={rd_case*vdd}
.ic v(xarr.q15_4)={(1-rd_case)*vdd} v(xarr.qb15_4)={rd_case*vdd} v(xarr.q15_5)={(1-rd_case)*vdd} v(xarr.qb15_5)={rd_case*vdd} v(xarr.q15_6)={(1-rd_case)*vdd} v(xarr.qb15_6)={rd_case*vdd} v(xarr.q15_7)={(1-rd_case)*vdd} v(xarr.qb15_7)={rd_case*vdd}
.ic v(xarr.q15_8)={(1-rd_case)*vdd} v(xarr.qb15_8)={rd_case*vdd} v(xarr.q15_9)={(1-rd_case)*vdd} v(xarr.qb15_9)={rd_case*vdd} v(xarr.q15_10)={(1-rd_case)*vdd} v(xarr.qb15_10)={rd_case*vdd} v(xarr.q15_11)={(1-rd_case)*vdd} v(xarr.qb15_11)={rd_case*vdd}
.ic v(xarr.q15_12)={(1-rd_case)*vdd} v(xarr.qb15_12)={rd_case*vdd} v(xarr.q15_13)={(1-rd_case)*vdd} v(xarr.qb15_13)={rd_case*vdd} v(xarr.q15_14)={(1-rd_case)*vdd} v(xarr.qb15_14)={rd_case*vdd} v(xarr.q15_15)={(1-rd_case)*vdd} v(xarr.qb15_15)={rd_case*vdd}
* RD starts opposite to edge 1's read (row B holds 1 - rd_case); the other columns read 1
.ic v(rd0)={rd_case*vdd} v(rd1)={vdd} v(rd2)={vdd} v(rd3)={vdd} v(rd4)={vdd} v(rd5)={vdd} v(rd6)={vdd} v(rd7)={vdd} v(rd8)={vdd} v(rd9)={vdd} v(rd10)={vdd} v(rd11)={vdd} v(rd12)={vdd} v(rd13)={vdd} v(rd14)={vdd} v(rd15)={vdd}
* the input latches' loops hold REN = 1, RA = A (closed in the long high phase: PHL is low); RBL starts
* precharged (at t = 0 the precharge is on in the transient; the long high phase starts from it)
.ic v(xlren.m)=0 v(xlra0.m)={0*vdd} v(xlra1.m)={1*vdd} v(xlra2.m)={0*vdd} v(xlra3.m)={1*vdd}
.ic v(rbl0)={vdd} v(sb0)=0

.control
set wr_vecnames
set wr_singlescale
let vh = vdd/2
set vh = "$&vh"
let vtop = vdd
set vtop = "$&vtop"
let ts = tstop
set ts = "$&ts"
if run_tran = 1
  save v(clk) v(ren_l) v(re) v(phlb) v(rbl0) v(sb0) v(rd0) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
  * steps of at most 100 ps: crossings within 10 ps of a 20 ps run at tt (doc/read_column.md)
  tran 10p $ts 0 100p
  wrdata read_column_case{$&rd_case}.dat v(clk) v(ren_l) v(re) v(phlb) v(rbl0) v(sb0) v(rd0) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
  * edge 2 (12 ns), through vdd/2, seconds; read_column_calc.py finds the same from the waveform
  meas tran clk2_s when v(clk)=$vh rise=1 from=11.5n to=12.5n
  meas tran rwl2_s when v(rwl5)=$vh rise=1 from=11.5n to=22n
  meas tran re2_s when v(re)=$vh rise=1 from=11.5n to=22n
  meas tran rbl2_s when v(rbl0)=$vh fall=1 from=12n to=22n
  meas tran sb2_s when v(sb0)=$vh rise=1 from=12n to=22n
  meas tran rd2_s when v(rd0)=$vh cross=LAST from=12n to=22n
  meas tran rbl2_min_v min v(rbl0) from=12n to=22n
end
if run_op = 1
  alter @vclk[pwl] = [ 0 $vtop 1 $vtop ]
  alter @vren[pwl] = [ 0 $vtop 1 $vtop ]
  alter @vra0[pwl] = [ 0 $vtop 1 $vtop ]
  alter @vra1[pwl] = [ 0 0 1 0 ]
  alter @vra2[pwl] = [ 0 $vtop 1 $vtop ]
  alter @vra3[pwl] = [ 0 0 1 0 ]
  save v(rbl0) v(sb0) v(rd0) v(ren_l) v(rwl5) v(re) v(phlb)
  * 1 s of high phase in steps of up to 10 ms: nothing switches, so about 120 points; the column's
  * leakage moves a keeper-less RBL within about 5 ms at the slowest corner seen (doc/read_column.md);
  * Gear, since trapezoidal steps of 10 ms ring by a few tenths of a millivolt on a settled RBL
  option method=gear
  tran 1u 1 0 10m
  meas tran rbl_late_v find v(rbl0) at=0.9
  let last = length(v(rd0)) - 1
  let rbl_op_v = v(rbl0)[last]
  let sb_op_v = v(sb0)[last]
  let ren_l_op_v = v(ren_l)[last]
  let rwl_op_v = v(rwl5)[last]
  let re_op_v = v(re)[last]
  let phlb_op_v = v(phlb)[last]
  let rd_op_v = v(rd0)[last]
  print rbl_op_v sb_op_v ren_l_op_v rwl_op_v re_op_v phlb_op_v rd_op_v
end
.endc
.end
