* leakage_q0_in: stand-in of mb_rf16x16 drawing 5e-08 A at 5 us and 5e-08 A at 10 us,
* written by tests/cases/leakage_stand_in.py; ideal sources, for bench tests only.
.subckt mb_rf16x16 VDD VSS CLK WEN WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 REN RA3 RA2 RA1 RA0 RD15 RD14 RD13 RD12 RD11 RD10 RD9 RD8 RD7 RD6 RD5 RD4 RD3 RD2 RD1 RD0
ileak VDD VSS pwl(0 5e-08 5u 5e-08 10u 5e-08)
xarr VDD VSS mb_rf16x16_stand_in_array
erd0 RD0 VSS VDD VSS 0
erd1 RD1 VSS VDD VSS 1
erd2 RD2 VSS VDD VSS 0
erd3 RD3 VSS VDD VSS 1
erd4 RD4 VSS VDD VSS 0
erd5 RD5 VSS VDD VSS 1
erd6 RD6 VSS VDD VSS 0
erd7 RD7 VSS VDD VSS 1
erd8 RD8 VSS VDD VSS 0
erd9 RD9 VSS VDD VSS 1
erd10 RD10 VSS VDD VSS 0
erd11 RD11 VSS VDD VSS 1
erd12 RD12 VSS VDD VSS 0
erd13 RD13 VSS VDD VSS 1
erd14 RD14 VSS VDD VSS 0
erd15 RD15 VSS VDD VSS 1
.ends mb_rf16x16

.subckt mb_rf16x16_stand_in_array VDD VSS
eq0_0 q0_0 VSS VDD VSS 0
eqb0_0 qb0_0 VSS VDD VSS 1
eq0_1 q0_1 VSS VDD VSS 1
eqb0_1 qb0_1 VSS VDD VSS 0
eq0_2 q0_2 VSS VDD VSS 0
eqb0_2 qb0_2 VSS VDD VSS 1
eq0_3 q0_3 VSS VDD VSS 1
eqb0_3 qb0_3 VSS VDD VSS 0
eq0_4 q0_4 VSS VDD VSS 0
eqb0_4 qb0_4 VSS VDD VSS 1
eq0_5 q0_5 VSS VDD VSS 1
eqb0_5 qb0_5 VSS VDD VSS 0
eq0_6 q0_6 VSS VDD VSS 0
eqb0_6 qb0_6 VSS VDD VSS 1
eq0_7 q0_7 VSS VDD VSS 1
eqb0_7 qb0_7 VSS VDD VSS 0
eq0_8 q0_8 VSS VDD VSS 0
eqb0_8 qb0_8 VSS VDD VSS 1
eq0_9 q0_9 VSS VDD VSS 1
eqb0_9 qb0_9 VSS VDD VSS 0
eq0_10 q0_10 VSS VDD VSS 0
eqb0_10 qb0_10 VSS VDD VSS 1
eq0_11 q0_11 VSS VDD VSS 1
eqb0_11 qb0_11 VSS VDD VSS 0
eq0_12 q0_12 VSS VDD VSS 0
eqb0_12 qb0_12 VSS VDD VSS 1
eq0_13 q0_13 VSS VDD VSS 1
eqb0_13 qb0_13 VSS VDD VSS 0
eq0_14 q0_14 VSS VDD VSS 0
eqb0_14 qb0_14 VSS VDD VSS 1
eq0_15 q0_15 VSS VDD VSS 1
eqb0_15 qb0_15 VSS VDD VSS 0
eq1_0 q1_0 VSS VDD VSS 1
eqb1_0 qb1_0 VSS VDD VSS 0
eq1_1 q1_1 VSS VDD VSS 0
eqb1_1 qb1_1 VSS VDD VSS 1
eq1_2 q1_2 VSS VDD VSS 1
eqb1_2 qb1_2 VSS VDD VSS 0
eq1_3 q1_3 VSS VDD VSS 0
eqb1_3 qb1_3 VSS VDD VSS 1
eq1_4 q1_4 VSS VDD VSS 1
eqb1_4 qb1_4 VSS VDD VSS 0
eq1_5 q1_5 VSS VDD VSS 0
eqb1_5 qb1_5 VSS VDD VSS 1
eq1_6 q1_6 VSS VDD VSS 1
eqb1_6 qb1_6 VSS VDD VSS 0
eq1_7 q1_7 VSS VDD VSS 0
eqb1_7 qb1_7 VSS VDD VSS 1
eq1_8 q1_8 VSS VDD VSS 1
eqb1_8 qb1_8 VSS VDD VSS 0
eq1_9 q1_9 VSS VDD VSS 0
eqb1_9 qb1_9 VSS VDD VSS 1
eq1_10 q1_10 VSS VDD VSS 1
eqb1_10 qb1_10 VSS VDD VSS 0
eq1_11 q1_11 VSS VDD VSS 0
eqb1_11 qb1_11 VSS VDD VSS 1
eq1_12 q1_12 VSS VDD VSS 1
eqb1_12 qb1_12 VSS VDD VSS 0
eq1_13 q1_13 VSS VDD VSS 0
eqb1_13 qb1_13 VSS VDD VSS 1
eq1_14 q1_14 VSS VDD VSS 1
eqb1_14 qb1_14 VSS VDD VSS 0
eq1_15 q1_15 VSS VDD VSS 0
eqb1_15 qb1_15 VSS VDD VSS 1
eq2_0 q2_0 VSS VDD VSS 0
eqb2_0 qb2_0 VSS VDD VSS 1
eq2_1 q2_1 VSS VDD VSS 1
eqb2_1 qb2_1 VSS VDD VSS 0
eq2_2 q2_2 VSS VDD VSS 0
eqb2_2 qb2_2 VSS VDD VSS 1
eq2_3 q2_3 VSS VDD VSS 1
eqb2_3 qb2_3 VSS VDD VSS 0
eq2_4 q2_4 VSS VDD VSS 0
eqb2_4 qb2_4 VSS VDD VSS 1
eq2_5 q2_5 VSS VDD VSS 1
eqb2_5 qb2_5 VSS VDD VSS 0
eq2_6 q2_6 VSS VDD VSS 0
eqb2_6 qb2_6 VSS VDD VSS 1
eq2_7 q2_7 VSS VDD VSS 1
eqb2_7 qb2_7 VSS VDD VSS 0
eq2_8 q2_8 VSS VDD VSS 0
eqb2_8 qb2_8 VSS VDD VSS 1
eq2_9 q2_9 VSS VDD VSS 1
eqb2_9 qb2_9 VSS VDD VSS 0
eq2_10 q2_10 VSS VDD VSS 0
eqb2_10 qb2_10 VSS VDD VSS 1
eq2_11 q2_11 VSS VDD VSS 1
eqb2_11 qb2_11 VSS VDD VSS 0
eq2_12 q2_12 VSS VDD VSS 0
eqb2_12 qb2_12 VSS VDD VSS 1
eq2_13 q2_13 VSS VDD VSS 1
eqb2_13 qb2_13 VSS VDD VSS 0
eq2_14 q2_14 VSS VDD VSS 0
eqb2_14 qb2_14 VSS VDD VSS 1
eq2_15 q2_15 VSS VDD VSS 1
eqb2_15 qb2_15 VSS VDD VSS 0
eq3_0 q3_0 VSS VDD VSS 1
eqb3_0 qb3_0 VSS VDD VSS 0
eq3_1 q3_1 VSS VDD VSS 0
eqb3_1 qb3_1 VSS VDD VSS 1
eq3_2 q3_2 VSS VDD VSS 1
eqb3_2 qb3_2 VSS VDD VSS 0
eq3_3 q3_3 VSS VDD VSS 0
eqb3_3 qb3_3 VSS VDD VSS 1
eq3_4 q3_4 VSS VDD VSS 1
eqb3_4 qb3_4 VSS VDD VSS 0
eq3_5 q3_5 VSS VDD VSS 0.095
eqb3_5 qb3_5 VSS VDD VSS 1
eq3_6 q3_6 VSS VDD VSS 1
eqb3_6 qb3_6 VSS VDD VSS 0
eq3_7 q3_7 VSS VDD VSS 0
eqb3_7 qb3_7 VSS VDD VSS 1
eq3_8 q3_8 VSS VDD VSS 1
eqb3_8 qb3_8 VSS VDD VSS 0
eq3_9 q3_9 VSS VDD VSS 0
eqb3_9 qb3_9 VSS VDD VSS 1
eq3_10 q3_10 VSS VDD VSS 1
eqb3_10 qb3_10 VSS VDD VSS 0
eq3_11 q3_11 VSS VDD VSS 0
eqb3_11 qb3_11 VSS VDD VSS 1
eq3_12 q3_12 VSS VDD VSS 1
eqb3_12 qb3_12 VSS VDD VSS 0
eq3_13 q3_13 VSS VDD VSS 0
eqb3_13 qb3_13 VSS VDD VSS 1
eq3_14 q3_14 VSS VDD VSS 1
eqb3_14 qb3_14 VSS VDD VSS 0
eq3_15 q3_15 VSS VDD VSS 0
eqb3_15 qb3_15 VSS VDD VSS 1
eq4_0 q4_0 VSS VDD VSS 0
eqb4_0 qb4_0 VSS VDD VSS 1
eq4_1 q4_1 VSS VDD VSS 1
eqb4_1 qb4_1 VSS VDD VSS 0
eq4_2 q4_2 VSS VDD VSS 0
eqb4_2 qb4_2 VSS VDD VSS 1
eq4_3 q4_3 VSS VDD VSS 1
eqb4_3 qb4_3 VSS VDD VSS 0
eq4_4 q4_4 VSS VDD VSS 0
eqb4_4 qb4_4 VSS VDD VSS 1
eq4_5 q4_5 VSS VDD VSS 1
eqb4_5 qb4_5 VSS VDD VSS 0
eq4_6 q4_6 VSS VDD VSS 0
eqb4_6 qb4_6 VSS VDD VSS 1
eq4_7 q4_7 VSS VDD VSS 1
eqb4_7 qb4_7 VSS VDD VSS 0
eq4_8 q4_8 VSS VDD VSS 0
eqb4_8 qb4_8 VSS VDD VSS 1
eq4_9 q4_9 VSS VDD VSS 1
eqb4_9 qb4_9 VSS VDD VSS 0
eq4_10 q4_10 VSS VDD VSS 0
eqb4_10 qb4_10 VSS VDD VSS 1
eq4_11 q4_11 VSS VDD VSS 1
eqb4_11 qb4_11 VSS VDD VSS 0
eq4_12 q4_12 VSS VDD VSS 0
eqb4_12 qb4_12 VSS VDD VSS 1
eq4_13 q4_13 VSS VDD VSS 1
eqb4_13 qb4_13 VSS VDD VSS 0
eq4_14 q4_14 VSS VDD VSS 0
eqb4_14 qb4_14 VSS VDD VSS 1
eq4_15 q4_15 VSS VDD VSS 1
eqb4_15 qb4_15 VSS VDD VSS 0
eq5_0 q5_0 VSS VDD VSS 1
eqb5_0 qb5_0 VSS VDD VSS 0
eq5_1 q5_1 VSS VDD VSS 0
eqb5_1 qb5_1 VSS VDD VSS 1
eq5_2 q5_2 VSS VDD VSS 1
eqb5_2 qb5_2 VSS VDD VSS 0
eq5_3 q5_3 VSS VDD VSS 0
eqb5_3 qb5_3 VSS VDD VSS 1
eq5_4 q5_4 VSS VDD VSS 1
eqb5_4 qb5_4 VSS VDD VSS 0
eq5_5 q5_5 VSS VDD VSS 0
eqb5_5 qb5_5 VSS VDD VSS 1
eq5_6 q5_6 VSS VDD VSS 1
eqb5_6 qb5_6 VSS VDD VSS 0
eq5_7 q5_7 VSS VDD VSS 0
eqb5_7 qb5_7 VSS VDD VSS 1
eq5_8 q5_8 VSS VDD VSS 1
eqb5_8 qb5_8 VSS VDD VSS 0
eq5_9 q5_9 VSS VDD VSS 0
eqb5_9 qb5_9 VSS VDD VSS 1
eq5_10 q5_10 VSS VDD VSS 1
eqb5_10 qb5_10 VSS VDD VSS 0
eq5_11 q5_11 VSS VDD VSS 0
eqb5_11 qb5_11 VSS VDD VSS 1
eq5_12 q5_12 VSS VDD VSS 1
eqb5_12 qb5_12 VSS VDD VSS 0
eq5_13 q5_13 VSS VDD VSS 0
eqb5_13 qb5_13 VSS VDD VSS 1
eq5_14 q5_14 VSS VDD VSS 1
eqb5_14 qb5_14 VSS VDD VSS 0
eq5_15 q5_15 VSS VDD VSS 0
eqb5_15 qb5_15 VSS VDD VSS 1
eq6_0 q6_0 VSS VDD VSS 0
eqb6_0 qb6_0 VSS VDD VSS 1
eq6_1 q6_1 VSS VDD VSS 1
eqb6_1 qb6_1 VSS VDD VSS 0
eq6_2 q6_2 VSS VDD VSS 0
eqb6_2 qb6_2 VSS VDD VSS 1
eq6_3 q6_3 VSS VDD VSS 1
eqb6_3 qb6_3 VSS VDD VSS 0
eq6_4 q6_4 VSS VDD VSS 0
eqb6_4 qb6_4 VSS VDD VSS 1
eq6_5 q6_5 VSS VDD VSS 1
eqb6_5 qb6_5 VSS VDD VSS 0
eq6_6 q6_6 VSS VDD VSS 0
eqb6_6 qb6_6 VSS VDD VSS 1
eq6_7 q6_7 VSS VDD VSS 1
eqb6_7 qb6_7 VSS VDD VSS 0
eq6_8 q6_8 VSS VDD VSS 0
eqb6_8 qb6_8 VSS VDD VSS 1
eq6_9 q6_9 VSS VDD VSS 1
eqb6_9 qb6_9 VSS VDD VSS 0
eq6_10 q6_10 VSS VDD VSS 0
eqb6_10 qb6_10 VSS VDD VSS 1
eq6_11 q6_11 VSS VDD VSS 1
eqb6_11 qb6_11 VSS VDD VSS 0
eq6_12 q6_12 VSS VDD VSS 0
eqb6_12 qb6_12 VSS VDD VSS 1
eq6_13 q6_13 VSS VDD VSS 1
eqb6_13 qb6_13 VSS VDD VSS 0
eq6_14 q6_14 VSS VDD VSS 0
eqb6_14 qb6_14 VSS VDD VSS 1
eq6_15 q6_15 VSS VDD VSS 1
eqb6_15 qb6_15 VSS VDD VSS 0
eq7_0 q7_0 VSS VDD VSS 1
eqb7_0 qb7_0 VSS VDD VSS 0
eq7_1 q7_1 VSS VDD VSS 0
eqb7_1 qb7_1 VSS VDD VSS 1
eq7_2 q7_2 VSS VDD VSS 1
eqb7_2 qb7_2 VSS VDD VSS 0
eq7_3 q7_3 VSS VDD VSS 0
eqb7_3 qb7_3 VSS VDD VSS 1
eq7_4 q7_4 VSS VDD VSS 1
eqb7_4 qb7_4 VSS VDD VSS 0
eq7_5 q7_5 VSS VDD VSS 0
eqb7_5 qb7_5 VSS VDD VSS 1
eq7_6 q7_6 VSS VDD VSS 1
eqb7_6 qb7_6 VSS VDD VSS 0
eq7_7 q7_7 VSS VDD VSS 0
eqb7_7 qb7_7 VSS VDD VSS 1
eq7_8 q7_8 VSS VDD VSS 1
eqb7_8 qb7_8 VSS VDD VSS 0
eq7_9 q7_9 VSS VDD VSS 0
eqb7_9 qb7_9 VSS VDD VSS 1
eq7_10 q7_10 VSS VDD VSS 1
eqb7_10 qb7_10 VSS VDD VSS 0
eq7_11 q7_11 VSS VDD VSS 0
eqb7_11 qb7_11 VSS VDD VSS 1
eq7_12 q7_12 VSS VDD VSS 1
eqb7_12 qb7_12 VSS VDD VSS 0
eq7_13 q7_13 VSS VDD VSS 0
eqb7_13 qb7_13 VSS VDD VSS 1
eq7_14 q7_14 VSS VDD VSS 1
eqb7_14 qb7_14 VSS VDD VSS 0
eq7_15 q7_15 VSS VDD VSS 0
eqb7_15 qb7_15 VSS VDD VSS 1
eq8_0 q8_0 VSS VDD VSS 0
eqb8_0 qb8_0 VSS VDD VSS 1
eq8_1 q8_1 VSS VDD VSS 1
eqb8_1 qb8_1 VSS VDD VSS 0
eq8_2 q8_2 VSS VDD VSS 0
eqb8_2 qb8_2 VSS VDD VSS 1
eq8_3 q8_3 VSS VDD VSS 1
eqb8_3 qb8_3 VSS VDD VSS 0
eq8_4 q8_4 VSS VDD VSS 0
eqb8_4 qb8_4 VSS VDD VSS 1
eq8_5 q8_5 VSS VDD VSS 1
eqb8_5 qb8_5 VSS VDD VSS 0
eq8_6 q8_6 VSS VDD VSS 0
eqb8_6 qb8_6 VSS VDD VSS 1
eq8_7 q8_7 VSS VDD VSS 1
eqb8_7 qb8_7 VSS VDD VSS 0
eq8_8 q8_8 VSS VDD VSS 0
eqb8_8 qb8_8 VSS VDD VSS 1
eq8_9 q8_9 VSS VDD VSS 1
eqb8_9 qb8_9 VSS VDD VSS 0
eq8_10 q8_10 VSS VDD VSS 0
eqb8_10 qb8_10 VSS VDD VSS 1
eq8_11 q8_11 VSS VDD VSS 1
eqb8_11 qb8_11 VSS VDD VSS 0
eq8_12 q8_12 VSS VDD VSS 0
eqb8_12 qb8_12 VSS VDD VSS 1
eq8_13 q8_13 VSS VDD VSS 1
eqb8_13 qb8_13 VSS VDD VSS 0
eq8_14 q8_14 VSS VDD VSS 0
eqb8_14 qb8_14 VSS VDD VSS 1
eq8_15 q8_15 VSS VDD VSS 1
eqb8_15 qb8_15 VSS VDD VSS 0
eq9_0 q9_0 VSS VDD VSS 1
eqb9_0 qb9_0 VSS VDD VSS 0
eq9_1 q9_1 VSS VDD VSS 0
eqb9_1 qb9_1 VSS VDD VSS 1
eq9_2 q9_2 VSS VDD VSS 1
eqb9_2 qb9_2 VSS VDD VSS 0
eq9_3 q9_3 VSS VDD VSS 0
eqb9_3 qb9_3 VSS VDD VSS 1
eq9_4 q9_4 VSS VDD VSS 1
eqb9_4 qb9_4 VSS VDD VSS 0
eq9_5 q9_5 VSS VDD VSS 0
eqb9_5 qb9_5 VSS VDD VSS 1
eq9_6 q9_6 VSS VDD VSS 1
eqb9_6 qb9_6 VSS VDD VSS 0
eq9_7 q9_7 VSS VDD VSS 0
eqb9_7 qb9_7 VSS VDD VSS 1
eq9_8 q9_8 VSS VDD VSS 1
eqb9_8 qb9_8 VSS VDD VSS 0
eq9_9 q9_9 VSS VDD VSS 0
eqb9_9 qb9_9 VSS VDD VSS 1
eq9_10 q9_10 VSS VDD VSS 1
eqb9_10 qb9_10 VSS VDD VSS 0
eq9_11 q9_11 VSS VDD VSS 0
eqb9_11 qb9_11 VSS VDD VSS 1
eq9_12 q9_12 VSS VDD VSS 1
eqb9_12 qb9_12 VSS VDD VSS 0
eq9_13 q9_13 VSS VDD VSS 0
eqb9_13 qb9_13 VSS VDD VSS 1
eq9_14 q9_14 VSS VDD VSS 1
eqb9_14 qb9_14 VSS VDD VSS 0
eq9_15 q9_15 VSS VDD VSS 0
eqb9_15 qb9_15 VSS VDD VSS 1
eq10_0 q10_0 VSS VDD VSS 0
eqb10_0 qb10_0 VSS VDD VSS 1
eq10_1 q10_1 VSS VDD VSS 1
eqb10_1 qb10_1 VSS VDD VSS 0
eq10_2 q10_2 VSS VDD VSS 0
eqb10_2 qb10_2 VSS VDD VSS 1
eq10_3 q10_3 VSS VDD VSS 1
eqb10_3 qb10_3 VSS VDD VSS 0
eq10_4 q10_4 VSS VDD VSS 0
eqb10_4 qb10_4 VSS VDD VSS 1
eq10_5 q10_5 VSS VDD VSS 1
eqb10_5 qb10_5 VSS VDD VSS 0
eq10_6 q10_6 VSS VDD VSS 0
eqb10_6 qb10_6 VSS VDD VSS 1
eq10_7 q10_7 VSS VDD VSS 1
eqb10_7 qb10_7 VSS VDD VSS 0
eq10_8 q10_8 VSS VDD VSS 0
eqb10_8 qb10_8 VSS VDD VSS 1
eq10_9 q10_9 VSS VDD VSS 1
eqb10_9 qb10_9 VSS VDD VSS 0
eq10_10 q10_10 VSS VDD VSS 0
eqb10_10 qb10_10 VSS VDD VSS 1
eq10_11 q10_11 VSS VDD VSS 1
eqb10_11 qb10_11 VSS VDD VSS 0
eq10_12 q10_12 VSS VDD VSS 0
eqb10_12 qb10_12 VSS VDD VSS 1
eq10_13 q10_13 VSS VDD VSS 1
eqb10_13 qb10_13 VSS VDD VSS 0
eq10_14 q10_14 VSS VDD VSS 0
eqb10_14 qb10_14 VSS VDD VSS 1
eq10_15 q10_15 VSS VDD VSS 1
eqb10_15 qb10_15 VSS VDD VSS 0
eq11_0 q11_0 VSS VDD VSS 1
eqb11_0 qb11_0 VSS VDD VSS 0
eq11_1 q11_1 VSS VDD VSS 0
eqb11_1 qb11_1 VSS VDD VSS 1
eq11_2 q11_2 VSS VDD VSS 1
eqb11_2 qb11_2 VSS VDD VSS 0
eq11_3 q11_3 VSS VDD VSS 0
eqb11_3 qb11_3 VSS VDD VSS 1
eq11_4 q11_4 VSS VDD VSS 1
eqb11_4 qb11_4 VSS VDD VSS 0
eq11_5 q11_5 VSS VDD VSS 0
eqb11_5 qb11_5 VSS VDD VSS 1
eq11_6 q11_6 VSS VDD VSS 1
eqb11_6 qb11_6 VSS VDD VSS 0
eq11_7 q11_7 VSS VDD VSS 0
eqb11_7 qb11_7 VSS VDD VSS 1
eq11_8 q11_8 VSS VDD VSS 1
eqb11_8 qb11_8 VSS VDD VSS 0
eq11_9 q11_9 VSS VDD VSS 0
eqb11_9 qb11_9 VSS VDD VSS 1
eq11_10 q11_10 VSS VDD VSS 1
eqb11_10 qb11_10 VSS VDD VSS 0
eq11_11 q11_11 VSS VDD VSS 0
eqb11_11 qb11_11 VSS VDD VSS 1
eq11_12 q11_12 VSS VDD VSS 1
eqb11_12 qb11_12 VSS VDD VSS 0
eq11_13 q11_13 VSS VDD VSS 0
eqb11_13 qb11_13 VSS VDD VSS 1
eq11_14 q11_14 VSS VDD VSS 1
eqb11_14 qb11_14 VSS VDD VSS 0
eq11_15 q11_15 VSS VDD VSS 0
eqb11_15 qb11_15 VSS VDD VSS 1
eq12_0 q12_0 VSS VDD VSS 0
eqb12_0 qb12_0 VSS VDD VSS 1
eq12_1 q12_1 VSS VDD VSS 1
eqb12_1 qb12_1 VSS VDD VSS 0
eq12_2 q12_2 VSS VDD VSS 0
eqb12_2 qb12_2 VSS VDD VSS 1
eq12_3 q12_3 VSS VDD VSS 1
eqb12_3 qb12_3 VSS VDD VSS 0
eq12_4 q12_4 VSS VDD VSS 0
eqb12_4 qb12_4 VSS VDD VSS 1
eq12_5 q12_5 VSS VDD VSS 1
eqb12_5 qb12_5 VSS VDD VSS 0
eq12_6 q12_6 VSS VDD VSS 0
eqb12_6 qb12_6 VSS VDD VSS 1
eq12_7 q12_7 VSS VDD VSS 1
eqb12_7 qb12_7 VSS VDD VSS 0
eq12_8 q12_8 VSS VDD VSS 0
eqb12_8 qb12_8 VSS VDD VSS 1
eq12_9 q12_9 VSS VDD VSS 1
eqb12_9 qb12_9 VSS VDD VSS 0
eq12_10 q12_10 VSS VDD VSS 0
eqb12_10 qb12_10 VSS VDD VSS 1
eq12_11 q12_11 VSS VDD VSS 1
eqb12_11 qb12_11 VSS VDD VSS 0
eq12_12 q12_12 VSS VDD VSS 0
eqb12_12 qb12_12 VSS VDD VSS 1
eq12_13 q12_13 VSS VDD VSS 1
eqb12_13 qb12_13 VSS VDD VSS 0
eq12_14 q12_14 VSS VDD VSS 0
eqb12_14 qb12_14 VSS VDD VSS 1
eq12_15 q12_15 VSS VDD VSS 1
eqb12_15 qb12_15 VSS VDD VSS 0
eq13_0 q13_0 VSS VDD VSS 1
eqb13_0 qb13_0 VSS VDD VSS 0
eq13_1 q13_1 VSS VDD VSS 0
eqb13_1 qb13_1 VSS VDD VSS 1
eq13_2 q13_2 VSS VDD VSS 1
eqb13_2 qb13_2 VSS VDD VSS 0
eq13_3 q13_3 VSS VDD VSS 0
eqb13_3 qb13_3 VSS VDD VSS 1
eq13_4 q13_4 VSS VDD VSS 1
eqb13_4 qb13_4 VSS VDD VSS 0
eq13_5 q13_5 VSS VDD VSS 0
eqb13_5 qb13_5 VSS VDD VSS 1
eq13_6 q13_6 VSS VDD VSS 1
eqb13_6 qb13_6 VSS VDD VSS 0
eq13_7 q13_7 VSS VDD VSS 0
eqb13_7 qb13_7 VSS VDD VSS 1
eq13_8 q13_8 VSS VDD VSS 1
eqb13_8 qb13_8 VSS VDD VSS 0
eq13_9 q13_9 VSS VDD VSS 0
eqb13_9 qb13_9 VSS VDD VSS 1
eq13_10 q13_10 VSS VDD VSS 1
eqb13_10 qb13_10 VSS VDD VSS 0
eq13_11 q13_11 VSS VDD VSS 0
eqb13_11 qb13_11 VSS VDD VSS 1
eq13_12 q13_12 VSS VDD VSS 1
eqb13_12 qb13_12 VSS VDD VSS 0
eq13_13 q13_13 VSS VDD VSS 0
eqb13_13 qb13_13 VSS VDD VSS 1
eq13_14 q13_14 VSS VDD VSS 1
eqb13_14 qb13_14 VSS VDD VSS 0
eq13_15 q13_15 VSS VDD VSS 0
eqb13_15 qb13_15 VSS VDD VSS 1
eq14_0 q14_0 VSS VDD VSS 0
eqb14_0 qb14_0 VSS VDD VSS 1
eq14_1 q14_1 VSS VDD VSS 1
eqb14_1 qb14_1 VSS VDD VSS 0
eq14_2 q14_2 VSS VDD VSS 0
eqb14_2 qb14_2 VSS VDD VSS 1
eq14_3 q14_3 VSS VDD VSS 1
eqb14_3 qb14_3 VSS VDD VSS 0
eq14_4 q14_4 VSS VDD VSS 0
eqb14_4 qb14_4 VSS VDD VSS 1
eq14_5 q14_5 VSS VDD VSS 1
eqb14_5 qb14_5 VSS VDD VSS 0
eq14_6 q14_6 VSS VDD VSS 0
eqb14_6 qb14_6 VSS VDD VSS 1
eq14_7 q14_7 VSS VDD VSS 1
eqb14_7 qb14_7 VSS VDD VSS 0
eq14_8 q14_8 VSS VDD VSS 0
eqb14_8 qb14_8 VSS VDD VSS 1
eq14_9 q14_9 VSS VDD VSS 1
eqb14_9 qb14_9 VSS VDD VSS 0
eq14_10 q14_10 VSS VDD VSS 0
eqb14_10 qb14_10 VSS VDD VSS 1
eq14_11 q14_11 VSS VDD VSS 1
eqb14_11 qb14_11 VSS VDD VSS 0
eq14_12 q14_12 VSS VDD VSS 0
eqb14_12 qb14_12 VSS VDD VSS 1
eq14_13 q14_13 VSS VDD VSS 1
eqb14_13 qb14_13 VSS VDD VSS 0
eq14_14 q14_14 VSS VDD VSS 0
eqb14_14 qb14_14 VSS VDD VSS 1
eq14_15 q14_15 VSS VDD VSS 1
eqb14_15 qb14_15 VSS VDD VSS 0
eq15_0 q15_0 VSS VDD VSS 1
eqb15_0 qb15_0 VSS VDD VSS 0
eq15_1 q15_1 VSS VDD VSS 0
eqb15_1 qb15_1 VSS VDD VSS 1
eq15_2 q15_2 VSS VDD VSS 1
eqb15_2 qb15_2 VSS VDD VSS 0
eq15_3 q15_3 VSS VDD VSS 0
eqb15_3 qb15_3 VSS VDD VSS 1
eq15_4 q15_4 VSS VDD VSS 1
eqb15_4 qb15_4 VSS VDD VSS 0
eq15_5 q15_5 VSS VDD VSS 0
eqb15_5 qb15_5 VSS VDD VSS 1
eq15_6 q15_6 VSS VDD VSS 1
eqb15_6 qb15_6 VSS VDD VSS 0
eq15_7 q15_7 VSS VDD VSS 0
eqb15_7 qb15_7 VSS VDD VSS 1
eq15_8 q15_8 VSS VDD VSS 1
eqb15_8 qb15_8 VSS VDD VSS 0
eq15_9 q15_9 VSS VDD VSS 0
eqb15_9 qb15_9 VSS VDD VSS 1
eq15_10 q15_10 VSS VDD VSS 1
eqb15_10 qb15_10 VSS VDD VSS 0
eq15_11 q15_11 VSS VDD VSS 0
eqb15_11 qb15_11 VSS VDD VSS 1
eq15_12 q15_12 VSS VDD VSS 1
eqb15_12 qb15_12 VSS VDD VSS 0
eq15_13 q15_13 VSS VDD VSS 0
eqb15_13 qb15_13 VSS VDD VSS 1
eq15_14 q15_14 VSS VDD VSS 1
eqb15_14 qb15_14 VSS VDD VSS 0
eq15_15 q15_15 VSS VDD VSS 0
eqb15_15 qb15_15 VSS VDD VSS 1
.ends mb_rf16x16_stand_in_array
