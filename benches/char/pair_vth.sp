* pair_vth: offset of mb_pair against the threshold spread of its own fingers, in the same sample
* Own characterisation, not a signoff bench: the second calculation of benches/pair.sp's figure.
* Run on the schematic (device names): signoff sim CONFIG pair_vth --schematic --samples 40, with
* this deck as bench pair_vth. Same bias as benches/pair.sp. At the balanced point each finger's
* threshold is read from the operating point; with equal fingers the offset is
* mean(Vth of B) - mean(Vth of A), printed as vth_b_less_a_mv next to the bench's offset_mv.
* vth_a0_mv and vth_b1_mv, single fingers, give the single-device spread for Pelgrom.
.param vdd=1.8
.param itail=20u
.param vdrain={vdd-0.6}

vcm cm 0 {vdd/2}
vdm dm 0 0
ega ga cm dm 0 -0.5
egb gb cm dm 0 0.5
vda da 0 {vdrain}
vdb db 0 {vdrain}
itail s 0 {itail}
xdut da db ga gb s 0 mb_pair

.control
dc vdm -0.05 0.05 0.0001
let ida_less_idb = i(vdb) - i(vda)
meas dc cross_v when ida_less_idb=0
let offset_mv = cross_v * 1e3
print offset_mv
let cross = cross_v
alter vdm dc = cross
op
let sum_a = 0
let sum_b = 0
* the fingers of A and of B in mb_pair.spice (units ABBAABBA)
foreach f @m.xdut.xa0_0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xa0_1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xa3_0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xa3_1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xa4_0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xa4_1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xa7_0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xa7_1.msky130_fd_pr__nfet_01v8[vth]
  let sum_a = sum_a + $f
end
foreach f @m.xdut.xb1_0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xb1_1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xb2_0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xb2_1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xb5_0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xb5_1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xb6_0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xb6_1.msky130_fd_pr__nfet_01v8[vth]
  let sum_b = sum_b + $f
end
let vth_b_less_a_mv = (sum_b - sum_a) / 8 * 1e3
print vth_b_less_a_mv
let vth_a0_mv = @m.xdut.xa0_0.msky130_fd_pr__nfet_01v8[vth] * 1e3
let vth_b1_mv = @m.xdut.xb1_0.msky130_fd_pr__nfet_01v8[vth] * 1e3
print vth_a0_mv vth_b1_mv
let ida_ua = -i(vda) * 1e6
let idb_ua = -i(vdb) * 1e6
print ida_ua idb_ua
.endc
.end
