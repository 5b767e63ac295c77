* pair: input offset of the matched pair mb_pair (architecture, section 2, row pair_offset_sigma)
* The pair as an input stage: a 20 uA tail into S, both drains held at vdd - 0.6 V (where a
* diode-connected PMOS load would hold them), gates at a common mode of vdd/2. The gate difference
* GB - GA is swept over +-50 mV; offset_mv is the difference at which the drain currents are equal
* (signed: positive when B needs the higher gate). An offset outside the sweep fails the measure.
* Models, temperature, vdd, the seed and the cell come from signoff (or benches/run_deck.py).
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
* i(vda), i(vdb): each drain current, negative (it leaves the source's + node)
let ida_less_idb = i(vdb) - i(vda)
meas dc cross_v when ida_less_idb=0
let offset_mv = cross_v * 1e3
print offset_mv
.endc
.end
