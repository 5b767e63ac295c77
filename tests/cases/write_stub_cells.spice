* stand-in netlists for the write bench driver's tests: each cell once, no device (never simulated)
.subckt mb_array16x16 VDD VSS
.ends mb_array16x16
.subckt mb_dff D CLK Q VDD VSS
.ends mb_dff
.subckt mb_clkd CLK CLKD PHL VDD VSS
.ends mb_clkd
.subckt mb_dec4x16 A0 A1 A2 A3 VDD VSS
.ends mb_dec4x16
.subckt mb_wldrv SEL EN1 EN2 WL VDD VSS
.ends mb_wldrv
.subckt mb_wrdrv D WBL WBLB VDD VSS
.ends mb_wrdrv
