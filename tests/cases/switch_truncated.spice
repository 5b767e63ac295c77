* Stand-in for mb_switch in tests/test_switch.py: a netlist cut short (no .ends).
.subckt mb_switch A B EN VDD VSS
R1 A B 1000
