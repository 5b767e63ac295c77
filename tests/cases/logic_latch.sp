mb_latch: open while CLK and CLKD are both low; D changes inside and outside each open window (tests/test_read_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
* CLK high 2-5 ns and 8-11 ns; CLKD, its delayed copy, high 3-6 ns and 9-12 ns
VCLK CLK 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0)
VCLKD CLKD 0 pwl(0 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd} 12n {vdd} 12.1n 0)
* D: 1 from 1 ns; 0 and then 1 again each crossing vdd/2 0.3 ns after CLK does (the contract's hold): held
* until CLKD falls
VD D 0 pwl(0 0 1n 0 1.1n {vdd} 2.3n {vdd} 2.4n 0 8.3n 0 8.4n {vdd})
Xl D CLK CLKD Q VDD VSS mb_latch
Cq Q 0 20f
.control
tran 10p 14n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(clk) v(clkd) v(d) v(q)
.endc
.end
