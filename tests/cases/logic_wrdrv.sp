mb_wrdrv: D low, high, low, high, 2 ns each (tests/test_write_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
VD D 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Xdrv D WBL WBLB VDD VSS mb_wrdrv
* a bit line: 16 access drains and its met2, about 15 fF
Cwbl WBL 0 15f
Cwblb WBLB 0 15f
.control
tran 10p 8n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(d) v(wbl) v(wblb)
.endc
.end
