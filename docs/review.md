# motif-bank: review table

One row for each finding of the design review, naming what the project has that shows it. Most of
the register file (array, decoders, read port, controller, workload) is not built yet; those rows
say so. Findings of the project's own issues follow their sections (P1 to P4: layout primitives). The status is that of the runs named in this file, and of nothing else.

| ID | Finding | What shows it | Status |
|---|---|---|---|
| O1 | Falling CLK edge races: precharge, WWL and RA latch against the RD latch closing | cycle bench at 21 corners with a same-address read-during-write, printing the RD-latch-closed to RBL-rise margin (architecture, section 3) | not built yet |
| O2, L2 | One decoder for both ports hides an address swap | [[fault]] swapped_address_lines at the write decoder's inputs, to fail spec:workload_errors | not built yet (no decoders; todo:fault:swapped_address_lines on signoff/pending) |
| O3, L4 | A missing default pattern loads zeros and passes | make's hex-to-include step and the harness's distinct-words check; pytest cases: missing file, garbled line, 15 lines, two equal words | not built yet (no rtl/, no co-simulation) |
| O4, L5 | The first poll after reset reads never-written content | Icarus test of the reset sequence (KNOB never x, equal to pattern word 0); workload from a random initial state | not built yet |
| O5 | A tapless bitcell has no body terminals | mb_bit8t has body ports VPB, VNB; it is signed off as a row cell between the tap cell mb_tap (`[library] tap = "mb_tap"`, docstring of motif_bank/cells/bit8t.py); signoff items drc, lvs and pex of mb_bit8t (signoff/rf16x16.toml) and of the tiled sample mb_bit8t_4x4 (signoff/primitives.toml); tests/test_taps.py stands in for mb_tap's LVS, tests/test_straps.py and `make check` for mb_tapstrap's | drc, lvs and pex of mb_bit8t pass (the run quoted below; again in the CI run on 8b8a6f6). In that run's extraction of mb_bit8t every NMOS body is on VNB and every PMOS body on VPB. Tap straps: the tiler places mb_tapstrap (motif_bank/primitives/tap_strap.py, at the bitcell's height, word lines carried through, met2 VDD and VSS straps) before column 0, after every 2 columns and after the last in mb_bit8t_4x4, whose schematic ties VPB to VDD and VNB to VSS: drc, lvs (128 devices, 22 ports) and pex pass in the CI run on 8b8a6f6, and the strap check finds its 12 declared straps drawn and tied. lvs of mb_tap and of mb_tapstrap are open ('tool:' rows on signoff/pending: no device). mb_bit8t_2x2, the earlier hand-placed sample (in the run quoted below), is replaced by mb_bit8t_4x4 |
| O6 | An idle cycle discharges RBL | RWL = decode(RA) & CLK & REN_q; read_energy stretch figure compared once with C_RBL x vdd^2 x bits switched | not built yet |
| L1 | narrowed_pulldown can't be caught by hold_snm | the sweep below; [[fault]] narrowed_pulldown in signoff/rf16x16.toml; its listed-miss row on signoff/pending | sweep run: the fault's least hold SNM over five corners is 587.5 mV, against 200 mV; the review's 587 / 587 / 524 mV are reproduced within 1 mV. The fault is planted; in the CI run on 2f56779 signoff's faults check shows it open (no item of spec:hold_snm went from pass to fail), as listed on signoff/pending |
| L3 | A slow faulted read voids the run | access bench with CLK high 20 ns or more, words written through the write port; [[fault]] long_read_stack to fail spec:read_access with a finite read_ns | not built yet (todo:fault:long_read_stack) |
| B1 | signoff overruns 60 min | each issue that adds a bench reports its CPU time; CI wall time in the closing note | partly: `bash .ci/run` on a clean clone of 2f56779 (8 cores, 6 workers) took 2 min 34 s wall; its signoff spec check took 68 s; the bitcell benches' CPU time is below. On 8b8a6f6, with signoff/primitives.toml added to CI: 3 min 30 s wall on the same machine; `signoff run signoff/primitives.toml -j 6` 36.7 s user (section "Layout primitives"). Macro benches: not built yet |
| B2 | The default solver is too slow | `[spice] options = "klu"` in signoff/rf16x16.toml; re-measure on the real extraction | KLU is selected (ngspice 45 here prints "Compiled with KLU Direct Linear Solver"); the re-measure: not built yet (no macro) |
| B3 | The workload exceeds its budget and the 30-min run limit | workload CPU time per corner | not built yet |
| B4 | Eight workers exhaust memory | .ci/run prints W = min(cores, available memory / 3.5 GiB) and the peak memory it planned for; the Makefile's JOBS by the same rule | in .ci/run and the Makefile; the CI run on 2f56779 printed W = 6 (cores 8, available 23.1 GiB) and 21.0 GiB planned |

Bitcell benches (snm, wtrip, retention on the extracted mb_bit8t):

From the CI run on 2f56779 (`bash .ci/run`, signoff 1.6c, extracted mb_bit8t, 21 corners):

| Row | Figure | Worst | Where |
|---|---|---|---|
| bitcell_area | mb_bit8t bounding box | 11.41 um2 (limit 12) | the rails, centred on the cell's edges, add 0.23 um to the 2.455 um row pitch; the cell's pitch area is 4.25 x 2.455 = 10.43 um2 |
| hold_snm | snm.hold_mv | 590.5 mV (limit 200) | sf_1v62_m20; 21 values from 590.5 to 808 |
| hold_snm_mc | snm.hold_mv, least of 40 | 641 mV (limit 200) | tt, sample 8; 40 values from 641 to 735.5 |
| write_trip | wtrip.trip_mv | 423.9 mV (limit 250) | fs_1v62_85; 21 values from 423.9 to 959.5 |
| retention_voltage (stretch) | retention.drv_mv | 440 mV (limit 700) | fs_1v62_85; 21 values from 70 to 440 |

CPU time of the bitcell benches in signoff, on 2f56779 with 6 workers: the spec check (all corners and
the 40 mismatch samples) 376 s user; `signoff sim` of each bench at the 21 corners: snm 77 s,
wtrip 21 s, retention 320 s (about 15 s a corner, within the 20 s of a bitcell DC bench).

## Layout primitives (issue 3)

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

Findings of this issue, for the parts that come later:

| ID | Finding | Failing case | What follows | Shown by |
|---|---|---|---|---|
| P1 | The switch that switch_ron forces is large when off | at vdd/2 the pfet hardly conducts at slow cold corners (10 um at ss, 1.62 V, -20 C: about 630 kohm, schematic), so the nfet carries the row: 32 x 5 um each; off, the extracted switch holds 167.3 fF at A (tt; 176.7 fF at ss_1v62_m20), against a 0.25 pF MIM unit of the bank (architecture, section 9): a unit behind an open switch still adds about 100 fF | the capacitor bank's steps and monotonicity are designed with the switch's off capacitance (todo:block:capbank names it) | benches/char/switch_coff.sp on the extraction (build/signoff/primitives/netlists/mb_switch.spice) through benches/run_deck.py: c_off_ac_ff 167.25 and c_off_tran_ff 166.87 at tt, 176.72 and 176.28 at ss_1v62_m20 (admittance at 1 MHz against the charge of a 10 mV step) |
| P2 | A strap column every 8 bit columns breaks the 15 um tap rule | tiles of 16 x 16 built outside the repository: a strap every 8 columns fails Magic's LU.2/LU.3 ("distance to tap must be < 15.0um"); every 6 passes drc; every 4 passes drc and lvs (2,048 devices, 82 ports); a hand estimate puts the farthest device every/2 x 4.25 um from a strap (12.75 um for 6, 17 um for 8) | mb_array16x16 (issue 4) places a strap every 6 columns or fewer (7 was not tried: 14.9 um by the same estimate) | the tiles named, `signoff run --only drc` (and lvs at 4), scratch configuration |
| P3 | The guard ring costs area around the macro | its clearances assume anything at the declared box's edge (nwell.2a to an n-well inside, n/psdm.1 to an implant inside) and are kept outward too, so rings nest around any box: 1.42 um for the p+ ring and 3.38 um more for the n-well ring | mb_rf16x16 grows by 2 x (1.42 + 3.38) = 9.6 um on each axis (macro_area, a stretch row) | mb_guardring's area, 118.54 um2, equal to the hand sum 10.57 x 11.215 um |
| P4 | The mirror's mismatch was not judged by any row | at W/L 4/4 um a side every corner gave at most 0.48 %, but 200 mismatch samples at tt (seed 7319) reached 3.34 % | W/L 4/8 um: corners at most 0.335 %, the same draw at most 1.21 %; the cell is one long row (84 x 2.3 um) | `signoff sim` of mirror, 21 corners and 200 samples, scratch configuration |

CPU time: `signoff sim` with 2 workers, scratch configurations: switch 7.7 s user at 21 corners,
mirror 4.8 s at 21 corners, pair 20.7 s for 40 samples. The whole `signoff run
signoff/primitives.toml -j 6` on 8b8a6f6: 9.2 s wall,
36.7 s user, 4.9 s system, peak 0.41 GB (/usr/bin/time, 8 cores); its spec check took 8 s in the CI
run. The CI run on 8b8a6f6 took 3 min 30 s wall (pytest: 275 tests in 134 s).

## Hold SNM post at the rail corner (issue 8)

`signoff sim CONFIG snm --corner tt --samples 200 --seed 1222 -j 3` on 1b2abe0 (CONFIG: a scratch
configuration holding the cells and the snm bench of signoff/rf16x16.toml, `[spice] options = "klu"`;
extracted mb_bit8t) gives a value for each of the 200 samples: least 642.9 mV (sample 12220017), mean
700.9 mV, standard deviation 18.5 mV (from its spec/values.csv); the typical corner 717.1 mV. 60.7 s
wall, 149 s user and 20 s system on 3 workers (/usr/bin/time).

Before 1b2abe0 three samples (12220006, 12220164, 12220191) gave no value: the equilibrium at the
Q = 0 corner lay 0.84 to 0.93 uV beyond the sweep (the free node resolved to ngspice's vntol), so the
rotated gap at the end of the overlap, 1.19 to 1.32 uV (sqrt(2) times the stray; by hand 1.192 uV for
12220006, as computed), passed the 1 uV crossing tolerance and the lobe read as open. Both square
calculations now close a lobe at an end of the overlap where the equilibrium lies within NODE_V = 2 uV
of the sweep: the force's error I / G (under 1 mA into 1 kS; at most 0.30 mA over the 21 corners on
the schematic) plus the free node's vntol; sqrt(2) x NODE_V = 2.83 uV on the rotated axis. A genuinely
open end (a monostable butterfly) still reads as open; the interior crossing tolerance (1 uV) and the
agreement between the two calculations (1 mV) are unchanged. Over the 200 samples the end gaps are at
most 1.32 uV, and the direct square search agrees with the printed figure within 0.28 uV in every lobe.
The three samples' curves (251 of 1001 points) and gaps of 1.9 and 2.1 uV at each end, in both lobe
orders, are cases of tests/test_snm.py. The retention steps (21 corners, schematic) have end gaps of
0.61 mV or more and are unchanged; the write trip has no tolerance that a uV can reach (its flip jumps
more than 2 V within one sweep step at five corners). One case is not covered: a lobe at the retention
voltage narrower than the 1 uV crossing tolerance would read as closed by neither calculation and
disagree with the retention deck's own search; the smallest lobe seen there is 62 uV.

## signoff run (O5)

`signoff run signoff/rf16x16.toml --only drc,lvs,pex,lef -v -j 2`, after `python3 -m motif_bank build`
(signoff 1.6c; 7.1 s wall). Its item lines:

```
PASS  lef          6 of 6 items passed, 2 s
        pass mb_bit8t/cover: 0 pieces of metal under no PIN or OBS
        pass mb_bit8t/pins: 11 pins
        pass mb_bit8t/size: 4.25 by 2.455 um
        pass mb_tap/cover: 0 pieces of metal under no PIN or OBS
        pass mb_tap/pins: 2 pins
        pass mb_tap/size: 0.5 by 2.455 um
PASS  pex          3 of 3 items passed, 2 s
        pass mb_bit8t: 5.391 fF and 0 resistors of wiring in build/signoff/rf16x16/netlists/mb_bit8t.spice
        pass mb_bit8t_2x2: 19.13 fF and 0 resistors of wiring in build/signoff/rf16x16/netlists/mb_bit8t_2x2.spice
        pass mb_tap: 0.223 fF and 0 resistors of wiring in build/signoff/rf16x16/netlists/mb_tap.spice
OPEN  lvs          5 of 6 items passed, 2 s
        pass mb_bit8t: 8 devices and 11 ports match
        pass mb_bit8t/port_order: as the configuration's ports
        pass mb_bit8t_2x2: 32 devices and 12 ports match
        pass mb_bit8t_2x2/port_order: as the configuration's ports
        fail mb_tap: the schematic holds no device [open: tool: ...]
        pass mb_tap/port_order: as the configuration's ports
PASS  drc          3 of 3 items passed, 6 s
        pass mb_bit8t: no violation
        pass mb_bit8t_2x2: no violation
        pass mb_tap: no violation
SIGNOFF PARTIAL rf16x16 (not signed off): 3 passed; open: lvs; not run: lock, spec, rebuilt, goals, faults
```

## narrowed_pulldown sweep (L1)

    python3 benches/char/pulldown_sweep.py --jobs 2

benches/char/pulldown_sweep.py renders its own copy of mb_bit8t from
motif_bank/netlist/templates/mb_bit8t.spice.j2 with the pull-down widths as .params (wpd1 on XPD1,
which pulls Q down and is the one the fault narrows; wpd2 on XPD2; the other sizes from SIZES in
motif_bank/cells/bit8t.py) and runs benches/char/pulldown_sweep.sp once per case and corner: 25
ngspice 45 runs, one thread each, two at a time, 129 s wall, 245 s user CPU.

These are DC sweeps of the schematic, not of the extraction, with the kit's corner models and no
mismatch, at five of the 21 corners. Hold as in architecture, section 2: WWL = RWL = 0, bit lines
at vdd, VPB = vdd, VNB = 0. hold_mv is the side of the largest square in the smaller lobe, by
Seevinck's rotated axes drawn in the circuit (each copy of the cell holds Q - QB fixed, so both
curves are met at the same rotated abscissa; 1 mV steps). The driver computes it a second way, a
search of axis-aligned squares in the plain butterfly, and fails a run where the two differ by more
than 2 mV; in all 25 runs they agreed within 0.1 mV.

| Case | pd1 / pd2 (um) | Corner | hold_mv |
|---|---|---|---|
| design | 0.55 / 0.55 | sf_1v62_m20 | 590.5 |
| design | 0.55 / 0.55 | ss_1v62_m20 | 694.2 |
| design | 0.55 / 0.55 | tt_1v8_27 | 717.1 |
| design | 0.55 / 0.55 | fs_1v62_85 | 642.0 |
| design | 0.55 / 0.55 | ff_1v98_85 | 678.4 |
| fault narrowed_pulldown | 0.42 / 0.55 | sf_1v62_m20 | 587.5 |
| fault narrowed_pulldown | 0.42 / 0.55 | ss_1v62_m20 | 690.4 |
| fault narrowed_pulldown | 0.42 / 0.55 | tt_1v8_27 | 712.7 |
| fault narrowed_pulldown | 0.42 / 0.55 | fs_1v62_85 | 623.9 |
| fault narrowed_pulldown | 0.42 / 0.55 | ff_1v98_85 | 675.0 |
| review 1.0/1.0 | 1.0 / 1.0 | sf_1v62_m20 | 587.5 |
| review 1.0/1.0 | 1.0 / 1.0 | ss_1v62_m20 | 676.0 |
| review 1.0/1.0 | 1.0 / 1.0 | tt_1v8_27 | 701.7 |
| review 1.0/1.0 | 1.0 / 1.0 | fs_1v62_85 | 652.1 |
| review 1.0/1.0 | 1.0 / 1.0 | ff_1v98_85 | 694.7 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | sf_1v62_m20 | 586.8 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | ss_1v62_m20 | 670.7 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | tt_1v8_27 | 686.0 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | fs_1v62_85 | 602.7 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | ff_1v98_85 | 661.9 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | sf_1v62_m20 | 523.5 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | ss_1v62_m20 | 593.4 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | tt_1v8_27 | 573.7 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | fs_1v62_85 | 510.0 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | ff_1v98_85 | 508.8 |

Against the design review (finding L1) at sf_1v62_m20: 1.0/1.0 gives 587.5 mV (review: 587),
1.0 vs 0.42 gives 586.8 mV (587), 8.0 vs 0.42 gives 523.5 mV (524). At these five corners the fault
lowers hold SNM by at most 18 mV (fs_1v62_85: 642.0 to 623.9 mV) and leaves it at 587.5 mV or more;
the least figure of any case is 508.8 mV. None comes near the 200 mV limit, so spec:hold_snm can't
catch the fault here, as the review found. Not run: the other 16 corners, the extracted netlist,
mismatch samples.

## Second review of the plan (issue 6)

Five cases found by reading the plan and the specification. None can be simulated yet: the read
port, the array, the controller and the capacitor bank are not built. Each case below holds for the
plan as written (architecture, sections 2, 3, 6 and 9, read against each other); the rule it asks
for is written into the reason of the pending row of the part that will carry it
(signoff/pending), so that the part is built with it.

| Case | What goes wrong in the plan | Rule for the part | Pending row |
|---|---|---|---|
| 1 | REN_q comes from a flip-flop: at the edge after a read with REN low, RWL pulses and the RD latch opens onto the precharged RBL for one clock-to-output delay, so zeros in RD can turn to ones; no bench idles the read port | REN held in a transparent-low latch like RA; the cycle bench runs REN 1, 0, 1 and checks that RD holds; access also measured on a first read after an idle cycle | rf16x16:spec:read_access, rf16x16:spec:cycle_errors |
| 2 | RBL floats through the whole high phase with no keeper, and the contract allows any period above 10 ns: leakage of 16 read stacks can pull a high RBL down before CLK falls | a weak keeper on each RBL; a long CLK-high read at the hot fast corners with the other 15 rows storing the leakiest data | rf16x16:spec:read_access |
| 3 | The capacitor bank driven by RD sees RD glitch at each rising CLK and follows archive reads for a whole cycle | drive the bank from KNOB[15:0]; a transient check that its control bits stay still during word-0 polls and archive reads | todo:block:capbank |
| 4 | The cycle bench's sample point is not defined: a wrong bit that appears after 3 ns but before edge k+1 (where KNOB loads RD) is missed by a sample at 3 ns | two sample points for every read: 3 ns after edge k, and just before edge k+1 | rf16x16:spec:cycle_errors |
| 5 | Read access names no RD load, input slew or RA set-up and hold; a late RA selects the old row, whose discharged RBL can't recover in the cycle | state RD load, input slew, set-up and hold; apply them at their limits in the access and cycle benches at all corners, and use the same values in the Liberty views | rf16x16:spec:read_access, todo:view:liberty |
