* Stand-in for mb_switch in tests/test_switch.py: 1000 ohm only with EN at VDD and A, B about VDD/2.
* Its conductance scales with v(EN)/v(VDD) and falls e-fold for each 50 mV of mid-point above VDD/2.
.subckt mb_switch A B EN VDD VSS
bsw A B i = v(A, B) / 1000 * v(EN, VSS) / v(VDD, VSS) * exp((v(VDD, VSS) / 2 - (v(A, VSS) + v(B, VSS)) / 2) / 0.05)
.ends mb_switch
