mb_latch: EN high 2-4 ns and 8-10 ns; D changes inside and outside each window (tests/test_read_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
VEN EN 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0)
* D: 1 from 1 ns (latched at 4 ns), 0 from 5 ns (EN low: held 1), 0 still at 10 ns (latched 0), 1 from 11 ns (held 0)
VD D 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 11n 0 11.1n {vdd})
Xl D EN Q VDD VSS mb_latch
Cq Q 0 20f
.control
tran 10p 14n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(en) v(d) v(q)
.endc
.end
