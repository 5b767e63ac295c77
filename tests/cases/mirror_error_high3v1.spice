* mirror_error_high3v1: stand-in of mb_mirror, I_OUT = 1.031 x I_IN,
* written by tests/cases/mirror_error_stand_in.py; ideal sources, for bench tests only.
.subckt mb_mirror IN OUT VSS
vsense IN INX 0
XD INX INX VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
fout OUT VSS vsense 1.031
.ends mb_mirror
