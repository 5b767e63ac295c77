mb_dec4x16 truth table: A counts 0 to 15, one code every 2 ns (tests/test_write_port_logic.py)
.param vdd=1.8
Vdd VDD 0 {vdd}
Vss VSS 0 0
* A0 the LSB: bit k toggles every 2^(k+1) ns, 50 ps edges
VA0 A0 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
VA1 A1 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
VA2 A2 0 pulse(0 {vdd} 8n 50p 50p 7.95n 16n)
VA3 A3 0 pulse(0 {vdd} 16n 50p 50p 15.95n 32n)
Xdec A0 A1 A2 A3 DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15 VDD VSS mb_dec4x16
.control
tran 10p 32n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(a0) v(a1) v(a2) v(a3) v(dec0) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5) v(dec6) v(dec7) v(dec8) v(dec9) v(dec10) v(dec11) v(dec12) v(dec13) v(dec14) v(dec15)
.endc
.end
