mb_wldrv truth table: SEL, EN1, EN2 count 0 to 7, one code every 2 ns (tests/test_write_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
VSEL SEL 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
VEN1 EN1 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
VEN2 EN2 0 pulse(0 {vdd} 8n 50p 50p 7.95n 16n)
Xdrv SEL EN1 EN2 WL VDD VSS mb_wldrv
* a word line: 16 bitcells' two access gates and the row's wire, about 30 fF
Cwl WL 0 30f
.control
tran 10p 16n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(sel) v(en1) v(en2) v(wl)
.endc
.end
