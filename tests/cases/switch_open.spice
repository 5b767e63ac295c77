* Stand-in for mb_switch in tests/test_switch.py: nothing between A and B, a switch that never closes.
.subckt mb_switch A B EN VDD VSS
R1 EN VSS 1meg
.ends mb_switch
