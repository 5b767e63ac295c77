mb_clkd: CLK at 10 ns, 50 % (tests/test_write_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
VCLK CLK 0 pulse(0 {vdd} 2n 0.2n 0.2n 4.8n 10n)
Xclkd CLK CLKD PHL VDD VSS mb_clkd
* PHL's load: 16 word-line driver inputs and wire, about 40 fF
Cphl PHL 0 40f
.control
tran 10p 22n
meas tran t_clkd_fall trig v(clk) val=0.9 fall=1 targ v(clkd) val=0.9 fall=1
meas tran t_clkd_rise trig v(clk) val=0.9 rise=1 targ v(clkd) val=0.9 rise=1
meas tran t_phl_rise trig v(clk) val=0.9 fall=1 targ v(phl) val=0.9 rise=1
meas tran t_phl_fall trig v(clk) val=0.9 rise=1 targ v(phl) val=0.9 fall=1
let clkd_fall_ns = t_clkd_fall * 1e9
let clkd_rise_ns = t_clkd_rise * 1e9
let phl_rise_ns = t_phl_rise * 1e9
let phl_fall_ns = t_phl_fall * 1e9
print clkd_fall_ns clkd_rise_ns phl_rise_ns phl_fall_ns
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(clk) v(clkd) v(phl)
.endc
.end
