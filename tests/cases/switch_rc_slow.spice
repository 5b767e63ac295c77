* Stand-in for mb_switch in tests/test_switch.py: 1000 ohm between A and B, and 100 pF from B to VSS
* inside the cell, which doubles the charge time of benches/char/switch_rc.sp's 100 pF load.
.subckt mb_switch A B EN VDD VSS
R1 A B 1000
C1 B VSS 100p
.ends mb_switch
