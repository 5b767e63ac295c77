* Stand-in for mb_switch in tests/test_switch.py: 1001 ohm between A and B, just past switch_ron's 1000 ohm.
.subckt mb_switch A B EN VDD VSS
R1 A B 1001
.ends mb_switch
