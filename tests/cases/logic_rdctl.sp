mb_rdctl: CLK, CLKD and REN_L count 0 to 7, one code every 2 ns (tests/test_read_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
VCLK CLK 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
VCLKD CLKD 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
VREN REN_L 0 pulse(0 {vdd} 8n 50p 50p 7.95n 16n)
Xc CLK CLKD REN_L PHLB RE REB VDD VSS mb_rdctl
* 16 columns' gates and met2 on each line, about 40 fF
Cphlb PHLB 0 40f
Cre RE 0 40f
Creb REB 0 40f
.control
tran 10p 16n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(clk) v(clkd) v(ren_l) v(phlb) v(re) v(reb)
.endc
.end
