* Stand-in for mb_switch in tests/test_switch.py: 999 ohm between A and B, just within switch_ron's 1000 ohm.
.subckt mb_switch A B EN VDD VSS
R1 A B 999
.ends mb_switch
