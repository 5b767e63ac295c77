mb_dff: D sampled at each rising CLK (10 ns period), valid only 1.0 ns before to 0.3 ns after the edge (tests/test_write_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
* CLK rises at 10, 20, 30, 40, 50 ns
VCLK CLK 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 4.8n 10n)
* D: 1 at the edge at 10.1 ns, 0 at 20.1, 1 at 30.1, 1 at 40.1, 0 at 50.1; the opposite outside each window
VD D 0 pwl(0 {vdd} 8.9n {vdd} 9.1n {vdd} 10.4n {vdd} 10.6n 0 18.9n 0 19.1n 0 20.4n 0 20.6n {vdd}
+ 28.9n {vdd} 29.1n {vdd} 30.4n {vdd} 30.6n 0 38.9n 0 39.1n {vdd} 40.4n {vdd} 40.6n 0 48.9n 0 49.1n 0 50.4n 0 50.6n {vdd})
Xff D CLK Q VDD VSS mb_dff
Cq Q 0 50f
.control
tran 10p 60n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(clk) v(d) v(q)
.endc
.end
