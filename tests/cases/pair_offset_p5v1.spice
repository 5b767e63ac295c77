* pair_offset_p5v1: stand-in of mb_pair with a built-in input offset of 5.1 mV (GB - GA),
* written by tests/cases/pair_offset_stand_in.py; an ideal source, for bench tests only.
.subckt mb_pair DA DB GA GB S VSS
voffset GB GBI 5.1m
XA0 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XB0 DB GBI S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XB1 DB GBI S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XA2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XB2 DB GBI S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XA3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XB3 DB GBI S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XA4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XB4 DB GBI S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XA5 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XB5 DB GBI S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XA6 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XB6 DB GBI S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XA7 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XB7 DB GBI S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
.ends mb_pair
