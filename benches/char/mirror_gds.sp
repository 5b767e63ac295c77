* mirror_gds: error of mb_mirror against its output conductance at the same operating point
* Own characterisation, not a signoff bench: the second calculation of benches/mirror.sp's figure.
* Run on the schematic (device names): signoff sim CONFIG mirror_gds --schematic, with this deck
* as bench mirror_gds. Same bias as benches/mirror.sp. With matched sides, I_OUT differs from I_IN
* by the output's conductance across V_OUT - V_GS: gds_error_pct = gds (V_OUT - V_IN) / I_IN x 100
* (signed), printed next to the bench's signed figure signed_error_pct.
.param vdd=1.8
.param iin=10u

vdd vdd 0 {vdd}
iin vdd inx {iin}
vin_a inx in 0
vout out 0 {vdd/2}
xdut in out 0 mb_mirror

.control
op
let signed_error_pct = (-i(vout) / i(vin_a) - 1) * 100
print signed_error_pct
* the fingers of the output B in mb_mirror.spice (units ABBA)
let gds_b = 0
foreach f @m.xdut.xb1_0.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xb1_1.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xb2_0.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xb2_1.msky130_fd_pr__nfet_01v8[gds]
  let gds_b = gds_b + $f
end
let gds_error_pct = gds_b * (v(out) - v(in)) / i(vin_a) * 100
print gds_error_pct
let vgs_mv = v(in) * 1e3
print vgs_mv
.endc
.end
