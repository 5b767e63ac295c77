mb_rbl and mb_rdlat: precharge, a read of 0 (RBL pulled low by a stand-in stack), a read of 1, an idle cycle (tests/test_read_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
* PHLB low (precharge) while CLK is low: 0-2, 7-12, 17-22 ns; RE high while CLK is high and REN_l: 2-7 and 12-17 ns;
* 22-27 ns an idle cycle (REN_l low: RE stays low)
VPHLB PHLB 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0)
VRE RE 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0)
VREB REB 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd} 12n {vdd} 12.1n 0 17n 0 17.1n {vdd})
* the read stack of a cell storing 0, selected in the first read only (RWL high 2.2-7 ns): two series nfets
VRWL RWL 0 pwl(0 0 2.2n 0 2.3n {vdd} 7n {vdd} 7.1n 0)
XS1 RBL RWL rx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS2 rx VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the bit line's wire and 15 other cells' drains, about 20 fF
Crbl RBL 0 20f
Xrbl RBL PHLB SB VDD VSS mb_rbl
Xlat SB RE REB RD VDD VSS mb_rdlat
Crd RD 0 20f
.control
tran 10p 28n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(rbl) v(sb) v(rd) v(re)
.endc
.end
