* Stand-in for mb_switch in tests/test_switch.py: 1000 ohm between A and B, and 1 uA leaking from each
* of A and B to VSS (a quarter of the current through 1000 ohm at 4 mV).
.subckt mb_switch A B EN VDD VSS
R1 A B 1000
ILA A VSS 1u
ILB B VSS 1u
.ends mb_switch
