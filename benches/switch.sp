* switch: on-resistance of mb_switch at half the supply (architecture, section 2, row switch_ron)
* EN = vdd turns the switch on. Ideal sources hold A 2 mV above vdd/2 and B 2 mV below, and an
* operating point gives the current that enters at A and the one that leaves at B. Their mean is
* the current through the switch: a leak from A and B alike (junctions to the wells) cancels.
*   ron_ohm = (v(a) - v(b)) / I
* a chord over 4 mV centred on vdd/2. Where the nfet carries the switch in weak inversion (slow,
* cold) the chord's ron falls as its span grows, about linearly: on the extracted cell at ss_1v62_m20,
* +-5, +-2, +-1, +-0.1 mV give 677, 686, 689, 692 ohm; +-2 mV is within 1 % of the small-signal value.
* Models, temperature, vdd and the cell come from signoff (or benches/run_deck.py in the tests).
.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 {vdd}
va a 0 {vdd/2+0.002}
vb b 0 {vdd/2-0.002}
xsw a b en vdd 0 mb_switch

.control
op
* a source's current is positive into its + node: the A source delivers -i(va), the B source takes i(vb)
let i_a = -i(va)
let i_b = i(vb)
let ron_ohm = (v(a) - v(b)) / ((i_a + i_b) / 2)
print ron_ohm
.endc
.end
