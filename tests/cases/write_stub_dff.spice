* a second mb_dff, for the write bench driver's tests (a cell defined twice must fail)
.subckt mb_dff D CLK Q VDD VSS
.ends mb_dff
