# Layout primitives

The primitives of motif_bank/primitives (architecture, section 13) are signed off as their default
instances in signoff/primitives.toml: the matched pair mb_pair, the current mirror mb_mirror, the switch
mb_switch, the tap strap mb_tapstrap, the guard ring mb_guardring and the tiled sample mb_bit8t_4x4.

## Sign-off figures

From the CI run on 8b8a6f6 (`bash .ci/run` on a clean clone with an empty HOME; signoff 1.6c,
`signoff run signoff/primitives.toml -j 6`, extracted cells, parasitics "c"): drc, lvs and pex of
mb_pair, mb_mirror, mb_switch, mb_guardring and mb_bit8t_4x4 pass; drc and pex of mb_tapstrap pass
and its lvs is a 'tool:' row (no device); the faults check passes; SIGNOFF OPEN on that row alone.

| Row | Figure | Worst | Where |
|---|---|---|---|
| pair_offset_sigma | pair.offset_mv, sigma of 40 fixed-seed samples | 1.437 mV (limit 5) | tt; the same 40 samples in `signoff sim ... pair --samples 40` (scratch configuration): offsets from -2.88 to +3.39 mV |
| mirror_error | mirror.error_pct | 0.335 % (limit 3) | ss_1v62_85; 21 values from 0.015 to 0.335 |
| switch_ron | switch.ron_ohm | 685.8 ohm (limit 1000) | ss_1v62_m20; 21 values from 16.0 to 685.8; fs_1v62_m20 598.5 |

| Cell | Content | Area (signoff) | lvs |
|---|---|---|---|
| mb_pair | NMOS pair, 8 fingers of 2/1 um a device in ABBA order (common centroid in one row), a dummy at each end, drains and source on met2 | 88.50 um2 | 18 devices, 6 ports |
| mb_mirror | NMOS 1:1 mirror, 4 fingers of 1/8 um a side (W/L 4/8), interleaved, dummies | 190.16 um2 | 10 devices, 3 ports |
| mb_switch | transmission gate, nfet and pfet each 32 x 5/0.15 um, with its own control inverter (2 x 2 um / 2 x 4 um) | 258.99 um2 | 4 devices (68 fingers merged), 5 ports |
| mb_tapstrap | tap strap at the bitcell's height, 0.85 um wide, WWL/RWL feed-throughs, met2 VDD and VSS straps | 2.28 um2 | tool: no device |
| mb_guardring | one nfet inside a p+ ring to VSS (its body tie) inside an n-well ring to VDD | 118.54 um2 | 1 device, 5 ports |
| mb_bit8t_4x4 | mb_bit8t 4 x 4 by the tiler, mirrored in X and Y, strap columns before column 0, after column 1 and after column 3 | 196.48 um2 | 128 devices, 22 ports |

## Benches and second calculations

Benches (ngspice decks; the method of each is in its title lines): benches/pair.sp (20 uA tail,
drains held at vdd - 0.6 V, common mode vdd/2, GB - GA swept over +-50 mV; offset_mv where the
drain currents are equal, signed), benches/mirror.sp (10 uA into IN, OUT at vdd/2, |I_OUT/I_IN - 1|),
benches/switch.sp (EN = vdd, A and B at vdd/2 +- 2 mV, the mean of the two terminal currents).
Each was run once on a wide draw with a seed not used in CI, and no run was voided:
`signoff sim ... pair --samples 200 --seed 7319`: sigma 1.413 mV, offsets -4.0 to +5.06 mV;
`... mirror --samples 200 --seed 7319`: at most 1.21 %; `... switch --samples 200 --seed 7321`:
47.3 to 50.2 ohm at tt, sigma 0.51 ohm (scratch configurations naming the same cells and decks).
Again on signoff/primitives.toml as committed in 9906ce2 (`signoff sim signoff/primitives.toml BENCH
--samples 200 --seed 4411 -j 6`), no run voided: pair sigma 1.244 mV, offsets -3.44 to +2.61 mV;
mirror at most 1.25 %; switch 47.3 to 50.5 ohm at tt (wall 18, 9 and 13 s; user 92, 40 and 54 s).

Each figure against a second calculation, once:
- pair offset: Pelgrom from the kit's sw_mm_vth0 of nfet_01v8 (3.356 mV um, times the kit's
  geometry factor 1.18 at 2/1 um: 2.80 mV a finger, 8 fingers a device) gives 1.400 mV, against
  1.413 mV over 200 samples; and sample by sample, the bench's offset against the mean threshold of
  the B fingers less that of the A fingers (benches/char/pair_vth.sp, 200 schematic samples): within
  0.148 mV, the same sign in 199 of 200 (the other: -0.028 against +0.015 mV).
- mirror error: against gds (V_OUT - V_GS) / I from each corner's operating point
  (benches/char/mirror_gds.sp): the same sign at all 21 corners, within 18 %.
- switch on-resistance: against the time constant of a 100 pF capacitor charged through the
  extracted switch (benches/char/switch_rc.py, which fails beyond 5 %): tt 49.46 against 48.99 ohm,
  ss_1v62_m20 696.8 against 685.8 ohm.

## Own layout checks

The own layout checks (`make check`, motif_bank/checks/): rings.py finds both rings of mb_guardring
closed in tap and met1, contacted beside every edge and tied; straps.py finds the 12 declared straps
of mb_bit8t_4x4 and the one of mb_tapstrap drawn and tied. Tests: tests/test_rings.py 74,
tests/test_straps.py 35, tests/test_tiler.py 9, tests/test_taps.py 9, tests/test_checks_runner.py 4.
[[fault]] deleted_ring_segment (the p+ ring's right tap segment not drawn) passes signoff's own drc
and lvs on a copy (the licons of that side sit on li1 alone); the ring check fails it with
"ring open in tap (65/44)" for p_ring, and signoff's faults check passes it.

What the checks do not judge: "contacted along every side" is at least one licon and one mcon
beside each edge, not the largest gap between contacts; a tap of the ring's kind drawn between the
declared box and its ring is taken for the ring and reported open (the declared box must hold all
such content); ring pieces that touch only at a corner point read as open.

## Findings P1 to P4

The runs behind findings P1 to P4 of the design review table (Design review, doc/design_review.rst):

| ID | Finding | Failing case | What follows | Shown by |
|---|---|---|---|---|
| P1 | The switch that switch_ron forces is large when off | at vdd/2 the pfet hardly conducts at slow cold corners (10 um at ss, 1.62 V, -20 C: about 630 kohm, schematic), so the nfet carries the row: 32 x 5 um each; off, the extracted switch holds 167.3 fF at A (tt; 176.7 fF at ss_1v62_m20), against a 0.25 pF MIM unit of the bank (architecture, section 9): a unit behind an open switch still adds about 100 fF | the capacitor bank's steps and monotonicity are designed with the switch's off capacitance (todo:block:capbank names it) | benches/char/switch_coff.sp on the extraction (build/signoff/primitives/netlists/mb_switch.spice) through benches/run_deck.py: c_off_ac_ff 167.25 and c_off_tran_ff 166.87 at tt, 176.72 and 176.28 at ss_1v62_m20 (admittance at 1 MHz against the charge of a 10 mV step) |
| P2 | A strap column every 8 bit columns breaks the 15 um tap rule | tiles of 16 x 16 built outside the repository: a strap every 8 columns fails Magic's LU.2/LU.3 ("distance to tap must be < 15.0um"); every 6 passes drc; every 4 passes drc and lvs (2,048 devices, 82 ports); a hand estimate puts the farthest device every/2 x 4.25 um from a strap (12.75 um for 6, 17 um for 8) | mb_array16x16 (issue 4) places a strap every 6 columns; 7, tried in issue 4, fails Magic's LU.2 at 96 places and LU.3 at 32 (15.215 um measured from the tap's licon, where the estimate from the strap's edge said 14.9 um) | the tiles named, `signoff run --only drc` (and lvs at 4), scratch configuration |
| P3 | The guard ring costs area around the macro | its clearances assume anything at the declared box's edge (nwell.2a to an n-well inside, n/psdm.1 to an implant inside) and are kept outward too, so rings nest around any box: 1.42 um for the p+ ring and 3.38 um more for the n-well ring | mb_rf16x16 grows by 2 x (1.42 + 3.38) = 9.6 um on each axis (macro_area, a stretch row) | mb_guardring's area, 118.54 um2, equal to the hand sum 10.57 x 11.215 um |
| P4 | The mirror's mismatch was not judged by any row | at W/L 4/4 um a side every corner gave at most 0.48 %, but 200 mismatch samples at tt (seed 7319) reached 3.34 % | W/L 4/8 um: corners at most 0.335 %, the same draw at most 1.21 %; the cell is one long row (84 x 2.3 um) | `signoff sim` of mirror, 21 corners and 200 samples, scratch configuration |

## Cost

CPU time: `signoff sim` with 2 workers, scratch configurations: switch 7.7 s user at 21 corners,
mirror 4.8 s at 21 corners, pair 20.7 s for 40 samples. The whole `signoff run
signoff/primitives.toml -j 6` on 8b8a6f6: 9.2 s wall,
36.7 s user, 4.9 s system, peak 0.41 GB (/usr/bin/time, 8 cores); its spec check took 8 s in the CI
run. The CI run on 8b8a6f6 took 3 min 30 s wall (pytest: 275 tests in 134 s).
