* leakage_noarray: stand-in of mb_rf16x16 drawing 5e-08 A at 5 us and 5e-08 A at 10 us,
* written by tests/cases/leakage_stand_in.py; ideal sources, for bench tests only.
.subckt mb_rf16x16 VDD VSS CLK WEN WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 REN RA3 RA2 RA1 RA0 RD15 RD14 RD13 RD12 RD11 RD10 RD9 RD8 RD7 RD6 RD5 RD4 RD3 RD2 RD1 RD0
ileak VDD VSS pwl(0 5e-08 5u 5e-08 10u 5e-08)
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
