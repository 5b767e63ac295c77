mb_wldrv2 truth table: SEL0, SEL1, EN1, EN2 count 0 to 15, one code every 2 ns (tests/test_read_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
VS0 SEL0 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
VS1 SEL1 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
VE1 EN1 0 pulse(0 {vdd} 8n 50p 50p 7.95n 16n)
VE2 EN2 0 pulse(0 {vdd} 16n 50p 50p 15.95n 32n)
Xd SEL0 SEL1 EN1 EN2 WL0 WL1 VDD VSS mb_wldrv2
Cwl0 WL0 0 30f
Cwl1 WL1 0 30f
.control
tran 10p 32n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(sel0) v(sel1) v(en1) v(en2) v(wl0) v(wl1)
.endc
.end
