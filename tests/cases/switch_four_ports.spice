* Stand-in for mb_switch in tests/test_switch.py: one port short of the deck's instance.
.subckt mb_switch A B EN VDD
R1 A B 1000
.ends mb_switch
