* leakage_garbled: stand-in of mb_rf16x16 drawing 5e-08 A at 5 us and 5e-08 A at 10 us,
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
eq3_5 q3_5 VSS VDD VSS 0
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
eqb7_7 qb
