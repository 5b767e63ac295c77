* leakage: standby supply current of mb_rf16x16 (architecture, section 2, Array leakage)
* Clock stopped low, no port enabled (WEN = REN = 0), a checkerboard stored, inputs at rails, each RD
* bit loaded with 20 fF. Figure: array_ua, the current out of the VDD source into the macro at the
* end of a long settle, in uA (spec row array_leakage, tt only).
* The checkerboard is written through the write port, as the access bench writes its words
* (architecture, section 7): cell (r, c) stores Q = (r + c) mod 2, so even rows hold 0xAAAA and odd
* rows 0x5555. CLK: 10 ns, 50 %, rising at 5 + 10k ns for k = 0..17, then low for good from 180 ns.
* Each input holds its edge-k value from 2.5 ns before to 7.5 ns after the edge (set-up and hold
* above 1.0 and 0.3 ns, architecture, section 3), every change a 0.25 ns ramp (0.2 ns 10 to 90 %):
*   k = 0..7    WEN 1, WA = 2k (rows 0, 2, ..., 14), WD = 0xAAAA
*   k = 8       WEN 0, WA and WD held: row 14's WWL falls with no bit line moving
*   k = 9..16   WEN 1, WA = 2(k - 9) + 1 (rows 1, 3, ..., 15), WD = 0x5555
*   k = 17      WEN 0, WA and WD held; REN 1, RA = 0: RD latches row 0 (0xAAAA), so no RD latch
*               keeps the undefined state of the first operating point
*   after       WEN = REN = 0, WA = 15, WD = 0x5555, RA = 0, all held
* Grouping the rows by word keeps every bit line still while a written row's WWL falls, so the
* content does not hang on that race (the cycle bench judges it) or on the time step.
* Checks, each of which stops the run with exit 1 and no figure: every Q and QB within 10 % of vdd
* of its checkerboard rail at the end, every RD bit within 10 % of vdd of row 0's; the current
* positive and finite, and settled: at 5 us and at 10 us it differs by at most 1 % of the later.
* Models, temperature, vdd and the netlist come from signoff (or benches/run_deck.py in the tests).
.param vdd=1.8
* KLU, as signoff's [spice] options = "klu" (architecture, section 8)
.option klu
* Leakage and retention decks take a small gmin: ngspice's default 1e-12 S across every junction
* passes 1.8 pA at 1.8 V, about what an off device leaks here, and there are thousands of junctions.
* abstol 1 fA, so that the solver's current tolerance is far below one device's leakage.
* Gear integration: the settle takes steps of microseconds, and the trapezoidal rule rings at such
* steps (on the schematic at tt it gave -0.44 uA at 10 us with every bit right; Gear: 0.0728 uA).
.options gmin=1e-16 abstol=1e-15 method=gear

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 4.875n 0.25n 0.25n 4.75n 10n 18)
vwen wen 0 pwl(0 0 2.375n 0 2.625n {vdd} 82.375n {vdd} 82.625n 0 92.375n 0 92.625n {vdd} 172.375n {vdd} 172.625n 0)
vwa0 wa0 0 pwl(0 0 92.375n 0 92.625n {vdd})
vwa1 wa1 0 pwl(0 0 12.375n 0 12.625n {vdd} 22.375n {vdd} 22.625n 0 32.375n 0 32.625n {vdd} 42.375n {vdd} 42.625n 0 52.375n 0 52.625n {vdd} 62.375n {vdd} 62.625n 0 72.375n 0 72.625n {vdd} 92.375n {vdd} 92.625n 0 102.375n 0 102.625n {vdd} 112.375n {vdd} 112.625n 0 122.375n 0 122.625n {vdd} 132.375n {vdd} 132.625n 0 142.375n 0 142.625n {vdd} 152.375n {vdd} 152.625n 0 162.375n 0 162.625n {vdd})
vwa2 wa2 0 pwl(0 0 22.375n 0 22.625n {vdd} 42.375n {vdd} 42.625n 0 62.375n 0 62.625n {vdd} 92.375n {vdd} 92.625n 0 112.375n 0 112.625n {vdd} 132.375n {vdd} 132.625n 0 152.375n 0 152.625n {vdd})
vwa3 wa3 0 pwl(0 0 42.375n 0 42.625n {vdd} 92.375n {vdd} 92.625n 0 132.375n 0 132.625n {vdd})
* WD of the even columns (wde) and of the odd columns (wdo)
vwde wde 0 pwl(0 0 92.375n 0 92.625n {vdd})
vwdo wdo 0 pwl(0 0 2.375n 0 2.625n {vdd} 92.375n {vdd} 92.625n 0)
vren ren 0 pwl(0 0 172.375n 0 172.625n {vdd} 182.375n {vdd} 182.625n 0)
* RA3..RA0 = 0 throughout
xdut vdd vss clk wen wa3 wa2 wa1 wa0 wdo wde wdo wde wdo wde wdo wde wdo wde wdo wde wdo wde wdo wde ren vss vss vss vss rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 mb_rf16x16
* the RD load (architecture, section 3)
crd0 rd0 0 20f
crd1 rd1 0 20f
crd2 rd2 0 20f
crd3 rd3 0 20f
crd4 rd4 0 20f
crd5 rd5 0 20f
crd6 rd6 0 20f
crd7 rd7 0 20f
crd8 rd8 0 20f
crd9 rd9 0 20f
crd10 rd10 0 20f
crd11 rd11 0 20f
crd12 rd12 0 20f
crd13 rd13 0 20f
crd14 rd14 0 20f
crd15 rd15 0 20f

* only the nets measured
.save i(vdd) v(vdd) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15)
.save v(xdut.xarr.q0_0) v(xdut.xarr.q0_1) v(xdut.xarr.q0_2) v(xdut.xarr.q0_3) v(xdut.xarr.q0_4) v(xdut.xarr.q0_5) v(xdut.xarr.q0_6) v(xdut.xarr.q0_7) v(xdut.xarr.q0_8) v(xdut.xarr.q0_9) v(xdut.xarr.q0_10) v(xdut.xarr.q0_11) v(xdut.xarr.q0_12) v(xdut.xarr.q0_13) v(xdut.xarr.q0_14) v(xdut.xarr.q0_15)
.save v(xdut.xarr.qb0_0) v(xdut.xarr.qb0_1) v(xdut.xarr.qb0_2) v(xdut.xarr.qb0_3) v(xdut.xarr.qb0_4) v(xdut.xarr.qb0_5) v(xdut.xarr.qb0_6) v(xdut.xarr.qb0_7) v(xdut.xarr.qb0_8) v(xdut.xarr.qb0_9) v(xdut.xarr.qb0_10) v(xdut.xarr.qb0_11) v(xdut.xarr.qb0_12) v(xdut.xarr.qb0_13) v(xdut.xarr.qb0_14) v(xdut.xarr.qb0_15)
.save v(xdut.xarr.q1_0) v(xdut.xarr.q1_1) v(xdut.xarr.q1_2) v(xdut.xarr.q1_3) v(xdut.xarr.q1_4) v(xdut.xarr.q1_5) v(xdut.xarr.q1_6) v(xdut.xarr.q1_7) v(xdut.xarr.q1_8) v(xdut.xarr.q1_9) v(xdut.xarr.q1_10) v(xdut.xarr.q1_11) v(xdut.xarr.q1_12) v(xdut.xarr.q1_13) v(xdut.xarr.q1_14) v(xdut.xarr.q1_15)
.save v(xdut.xarr.qb1_0) v(xdut.xarr.qb1_1) v(xdut.xarr.qb1_2) v(xdut.xarr.qb1_3) v(xdut.xarr.qb1_4) v(xdut.xarr.qb1_5) v(xdut.xarr.qb1_6) v(xdut.xarr.qb1_7) v(xdut.xarr.qb1_8) v(xdut.xarr.qb1_9) v(xdut.xarr.qb1_10) v(xdut.xarr.qb1_11) v(xdut.xarr.qb1_12) v(xdut.xarr.qb1_13) v(xdut.xarr.qb1_14) v(xdut.xarr.qb1_15)
.save v(xdut.xarr.q2_0) v(xdut.xarr.q2_1) v(xdut.xarr.q2_2) v(xdut.xarr.q2_3) v(xdut.xarr.q2_4) v(xdut.xarr.q2_5) v(xdut.xarr.q2_6) v(xdut.xarr.q2_7) v(xdut.xarr.q2_8) v(xdut.xarr.q2_9) v(xdut.xarr.q2_10) v(xdut.xarr.q2_11) v(xdut.xarr.q2_12) v(xdut.xarr.q2_13) v(xdut.xarr.q2_14) v(xdut.xarr.q2_15)
.save v(xdut.xarr.qb2_0) v(xdut.xarr.qb2_1) v(xdut.xarr.qb2_2) v(xdut.xarr.qb2_3) v(xdut.xarr.qb2_4) v(xdut.xarr.qb2_5) v(xdut.xarr.qb2_6) v(xdut.xarr.qb2_7) v(xdut.xarr.qb2_8) v(xdut.xarr.qb2_9) v(xdut.xarr.qb2_10) v(xdut.xarr.qb2_11) v(xdut.xarr.qb2_12) v(xdut.xarr.qb2_13) v(xdut.xarr.qb2_14) v(xdut.xarr.qb2_15)
.save v(xdut.xarr.q3_0) v(xdut.xarr.q3_1) v(xdut.xarr.q3_2) v(xdut.xarr.q3_3) v(xdut.xarr.q3_4) v(xdut.xarr.q3_5) v(xdut.xarr.q3_6) v(xdut.xarr.q3_7) v(xdut.xarr.q3_8) v(xdut.xarr.q3_9) v(xdut.xarr.q3_10) v(xdut.xarr.q3_11) v(xdut.xarr.q3_12) v(xdut.xarr.q3_13) v(xdut.xarr.q3_14) v(xdut.xarr.q3_15)
.save v(xdut.xarr.qb3_0) v(xdut.xarr.qb3_1) v(xdut.xarr.qb3_2) v(xdut.xarr.qb3_3) v(xdut.xarr.qb3_4) v(xdut.xarr.qb3_5) v(xdut.xarr.qb3_6) v(xdut.xarr.qb3_7) v(xdut.xarr.qb3_8) v(xdut.xarr.qb3_9) v(xdut.xarr.qb3_10) v(xdut.xarr.qb3_11) v(xdut.xarr.qb3_12) v(xdut.xarr.qb3_13) v(xdut.xarr.qb3_14) v(xdut.xarr.qb3_15)
.save v(xdut.xarr.q4_0) v(xdut.xarr.q4_1) v(xdut.xarr.q4_2) v(xdut.xarr.q4_3) v(xdut.xarr.q4_4) v(xdut.xarr.q4_5) v(xdut.xarr.q4_6) v(xdut.xarr.q4_7) v(xdut.xarr.q4_8) v(xdut.xarr.q4_9) v(xdut.xarr.q4_10) v(xdut.xarr.q4_11) v(xdut.xarr.q4_12) v(xdut.xarr.q4_13) v(xdut.xarr.q4_14) v(xdut.xarr.q4_15)
.save v(xdut.xarr.qb4_0) v(xdut.xarr.qb4_1) v(xdut.xarr.qb4_2) v(xdut.xarr.qb4_3) v(xdut.xarr.qb4_4) v(xdut.xarr.qb4_5) v(xdut.xarr.qb4_6) v(xdut.xarr.qb4_7) v(xdut.xarr.qb4_8) v(xdut.xarr.qb4_9) v(xdut.xarr.qb4_10) v(xdut.xarr.qb4_11) v(xdut.xarr.qb4_12) v(xdut.xarr.qb4_13) v(xdut.xarr.qb4_14) v(xdut.xarr.qb4_15)
.save v(xdut.xarr.q5_0) v(xdut.xarr.q5_1) v(xdut.xarr.q5_2) v(xdut.xarr.q5_3) v(xdut.xarr.q5_4) v(xdut.xarr.q5_5) v(xdut.xarr.q5_6) v(xdut.xarr.q5_7) v(xdut.xarr.q5_8) v(xdut.xarr.q5_9) v(xdut.xarr.q5_10) v(xdut.xarr.q5_11) v(xdut.xarr.q5_12) v(xdut.xarr.q5_13) v(xdut.xarr.q5_14) v(xdut.xarr.q5_15)
.save v(xdut.xarr.qb5_0) v(xdut.xarr.qb5_1) v(xdut.xarr.qb5_2) v(xdut.xarr.qb5_3) v(xdut.xarr.qb5_4) v(xdut.xarr.qb5_5) v(xdut.xarr.qb5_6) v(xdut.xarr.qb5_7) v(xdut.xarr.qb5_8) v(xdut.xarr.qb5_9) v(xdut.xarr.qb5_10) v(xdut.xarr.qb5_11) v(xdut.xarr.qb5_12) v(xdut.xarr.qb5_13) v(xdut.xarr.qb5_14) v(xdut.xarr.qb5_15)
.save v(xdut.xarr.q6_0) v(xdut.xarr.q6_1) v(xdut.xarr.q6_2) v(xdut.xarr.q6_3) v(xdut.xarr.q6_4) v(xdut.xarr.q6_5) v(xdut.xarr.q6_6) v(xdut.xarr.q6_7) v(xdut.xarr.q6_8) v(xdut.xarr.q6_9) v(xdut.xarr.q6_10) v(xdut.xarr.q6_11) v(xdut.xarr.q6_12) v(xdut.xarr.q6_13) v(xdut.xarr.q6_14) v(xdut.xarr.q6_15)
.save v(xdut.xarr.qb6_0) v(xdut.xarr.qb6_1) v(xdut.xarr.qb6_2) v(xdut.xarr.qb6_3) v(xdut.xarr.qb6_4) v(xdut.xarr.qb6_5) v(xdut.xarr.qb6_6) v(xdut.xarr.qb6_7) v(xdut.xarr.qb6_8) v(xdut.xarr.qb6_9) v(xdut.xarr.qb6_10) v(xdut.xarr.qb6_11) v(xdut.xarr.qb6_12) v(xdut.xarr.qb6_13) v(xdut.xarr.qb6_14) v(xdut.xarr.qb6_15)
.save v(xdut.xarr.q7_0) v(xdut.xarr.q7_1) v(xdut.xarr.q7_2) v(xdut.xarr.q7_3) v(xdut.xarr.q7_4) v(xdut.xarr.q7_5) v(xdut.xarr.q7_6) v(xdut.xarr.q7_7) v(xdut.xarr.q7_8) v(xdut.xarr.q7_9) v(xdut.xarr.q7_10) v(xdut.xarr.q7_11) v(xdut.xarr.q7_12) v(xdut.xarr.q7_13) v(xdut.xarr.q7_14) v(xdut.xarr.q7_15)
.save v(xdut.xarr.qb7_0) v(xdut.xarr.qb7_1) v(xdut.xarr.qb7_2) v(xdut.xarr.qb7_3) v(xdut.xarr.qb7_4) v(xdut.xarr.qb7_5) v(xdut.xarr.qb7_6) v(xdut.xarr.qb7_7) v(xdut.xarr.qb7_8) v(xdut.xarr.qb7_9) v(xdut.xarr.qb7_10) v(xdut.xarr.qb7_11) v(xdut.xarr.qb7_12) v(xdut.xarr.qb7_13) v(xdut.xarr.qb7_14) v(xdut.xarr.qb7_15)
.save v(xdut.xarr.q8_0) v(xdut.xarr.q8_1) v(xdut.xarr.q8_2) v(xdut.xarr.q8_3) v(xdut.xarr.q8_4) v(xdut.xarr.q8_5) v(xdut.xarr.q8_6) v(xdut.xarr.q8_7) v(xdut.xarr.q8_8) v(xdut.xarr.q8_9) v(xdut.xarr.q8_10) v(xdut.xarr.q8_11) v(xdut.xarr.q8_12) v(xdut.xarr.q8_13) v(xdut.xarr.q8_14) v(xdut.xarr.q8_15)
.save v(xdut.xarr.qb8_0) v(xdut.xarr.qb8_1) v(xdut.xarr.qb8_2) v(xdut.xarr.qb8_3) v(xdut.xarr.qb8_4) v(xdut.xarr.qb8_5) v(xdut.xarr.qb8_6) v(xdut.xarr.qb8_7) v(xdut.xarr.qb8_8) v(xdut.xarr.qb8_9) v(xdut.xarr.qb8_10) v(xdut.xarr.qb8_11) v(xdut.xarr.qb8_12) v(xdut.xarr.qb8_13) v(xdut.xarr.qb8_14) v(xdut.xarr.qb8_15)
.save v(xdut.xarr.q9_0) v(xdut.xarr.q9_1) v(xdut.xarr.q9_2) v(xdut.xarr.q9_3) v(xdut.xarr.q9_4) v(xdut.xarr.q9_5) v(xdut.xarr.q9_6) v(xdut.xarr.q9_7) v(xdut.xarr.q9_8) v(xdut.xarr.q9_9) v(xdut.xarr.q9_10) v(xdut.xarr.q9_11) v(xdut.xarr.q9_12) v(xdut.xarr.q9_13) v(xdut.xarr.q9_14) v(xdut.xarr.q9_15)
.save v(xdut.xarr.qb9_0) v(xdut.xarr.qb9_1) v(xdut.xarr.qb9_2) v(xdut.xarr.qb9_3) v(xdut.xarr.qb9_4) v(xdut.xarr.qb9_5) v(xdut.xarr.qb9_6) v(xdut.xarr.qb9_7) v(xdut.xarr.qb9_8) v(xdut.xarr.qb9_9) v(xdut.xarr.qb9_10) v(xdut.xarr.qb9_11) v(xdut.xarr.qb9_12) v(xdut.xarr.qb9_13) v(xdut.xarr.qb9_14) v(xdut.xarr.qb9_15)
.save v(xdut.xarr.q10_0) v(xdut.xarr.q10_1) v(xdut.xarr.q10_2) v(xdut.xarr.q10_3) v(xdut.xarr.q10_4) v(xdut.xarr.q10_5) v(xdut.xarr.q10_6) v(xdut.xarr.q10_7) v(xdut.xarr.q10_8) v(xdut.xarr.q10_9) v(xdut.xarr.q10_10) v(xdut.xarr.q10_11) v(xdut.xarr.q10_12) v(xdut.xarr.q10_13) v(xdut.xarr.q10_14) v(xdut.xarr.q10_15)
.save v(xdut.xarr.qb10_0) v(xdut.xarr.qb10_1) v(xdut.xarr.qb10_2) v(xdut.xarr.qb10_3) v(xdut.xarr.qb10_4) v(xdut.xarr.qb10_5) v(xdut.xarr.qb10_6) v(xdut.xarr.qb10_7) v(xdut.xarr.qb10_8) v(xdut.xarr.qb10_9) v(xdut.xarr.qb10_10) v(xdut.xarr.qb10_11) v(xdut.xarr.qb10_12) v(xdut.xarr.qb10_13) v(xdut.xarr.qb10_14) v(xdut.xarr.qb10_15)
.save v(xdut.xarr.q11_0) v(xdut.xarr.q11_1) v(xdut.xarr.q11_2) v(xdut.xarr.q11_3) v(xdut.xarr.q11_4) v(xdut.xarr.q11_5) v(xdut.xarr.q11_6) v(xdut.xarr.q11_7) v(xdut.xarr.q11_8) v(xdut.xarr.q11_9) v(xdut.xarr.q11_10) v(xdut.xarr.q11_11) v(xdut.xarr.q11_12) v(xdut.xarr.q11_13) v(xdut.xarr.q11_14) v(xdut.xarr.q11_15)
.save v(xdut.xarr.qb11_0) v(xdut.xarr.qb11_1) v(xdut.xarr.qb11_2) v(xdut.xarr.qb11_3) v(xdut.xarr.qb11_4) v(xdut.xarr.qb11_5) v(xdut.xarr.qb11_6) v(xdut.xarr.qb11_7) v(xdut.xarr.qb11_8) v(xdut.xarr.qb11_9) v(xdut.xarr.qb11_10) v(xdut.xarr.qb11_11) v(xdut.xarr.qb11_12) v(xdut.xarr.qb11_13) v(xdut.xarr.qb11_14) v(xdut.xarr.qb11_15)
.save v(xdut.xarr.q12_0) v(xdut.xarr.q12_1) v(xdut.xarr.q12_2) v(xdut.xarr.q12_3) v(xdut.xarr.q12_4) v(xdut.xarr.q12_5) v(xdut.xarr.q12_6) v(xdut.xarr.q12_7) v(xdut.xarr.q12_8) v(xdut.xarr.q12_9) v(xdut.xarr.q12_10) v(xdut.xarr.q12_11) v(xdut.xarr.q12_12) v(xdut.xarr.q12_13) v(xdut.xarr.q12_14) v(xdut.xarr.q12_15)
.save v(xdut.xarr.qb12_0) v(xdut.xarr.qb12_1) v(xdut.xarr.qb12_2) v(xdut.xarr.qb12_3) v(xdut.xarr.qb12_4) v(xdut.xarr.qb12_5) v(xdut.xarr.qb12_6) v(xdut.xarr.qb12_7) v(xdut.xarr.qb12_8) v(xdut.xarr.qb12_9) v(xdut.xarr.qb12_10) v(xdut.xarr.qb12_11) v(xdut.xarr.qb12_12) v(xdut.xarr.qb12_13) v(xdut.xarr.qb12_14) v(xdut.xarr.qb12_15)
.save v(xdut.xarr.q13_0) v(xdut.xarr.q13_1) v(xdut.xarr.q13_2) v(xdut.xarr.q13_3) v(xdut.xarr.q13_4) v(xdut.xarr.q13_5) v(xdut.xarr.q13_6) v(xdut.xarr.q13_7) v(xdut.xarr.q13_8) v(xdut.xarr.q13_9) v(xdut.xarr.q13_10) v(xdut.xarr.q13_11) v(xdut.xarr.q13_12) v(xdut.xarr.q13_13) v(xdut.xarr.q13_14) v(xdut.xarr.q13_15)
.save v(xdut.xarr.qb13_0) v(xdut.xarr.qb13_1) v(xdut.xarr.qb13_2) v(xdut.xarr.qb13_3) v(xdut.xarr.qb13_4) v(xdut.xarr.qb13_5) v(xdut.xarr.qb13_6) v(xdut.xarr.qb13_7) v(xdut.xarr.qb13_8) v(xdut.xarr.qb13_9) v(xdut.xarr.qb13_10) v(xdut.xarr.qb13_11) v(xdut.xarr.qb13_12) v(xdut.xarr.qb13_13) v(xdut.xarr.qb13_14) v(xdut.xarr.qb13_15)
.save v(xdut.xarr.q14_0) v(xdut.xarr.q14_1) v(xdut.xarr.q14_2) v(xdut.xarr.q14_3) v(xdut.xarr.q14_4) v(xdut.xarr.q14_5) v(xdut.xarr.q14_6) v(xdut.xarr.q14_7) v(xdut.xarr.q14_8) v(xdut.xarr.q14_9) v(xdut.xarr.q14_10) v(xdut.xarr.q14_11) v(xdut.xarr.q14_12) v(xdut.xarr.q14_13) v(xdut.xarr.q14_14) v(xdut.xarr.q14_15)
.save v(xdut.xarr.qb14_0) v(xdut.xarr.qb14_1) v(xdut.xarr.qb14_2) v(xdut.xarr.qb14_3) v(xdut.xarr.qb14_4) v(xdut.xarr.qb14_5) v(xdut.xarr.qb14_6) v(xdut.xarr.qb14_7) v(xdut.xarr.qb14_8) v(xdut.xarr.qb14_9) v(xdut.xarr.qb14_10) v(xdut.xarr.qb14_11) v(xdut.xarr.qb14_12) v(xdut.xarr.qb14_13) v(xdut.xarr.qb14_14) v(xdut.xarr.qb14_15)
.save v(xdut.xarr.q15_0) v(xdut.xarr.q15_1) v(xdut.xarr.q15_2) v(xdut.xarr.q15_3) v(xdut.xarr.q15_4) v(xdut.xarr.q15_5) v(xdut.xarr.q15_6) v(xdut.xarr.q15_7) v(xdut.xarr.q15_8) v(xdut.xarr.q15_9) v(xdut.xarr.q15_10) v(xdut.xarr.q15_11) v(xdut.xarr.q15_12) v(xdut.xarr.q15_13) v(xdut.xarr.q15_14) v(xdut.xarr.q15_15)
.save v(xdut.xarr.qb15_0) v(xdut.xarr.qb15_1) v(xdut.xarr.qb15_2) v(xdut.xarr.qb15_3) v(xdut.xarr.qb15_4) v(xdut.xarr.qb15_5) v(xdut.xarr.qb15_6) v(xdut.xarr.qb15_7) v(xdut.xarr.qb15_8) v(xdut.xarr.qb15_9) v(xdut.xarr.qb15_10) v(xdut.xarr.qb15_11) v(xdut.xarr.qb15_12) v(xdut.xarr.qb15_13) v(xdut.xarr.qb15_14) v(xdut.xarr.qb15_15)

.control
* No maximum step: the writes are checked below, and the settle then takes a few hundred steps.
tran 0.1n 10u 0 10u
meas tran ivdd_5us_a find i(vdd) at=5u
meas tran ivdd_10us_a find i(vdd) at=10u
* i(vdd) runs into the source's + terminal; the current out of it into the macro is its negative
let early_ua = -ivdd_5us_a*1e6
let late_ua = -ivdd_10us_a*1e6
echo "leakage: supply current $&early_ua uA at 5 us, $&late_ua uA at 10 us"
let n = length(time)
let vtop = v(vdd)[n-1]
let lo = 0.1*vtop
let hi = 0.9*vtop

* storage: cell (r, c) holds Q = (r + c) mod 2
let wrong = 0
let r = 0
while r < 16
  let c = 0
  while c < 16
    set rr = "$&r"
    set cc = "$&c"
    let qv = v(xdut.xarr.q{$rr}_{$cc})
    let qbv = v(xdut.xarr.qb{$rr}_{$cc})
    let qn = qv[n-1]
    let qbn = qbv[n-1]
    let want = r + c - 2*floor((r + c)/2)
    let good = 0
    if want > 0.5
      if qn >= hi
        if qbn <= lo
          let good = 1
        end
      end
    else
      if qn <= lo
        if qbn >= hi
          let good = 1
        end
      end
    end
    if good < 0.5
      echo "leakage: cell $rr $cc holds Q = $&qn V, QB = $&qbn V, not the checkerboard's $&want"
      let wrong = wrong + 1
    end
    let c = c + 1
  end
  let r = r + 1
end

* RD: row 0 read at the last edge, RD<c> = c mod 2
let c = 0
while c < 16
  set cc = "$&c"
  let rdv = v(rd{$cc})
  let rdn = rdv[n-1]
  let want = c - 2*floor(c/2)
  let good = 0
  if want > 0.5
    if rdn >= hi
      let good = 1
    end
  else
    if rdn <= lo
      let good = 1
    end
  end
  if good < 0.5
    echo "leakage: RD$cc is $&rdn V, not row 0's $&want"
    let wrong = wrong + 1
  end
  let c = c + 1
end
echo "leakage: $&wrong wrong bits"
if wrong > 0
  echo "leakage: the checkerboard is not what is stored or read; no figure"
  quit 1
end

* the figure: positive, finite, settled (a nan fails every comparison, so it lands in no branch
* that prints)
let ok = 0
if late_ua > 0
  if late_ua < 1e12
    if early_ua > 0
      if abs(late_ua - early_ua) <= 0.01*late_ua
        let ok = 1
      end
    end
  end
end
if ok < 0.5
  echo "leakage: the current is not positive, finite and settled within 1 %; no figure"
  quit 1
end
echo "array_ua = $&late_ua"
.endc
.end
