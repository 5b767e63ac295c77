# motif-bank: review table

One row for each finding of the design review, naming what the project has that shows it. Parts of
release 0.1 (the workload on the macro) are not built yet; those rows say so. Findings of the project's own issues follow their sections (P1 to P4: layout primitives). The status is that of the runs named in this file, and of nothing else.

| ID | Finding | What shows it | Status |
|---|---|---|---|
| O1 | Falling CLK edge races: precharge, WWL and RA latch against the RD latch closing | cycle bench at 21 corners with a same-address read-during-write, printing the RD-latch-closed to RBL-rise margin (architecture, section 3) | partly: the clock cell mb_clkd (CLKD, PHL = !CLK & !CLKD) is built (issue 4); the write bench shows WWL rising 1.01 to 2.05 ns after CLK falls and falling 0.31 to 0.59 ns after it rises, at 21 corners; issue 10 (docs/rf16x16.md): the read input latches take their own enable mb_phlr = NOR(CLK, CLKD) beside them, since mb_clkd's PHL, loaded by the 16 WWL drivers across the macro, held the RA latches open past the 0.3 ns hold at ss_1v62_85 and ss_1v62_m20 (access read 0xFFFF, read_ns 10 ns there); with mb_phlr the access bench reads every word at 21 corners on the extraction (docs/access.md). The margin: cycle bench (issue 11): section "Cycle bench (issue 11)" below |
| O2, L2 | One decoder for both ports hides an address swap | [[fault]] swapped_address_lines at the write decoder's inputs, to fail spec:workload_errors | built: the two ports have their own decoder instances; tests/faults/swapped_address_lines.patch swaps WA[0] and WA[1] at the write decoder's inputs, schematic and layout; [[fault]] fails spec:pattern_errors, the pattern bench at tt (every row written and read back, docs/pattern.md), since the workload is not in signoff yet (architecture, section 8): 138 wrong bits patched, 0 clean, in `signoff sim` runs of each copy; the workload's own catch waits for the workload bench |
| O3, L4 | A missing default pattern loads zeros and passes | make's hex-to-include step and the harness's distinct-words check; pytest cases: missing file, garbled line, 15 lines, two equal words | built (docs/controller.md): rtl/pattern_vh.py stops the build on a missing file, a line not of 4 hex digits (5 cases) or a count other than 16, naming file and line; the harness raises bad_pattern on two equal words (tests/test_rtl.py, in Icarus). The workload bench itself is not in sign-off yet |
| O4, L5 | The first poll after reset reads never-written content | Icarus test of the reset sequence (KNOB never x, equal to pattern word 0); workload from a random initial state | partly: tb_rf_ctrl checks at every edge that KNOB is never x and is the last word-0 read (pattern word 0 from reset on) and that no read reaches a never-written word; the workload deck starts the macro from a seeded word a row, not yet run in sign-off |
| O5 | A tapless bitcell has no body terminals | mb_bit8t has body ports VPB, VNB; it is signed off as a row cell between the tap cell mb_tap (`[library] tap = "mb_tap"`, docstring of motif_bank/cells/bit8t.py); signoff items drc, lvs and pex of mb_bit8t (signoff/rf16x16.toml) and of the tiled sample mb_bit8t_4x4 (signoff/primitives.toml); tests/test_taps.py stands in for mb_tap's LVS, tests/test_straps.py and `make check` for mb_tapstrap's | drc, lvs and pex of mb_bit8t pass (the run quoted below; again in the CI run on 8b8a6f6). In that run's extraction of mb_bit8t every NMOS body is on VNB and every PMOS body on VPB. Tap straps: the tiler places mb_tapstrap (motif_bank/primitives/tap_strap.py, at the bitcell's height, word lines carried through, met2 VDD and VSS straps) before column 0, after every 2 columns and after the last in mb_bit8t_4x4, whose schematic ties VPB to VDD and VNB to VSS: drc, lvs (128 devices, 22 ports) and pex pass in the CI run on 8b8a6f6, and the strap check finds its 12 declared straps drawn and tied. lvs of mb_tap and of mb_tapstrap are open ('tool:' rows on signoff/pending: no device). mb_bit8t_2x2, the earlier hand-placed sample (in the run quoted below), is replaced by mb_bit8t_4x4 |
| O6 | An idle cycle discharges RBL | RWL = decode(RA) & CLK & REN_q; read_energy stretch figure compared once with C_RBL x vdd^2 x bits switched | built (issue 10): RWL = decode(RA_l) & REN_l & CLK in mb_wldrv2 inside mb_rf16x16; the access bench's energy_pj on the extraction, 2.7758 pJ at tt (2.10 to 3.52 pJ over 21 corners), against a hand estimate of 2.394 pJ from the pex netlist's node capacitances, of which the RBL term C_RBL x vdd^2 x 8 bits is 0.448 pJ (docs/access.md, Hand check of energy_pj on the extraction) |
| L1 | narrowed_pulldown can't be caught by hold_snm | the sweep below; [[fault]] narrowed_pulldown in signoff/rf16x16.toml; its listed-miss row on signoff/pending | sweep run: the fault's least hold SNM over five corners is 587.5 mV, against 200 mV; the review's 587 / 587 / 524 mV are reproduced within 1 mV. The fault is planted; in the CI run on 2f56779 signoff's faults check shows it open (no item of spec:hold_snm went from pass to fail), as listed on signoff/pending |
| L3 | A slow faulted read voids the run | access bench with its measured high phases 10 ns or more (architecture, section 2), words written through the write port; [[fault]] long_read_stack to fail spec:read_access with a finite read_ns | built (issue 10): the access bench's measured high phases are 10 ns, as architecture section 2 now sets; words written through the write port; a bit that never crosses gives the window's length as read_ns (a planted wrong read on the schematic gave 10.0000 and the reasons, docs/access.md). long_read_stack at 0.94 um, the first length over 3 ns in the macro (ss_1v62_85 3.0082 ns): [[fault]] in signoff/rf16x16.toml; caught in `bash .ci/run` on a clean clone of 0b7c944: read_ns 3.0082 ns at ss_1v62_85, printed at all 21 corners (0.9532 to 3.0082; docs/access.md). Now a [[fault]] command that runs the access bench at ss_1v62_85 alone (two runs, not 21): clean 2.2503 ns met, patched 3.0082 ns missed (docs/access.md) |
| B1 | signoff overruns 60 min | each issue that adds a bench reports its CPU time; CI wall time in the closing note | partly: `bash .ci/run` on a clean clone of 2f56779 (8 cores, 6 workers) took 2 min 34 s wall; its signoff spec check took 68 s; the bitcell benches' CPU time is below. On 8b8a6f6, with signoff/primitives.toml added to CI: 3 min 30 s wall on the same machine; `signoff run signoff/primitives.toml -j 6` 36.7 s user (section "Layout primitives"). Macro benches, issue 10 (docs/rf16x16.md, Cost): access at 21 corners 2,094 CPU-s, leakage at tt 190 CPU-s, one faulted access corner 90 CPU-s (the fault runs 21); with the cycle bench and workload still to come the sum heads to about 200 CPU-min against 150, cuts listed there; `bash .ci/run` on a clean clone of 0b7c944 (W = 6): 25 min 54 s wall, 4,667 CPU-s user; spec 525 s and faults 666 s of it. With the cycle and pattern benches, long_read_stack by command and pytest beside signoff, on f4674d6: 30 min 8 s wall, 8,965 CPU-s user, spec 1,494 s, faults 267 s (docs/verification.md); the workload is not in it yet, and no two-core run was made |
| B2 | The default solver is too slow | `[spice] options = "klu"` in signoff/rf16x16.toml; re-measure on the real extraction | KLU is selected (ngspice 45 here prints "Compiled with KLU Direct Linear Solver"); re-measured on the extracted array with its write port (3,124 transistors; section "Array and write port (issue 4)"): 30 ns took 1.16 min with KLU and 3.16 min without, peak 2.52 GB; the whole macro: not laid out yet; the whole macro (issue 10; 3,452 devices, 3,401 fF of wiring): one extracted access transient of 66 ns at tt with KLU took 1 min 57 s wall and 113 s CPU, 3.07 GB peak, within the 2-minute budget (docs/rf16x16.md) |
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
| P2 | A strap column every 8 bit columns breaks the 15 um tap rule | tiles of 16 x 16 built outside the repository: a strap every 8 columns fails Magic's LU.2/LU.3 ("distance to tap must be < 15.0um"); every 6 passes drc; every 4 passes drc and lvs (2,048 devices, 82 ports); a hand estimate puts the farthest device every/2 x 4.25 um from a strap (12.75 um for 6, 17 um for 8) | mb_array16x16 (issue 4) places a strap every 6 columns; 7, tried in issue 4, fails Magic's LU.2 at 96 places and LU.3 at 32 (15.215 um measured from the tap's licon, where the estimate from the strap's edge said 14.9 um) | the tiles named, `signoff run --only drc` (and lvs at 4), scratch configuration |
| P3 | The guard ring costs area around the macro | its clearances assume anything at the declared box's edge (nwell.2a to an n-well inside, n/psdm.1 to an implant inside) and are kept outward too, so rings nest around any box: 1.42 um for the p+ ring and 3.38 um more for the n-well ring | mb_rf16x16 grows by 2 x (1.42 + 3.38) = 9.6 um on each axis (macro_area, a stretch row) | mb_guardring's area, 118.54 um2, equal to the hand sum 10.57 x 11.215 um |
| P4 | The mirror's mismatch was not judged by any row | at W/L 4/4 um a side every corner gave at most 0.48 %, but 200 mismatch samples at tt (seed 7319) reached 3.34 % | W/L 4/8 um: corners at most 0.335 %, the same draw at most 1.21 %; the cell is one long row (84 x 2.3 um) | `signoff sim` of mirror, 21 corners and 200 samples, scratch configuration |

CPU time: `signoff sim` with 2 workers, scratch configurations: switch 7.7 s user at 21 corners,
mirror 4.8 s at 21 corners, pair 20.7 s for 40 samples. The whole `signoff run
signoff/primitives.toml -j 6` on 8b8a6f6: 9.2 s wall,
36.7 s user, 4.9 s system, peak 0.41 GB (/usr/bin/time, 8 cores); its spec check took 8 s in the CI
run. The CI run on 8b8a6f6 took 3 min 30 s wall (pytest: 275 tests in 134 s).

## Array and write port (issue 4)

Cells, each in signoff/rf16x16.toml with drc, lvs and pex passing (`signoff run signoff/rf16x16.toml
--only drc,lvs,pex` on d217812, and the CI run of 432c69b):

| Cell | What | Devices | Area (signoff figure) |
|---|---|---|---|
| mb_array16x16 | 16 x 16 mb_bit8t from the tiler, mirrored in X and Y, a tap strap column before columns 0, 6 and 12 and after 15 | 2,048 | 2,821.0 um2 (71.4 x 39.28 um inside the boundary; the rails stand 0.115 um past it) |
| mb_dff | static master-slave flip-flop, own clock inverters, Q of 3 fingers | 20 | 61.3 um2 |
| mb_clkd | CLKD: CLK through 4 inverters of L = 0.5 um; PHL = !CLK & !CLKD (NOR, two buffers) | 16 | 47.9 um2 |
| mb_dec4x16 | 4-to-16 decoder: address inverters, two NOR2 predecoders, NAND2 and inverter a line | 136 | 597.5 um2 |
| mb_wldrv | WL = SEL & EN1 & EN2 (NAND3, inverter of 3 fingers) | 8 | 24.1 um2 |
| mb_wrdrv | two inverters of L = 0.8 um (the hold delay, below), then WBL = D and WBLB = !D, 2 fingers each | 10 | 33.7 um2 |

The write port's cells are drawn by the gate row (motif_bank/primitives/gate_row.py): a list of lanes
(contacts and gates of an n-row and a p-row under shared poly), its own taps under both rails, and every
signal routed over the cell on met2 tracks reached by met1 stubs. The schematics are jinja2 templates
written apart from the lanes; lvs compares the two. Logic at transistor level (tests/test_write_port_logic.py,
schematics, tt): the decoder's 16 codes, the driver's 8, the write driver, the flip-flop with its input valid
only inside set-up and hold, and the clock cell's order of edges.

On the extracted cells (scratch decks at 21 corners, on netlists identical to those of d217812; PHL loaded
with 16 word-line driver inputs and 20 fF, a word line with 30 fF): CLKD's delay is 0.566 ns at ff_1v98_m20
(the least, against the floor of about 0.3 ns that the RD latch needs, issue 9) to 1.165 ns at ss_1v62_m20;
PHL rises 0.82 to 1.69 ns after CLK falls and falls 0.17 to 0.33 ns after it rises. mb_dff samples with its
input at the interface limits and holds through a 1 us low and a 1 us high phase at all 21 corners;
clock-to-Q (Q rising / falling) is 0.439 / 0.401 ns at tt, 0.636 / 0.581 ns at ss_1v62_m20 (the slowest) and
0.356 / 0.305 ns at ff_1v98_m20 (the fastest).

The strap pitch: Magic's LU.2/LU.3 reach 14.915 um from a tap's licon (the grow steps of sky130A.tech); with a
strap every 6 columns the farthest n-diffusion is 12.945 um from a p-tap licon and the farthest p-diffusion
10.98 um from an n-tap licon (tests/test_array16x16.py, by hand, and the same within 5 nm measured on the GDS);
every 7 gives 15.215 um and fails Magic's drc at 128 places (a tile built outside the repository). The array's
extraction (parasitics "c") holds 1,209 fF of wiring; its storage nodes keep the schematic's names,
q<row>_<col> and qb<row>_<col>.

Write bench (benches/char/write.sp, generated by benches/char/write_gen.py; driver
benches/char/write_corners.py; own characterisation, no spec row): the extracted array with its extracted
write port (21 mb_dff, mb_dec4x16, 16 mb_wldrv, 16 mb_wrdrv, mb_clkd), CLK at 10 ns, inputs valid only from
1.0 ns before to 0.3 ns after each rising edge with 0.2 ns transitions; four writes that each flip all 16 bits
of their row (W = 0xA5C3 to row 7, ~W, W, then 0x3C96 to row 8). `python3 benches/char/write_corners.py -j 3`
on d217812 (extracted by signoff run --only pex), in ns:

| Corner | write_ns | left_ns | wwl_rise_ns | wwl_fall_ns | wwl_fall_to_wbl_ns |
|---|---|---|---|---|---|
| tt | 0.119 | 3.498 | 1.383 | 0.416 | 0.557 |
| tt_1v62_m20 | 0.145 | 3.085 | 1.771 | 0.492 | 0.787 |
| tt_1v62_85 | 0.150 | 3.147 | 1.703 | 0.489 | 0.772 |
| tt_1v98_m20 | 0.099 | 3.770 | 1.131 | 0.358 | 0.401 |
| tt_1v98_85 | 0.105 | 3.693 | 1.202 | 0.371 | 0.472 |
| ss_1v62_m20 | 0.187 | 2.765 | 2.048 | 0.594 | 0.872 |
| ss_1v62_85 | 0.197 | 2.839 | 1.964 | 0.581 | 0.865 |
| ss_1v98_m20 | 0.122 | 3.598 | 1.280 | 0.414 | 0.452 |
| ss_1v98_85 | 0.138 | 3.501 | 1.361 | 0.431 | 0.532 |
| ff_1v62_m20 | 0.115 | 3.336 | 1.549 | 0.429 | 0.678 |
| ff_1v62_85 | 0.117 | 3.391 | 1.492 | 0.420 | 0.675 |
| ff_1v98_m20 | 0.077 | 3.909 | 1.014 | 0.310 | 0.362 |
| ff_1v98_85 | 0.083 | 3.845 | 1.072 | 0.322 | 0.424 |
| sf_1v62_m20 | 0.122 | 2.953 | 1.925 | 0.500 | 0.840 |
| sf_1v62_85 | 0.120 | 3.099 | 1.781 | 0.479 | 0.793 |
| sf_1v98_m20 | 0.080 | 3.740 | 1.180 | 0.351 | 0.415 |
| sf_1v98_85 | 0.089 | 3.677 | 1.234 | 0.361 | 0.480 |
| fs_1v62_m20 | 0.170 | 3.166 | 1.664 | 0.504 | 0.735 |
| fs_1v62_85 | 0.186 | 3.156 | 1.658 | 0.513 | 0.746 |
| fs_1v98_m20 | 0.115 | 3.796 | 1.089 | 0.363 | 0.397 |
| fs_1v98_85 | 0.128 | 3.690 | 1.182 | 0.384 | 0.467 |

write_ns is WWL rising through vdd/2 to the last of the row's 16 flips (q crossing qb), the largest of the
four writes; left_ns that flip to the next CLK rising, the least of the four. Worst write 0.197 ns at
ss_1v62_85; the least time left in the 5 ns low phase 2.765 ns at ss_1v62_m20, where WWL rises 2.05 ns after
CLK falls (CLKD, PHL, NAND3 and driver). The least R5 margin (WWL through 10 % of vdd to the first bit line
moving 10 %) is 0.362 ns at ff_1v98_m20; the newly addressed row's WWL peaks at 5.1 mV or less in the high
phase. 37.5 ngspice CPU-min for the 21 runs, 13.1 min wall on 3 workers beside other runs (an earlier run of
the same deck and netlists, on a quieter machine: 25.8 CPU-min, 8.8 min wall).

Second calculations: the same deck at tt with a 5 ps step and its waveforms read by a separate numpy script
(linear interpolation of WWL through vdd/2 and of each q - qb through 0) gives write_ns within 0.4 % and
left_ns within 0.3 % for all four writes. By hand: the cell flips in about 20 ps once its access device is
on (about 3 fF at Q, 0.15 mA net pull-down, 1 V), so the write is paced by WWL's rise: WWL's 50 % to 90 %
(0.115 ns on the waveform) plus 0.02 ns gives 0.135 ns against 0.119 ns. Mismatch: a draw of the write bench
at tt with seed 4417 (`signoff sim` of a scratch configuration holding it) was stopped after 34 of 200
samples for time (about 80 s a sample); none of the 34 was voided, and write1_ns ran from 0.118 to 0.152 ns.

Finding of this issue:

| ID | Finding | Failing case | What follows | Shown by |
|---|---|---|---|---|
| W1 | The write flip-flops' new data outrun WWL's fall (design review, R5) | with the write driver as three plain inverters, the bit lines moved 0.16 ns before the written row's WWL fell through 10 % (schematic, tt): the row starts to take the next cycle's word | mb_wrdrv passes D through two inverters of L = 0.8 um first: the margin is 0.25 ns at ff_1v98_m20 on the schematic (0.077 ns with L = 0.5) and 0.362 ns extracted; the data still has the high phase to settle | wwl_fall_to_wbl_ns of the write bench above; the cycle bench holds it by the row wwl_hold_margin (section "Cycle bench (issue 11)" below) |

Run time and memory on the real extraction (architecture, section 8; design review B2, B4): the write half
of mb_rf16x16, the extracted array with its extracted write port (3,124 transistors, 10,742 capacitors,
parasitics "c"), at tt, one ngspice thread, /usr/bin/time -v. 30 ns of transient took 1.16 min with KLU and
3.16 min with the default solver (the design review's 3,642-transistor stand-in: 0.7 and 1.9 min); of the
1.16 min, 0.5 min is loading the models and the operating point (a 0.1 ns run took 0.51 min), so the
transient alone took 0.65 min. Every run peaked at 2.52 GB (stand-in: 2.89 GB), reached already after the
operating point: the peak follows the models and the devices, not the transient's length. These are runs
of scratch decks (the bench's deck at tt with its .control replaced) on netlists identical to those of
d217812. Again on d217812 itself (the write bench's tt deck from `write_corners.py`, its .control replaced by
`tran 10p 30n 0 50p`, KLU, with a load average near 6 from other runs): 1.34 min wall, 75.8 s user, 2.52 GB
peak. The read port (issue 9) adds devices, so the 2-minute budget of one extracted
transient of the whole macro is measured again when it is laid out (issue 10).

## Read port (issue 9)

Cells (432c69b, f17466f), each in signoff/rf16x16.toml with drc, lvs and pex passing: mb_latch (RA[3:0] and
REN, EN = PHL), mb_rdctl (PHLB = CLK | CLKD for the precharge, RE = CLK & REN_L, REB), mb_wldrv2 (two word-line
drivers two bitcell rows tall, WL0 and WL1 leaving on met1 at the RWL heights), and per column, one bitcell
wide, mb_rbl (precharge, keeper 0.84/1.0 um, sense) and mb_rdlat (RD latch and driver); the read decoder is a
second mb_dec4x16.

Read column bench (benches/char/read_column.py and read_column.sp, own characterisation): one column of the
extracted array with the extracted read port, at 21 corners, on the extraction of f17466f's cells
(`read_column.py -j 3`, 84 runs, 7,642 CPU-s, 43 min wall on 3 workers): it ends READ COLUMN PASS.
CLK rising to RD, worst 2.084 ns at ss_1v62_m20 (a read after an idle cycle; read of 0 1.940 ns, of 1
0.842 ns): RWL 0.739 ns, RBL discharge 0.549 ns (ss_1v62_85), sense 0.408 ns, output 0.307 / 0.423 ns.
No other word line rises above 4.4 mV, and RD moves at most 8.7 mV through the idle cycle. Operating point
with CLK high, a 1 read while the 15 other rows store 0: with the keeper RBL and RD stay at vdd at every
corner; without it RBL falls to 0.097 V at sf_1v62_m20 and RD reads 0 (finding R1). Reading a 0, RBL
reaches 0 V at every corner; it passes vdd/2 at most 1.225 ns after CLK rises (ss_1v62_m20). The length
sweep of one cell's QB read device for long_read_stack: read_ns first passes 3 ns at 0.92 um
(ss_1v62_85, 3.007 ns, RD still crossing; `read_column.py --sweep 0.9 0.92` at all 21 corners, 2,085 CPU-s
at 0.92 um; docs/read_column.md).

Second calculation (benches/char/read_rbl_hand.sp, `read_column.py --hand`): the column's bit-line current
swept against RBL and RWL and its capacitance measured, then C dV/dt = -i stepped with the bench's own RWL
waveform, predicts the RBL discharge within 1.6 % (ss_1v62_85: 0.549 against 0.541 ns; tt: 0.312 against
0.314 ns; the check fails beyond 15 %); an earlier constant-current estimate (0.205 ns at tt) ignored RWL's
own rise. The lowest RBL and the operating-point levels agree within 0.2 mV. docs/read_column.md describes
the bench, its figures at each corner and the sweep.

Review rows of this issue (second review S, read-port review R; the runs named are those above):

| ID | Finding | What shows it | Status |
|---|---|---|---|
| S1 | An idle read cycle corrupts RD | REN passes mb_latch (REN_l, EN = PHL); RWL = DEC & CLK & REN_l (mb_wldrv2), RE = CLK & REN_l (mb_rdctl); the read column bench's idle cycle and first read after it (docs/read_column.md) | built in cells, drc/lvs/pex pass (f17466f); read column bench, run final at 21 corners: no RWL above 4.4 mV in the idle cycle, RD moves at most 8.7 mV (sf_1v98_m20), first read after idle 2.084 ns worst (ss_1v62_m20). Cycle bench (REN 1, 0, 1): cycle bench (issue 11): section "Cycle bench (issue 11)" below; issue 10: the access bench's first read after an idle cycle on the extracted macro, worst 2.3102 ns at ss_1v62_m20 (docs/access.md) |
| S2 | A high RBL floats for the whole high phase | keeper in mb_rbl (pfet 0.84/1.0, gate SB); the read column bench's long high phase with and without it | built; read column bench, run final: RBL and RD at vdd after 1 s at all 21 corners with the keeper; without it RD = 0 at all ten -20 C corners (RBL 0.097 V at sf_1v62_m20). Cycle bench's operating point: cycle bench (issue 11): section "Cycle bench (issue 11)" below |
| S5 | Read access has no load, slew or set-up | the read column bench applies 0.2 ns transitions, RA/REN valid from 1.0 ns before to 0.3 ns after each edge, 20 fF on RD | read column bench, run final: read_ns 2.084 ns worst (ss_1v62_m20), no second RWL above 4.4 mV. Access and cycle benches on the macro: not built yet; issue 10: the access bench on the extracted macro applies the same interface (0.2 ns transitions, 1.0 ns set-up, 0.3 ns hold, 20 fF on each RD bit): read_ns 2.4229 ns worst (ss_1v62_m20) |
| R1 | A 1 us long read cannot fail, and costs 100,000 time points | the long high phase as a 1 s transient from the precharged state (about 120 points; an .op lands on either of two states), with and without the keeper | read column bench, run final: with the keeper RD = 1 at all 21 corners; without it RD = 0 at the ten -20 C corners (not at 85 C: the precharge pfet's off current wins there). Cycle bench: cycle bench (issue 11): section "Cycle bench (issue 11)" below |
| R2 | The keeper turns long_read_stack into a void run | read column bench --sweep: read-stack QB device of one cell lengthened, keeper in place | threshold on one column 0.92 um (ss_1v62_85, 3.007 ns, RD crossing; 0.90 um: 2.963 ns, every corner under 3 ns); past about 2 um RD never crosses. Issue 10: the access bench prints the window's length where a bit never crosses; on the extracted macro the same rule gives 0.94 um (0.92 um: 2.9902 ns, under the limit; 0.94 um: 3.0082 ns at ss_1v62_85), the length of tests/faults/long_read_stack.patch (docs/access.md) |
| R3 | What CLKD starts also ends late | RA/REN latches and precharge on !CLK & !CLKD (mb_latch EN = PHL; mb_rdctl PHLB = CLK | CLKD) | read column bench, run final: RA changes at the 0.3 ns hold and no other RWL rises above 4.4 mV at any corner (ss_1v62_85). Cycle bench: cycle bench (issue 11): section "Cycle bench (issue 11)" below |
| R4 | The budgets do not add up | CPU time per bench and per fault in each closing note; CI wall time | issue 10 (docs/rf16x16.md, Cost): access 34.9 CPU-min at 21 corners, its fault about as much again, leakage 3.2; with the cycle bench (about 55) and the workload with its fault (72 at the 12-minute ceiling) the sum comes to about 200 CPU-min against 150; the cuts are listed there, first swapped_address_lines at tt alone. Done on f4674d6: long_read_stack runs its one failing corner by command, swapped_address_lines is caught by the 17-cycle pattern bench at tt (docs/pattern.md), pytest runs beside signoff, the workload is 65 edges (1,520 CPU-s at tt); CI 30 min 8 s on 8 cores without the workload (docs/verification.md) |

## Cycle bench (issue 11)

The bench cycle on the extracted mb_rf16x16 (docs/cycle.md), `signoff sim signoff/rf16x16.toml cycle -j 6`
on 801b39e: errors = 0 at all 21 corners.

| ID | Finding | What shows it | Status |
|---|---|---|---|
| O1 | Falling CLK edge races | cycle bench: a same-address read-during-write at edge 3 returns the old word, the next read the new; rd_latch_to_rbl_ns at every read, held above 0 by the row rd_latch_margin | met: least 0.2872 ns at ff_1v98_m20 |
| S1 | An idle read cycle corrupts RD | cycle bench: REN 1, 0, 1 at edges 4 to 6; RD compared twice in the idle cycle | met: RD holds 5B3D at both points, 21 corners |
| S4 | The cycle bench's sample point is undefined | cycle bench: every read compared 3 ns after its edge and 0.1 ns before the next | met: 14 sample points, 0 wrong bits, 21 corners |
| R1 | A 1 us long read cannot fail | cycle bench: the long high phase, 1 s with CLK and REN held high from the state its .ic lines set (row 5 ones, the 15 others zeros), every RD bit 1 at its end (docs/cycle.md) | met: long_errors = 0 at 21 corners and in 200 samples at tt; with the keeper moved off RBL it gives 16 (docs/cycle.md, "Second readings") |
| R3 | What CLKD starts also ends late | cycle bench: RA, REN, WA, WD and WEN change at the 0.3 ns hold at every edge | met: no wrong bit at 21 corners |
| C1 | An operating point loses its .nodeset when ngspice steps gmin | 5 of 89 samples (seed 1131, tt, aba530a) stored near 0.8 V and the post refused them; .nodeset on the write flip-flops (2662eec) and a 1 pS shunt on every node (290b8fd) each left a nominal corner stepping gmin (sf_1v98_m20, sf_1v62_m20) | the long high phase as a 1 s transient from .ic, which a transient's first solution holds through gmin stepping (the read column bench's method) | sf_1v62_m20, sf_1v98_m20, tt and samples 11310010 and 11310030 give errors = 0; so do the 21 corners and all 200 samples of seed 1131 at tt on 3b5f77b, none void (docs/cycle.md, "Mismatch draw") |
| R5 | The write port's hold margin is never printed | cycle bench: wwl_fall_to_wbl_ns at every edge after a write, a write of ~A to the next row among them; held above 0 by the row wwl_hold_margin | met: least 0.2429 ns at fs_1v98_m20 |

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
