Design review
=============

One row for each finding of the design review of the architecture and of the project's own (W1, C1,
C2, P1 to P4): the failing case, its severity, the fix or why there is none, and the test or run
that shows it now; S1 to S5 are cases 1 to 5 of the second review. Severity is the design review's
where it gives one (V1 to V5); otherwise high where the macro or its controller would read, write or
be built wrongly or sign-off could not finish, medium where a check could miss such a case or a run
costs too much, low for area or a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 30 33

   * - ID
     - Finding
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - O1
     - The falling CLK edge races: precharge, WWL and the RA latch against the RD latch closing
     - high
     - RWL falls and the RD latch closes on CLK fall; precharge, WWL and the read latches start on
       !CLK & !CLKD (mb_clkd; mb_latch's own NOR)
     - cycle bench, 21 corners: a same-address read-during-write returns the old word, then the
       new; rd_latch_to_rbl_ns least 0.4269 ns at ff_1v98_m20 (doc/cycle.md)
   * - O2, L2
     - A swap of address lines shared by both ports is a correct memory
     - medium
     - two decoder instances; the fault swaps WA[0] and WA[1] at the write decoder's inputs,
       schematic and layout
     - [[fault]] swapped_address_lines on spec:pattern_errors, pattern bench at tt: 122 wrong bits
       patched, 0 clean (doc/pattern.md), as architecture section 8 budgets it; the workload on the
       patched macro has not been run
   * - O3, L4
     - A missing default pattern loads zeros and passes
     - high
     - rtl/pattern_vh.py stops the build on a missing file, a line not of 4 hex digits or a count
       other than 16, naming file and line; the harness raises bad_pattern on two equal words
     - tests/test_rtl.py in Icarus (doc/controller.md); the workload bench's post fails a run
       whose bad_pattern is high; workload_errors met at its three corners (CI on 5e85f7d)
   * - O4, L5
     - The first poll after reset reads never-written content
     - high
     - REN low until word 0 is written; KNOB resets to pattern word 0; no never-written word is
       compared
     - tb_rf_ctrl (tests/test_rtl.py): KNOB never x and the last word-0 read from reset on
       (doc/controller.md); the workload from a seeded word a row: errors 0 at tt, ss_1v62_85
       and ff_1v98_m20 (CI on 5e85f7d)
   * - O5
     - A tapless bitcell has no body terminals
     - high
     - body ports VPB and VNB on mb_bit8t, a row cell between mb_tap cells; mb_tapstrap columns in
       tiled arrays
     - drc, lvs and pex of mb_bit8t and mb_bit8t_4x4 pass in CI on 8b8a6f6 (doc/bitcell.md,
       doc/primitives.md); lvs of mb_tap and mb_tapstrap are 'tool:' rows, tests/test_taps.py and
       tests/test_straps.py stand in
   * - O6
     - An idle cycle discharges RBL
     - medium
     - RWL = decode(RA_l) & REN_l & CLK in mb_wldrv2
     - access bench on the extraction: energy_pj 2.7758 pJ at tt against a hand sum of 2.394 pJ,
       the RBL term 0.448 pJ (doc/access.md, Hand check of energy_pj on the extraction)
   * - L1
     - narrowed_pulldown can't be caught by hold_snm
     - low
     - none: no pull-down width the models allow drops hold SNM below 200 mV; planted, a listed
       miss on signoff/pending
     - benches/char/pulldown_sweep.py: the fault's least hold SNM 587.5 mV over five corners
       (doc/bitcell.md, narrowed_pulldown sweep); [[fault]] printed open in CI on 2f56779
   * - L3
     - A slow faulted read voids the run instead of failing it
     - medium
     - measured high phases of 10 ns (architecture, section 2); words written through the write
       port; a bit that never crosses gives the window's length as read_ns
     - [[fault]] long_read_stack by command at ss_1v62_85: in CI on 5e85f7d clean 2.3473 ns met,
       patched 3.1056 ns missed (doc/access.md, Fault long_read_stack on the extraction)
   * - B1
     - signoff overruns 60 min
     - high
     - the budget of architecture section 8: 45 min on 8 cores at W = 6; KLU, parasitics "c",
       faults by command
     - CI on 44c92d6: 50 min 48 s wall on 8 cores, over the 45 (5e85f7d 49 min 11 s, 83e8f12
       39 min 59 s); on two cores 2 h 9 min 57 s on 6acb3d8 (doc/verification.md, CI)
   * - B2
     - The default solver is too slow
     - medium
     - ``[spice] options = "klu"`` in signoff/rf16x16.toml
     - one extracted access transient of the macro, 66 ns at tt: 1 min 57 s wall, 113 s CPU
       (doc/rf16x16.md, Cost); the write half 1.16 min with KLU, 3.16 min without
       (doc/array_ports.md, Run time and memory)
   * - B3
     - The workload exceeds its budget and signoff's 30-min run limit
     - high
     - 79 edges, the 24 writes of architecture section 6's floor; the deck at reltol 3e-3 and a
       1 ns step cap (RD edges within 8.8 ps of ngspice's defaults); the bench's minutes = 60
     - 989 to 1,096 s a corner with seven at once, within the 940 to 1,180 s of architecture
       section 8 (doc/controller.md); the deck's settings (doc/verification.md, ngspice settings)
   * - B4
     - Eight workers exhaust memory
     - high
     - W = min(cores, available memory / 3.5 GiB) in .ci/run, and the Makefile's JOBS by the same
       rule
     - CI on 2f56779 printed W = 6 (8 cores, 23.1 GiB available) and 21.0 GiB planned
   * - S1
     - An idle read cycle corrupts RD
     - high
     - REN through mb_latch; RWL = DEC & CLK & REN_l (mb_wldrv2), RE = CLK & REN_l (mb_rdctl)
     - cycle bench, REN 1, 0, 1: RD holds 5B3D at both sample points, 21 corners (doc/cycle.md);
       the access bench's first read after idle, worst 2.4530 ns (doc/access.md)
   * - S2
     - A high RBL floats for the whole high phase
     - high
     - a keeper in mb_rbl: pfet 0.84/1.0 um, gate SB
     - cycle bench's long high phase: long_errors 0 at 21 corners and in 200 samples at tt, 16
       with the keeper moved off RBL (doc/cycle.md)
   * - S3
     - The capacitor bank follows RD
     - high
     - open: the bank takes KNOB[15:0] (architecture, section 9); todo:block:capbank on
       signoff/pending
     - open: a transient check that the bank's control bits stay still through word-0 polls and
       archive reads
   * - S4
     - The cycle bench's sample point is undefined
     - medium
     - every read compared 3 ns after its edge and 0.1 ns before the next
     - cycle bench: 14 sample points, 0 wrong bits, 21 corners (doc/cycle.md); the pattern and
       march benches sample the same way (doc/pattern.md, doc/march.md)
   * - S5
     - Read access has no load, slew or set-up
     - medium
     - 0.2 ns transitions, set-up 1.0 ns, hold 0.3 ns, 20 fF on each RD bit (architecture,
       section 3), in the access, cycle and pattern benches
     - access bench on the extraction: read_ns 2.5017 ns worst at ss_1v62_m20 (doc/access.md);
       the Liberty view is open (todo:view:liberty)
   * - R1
     - A 1 us long read cannot fail, and costs 100,000 time points
     - medium
     - the long high phase as a 1 s transient from .ic, about 430 points, every RD bit 1 at its end
     - cycle bench: long_errors 0 at 21 corners and in 200 samples at tt (doc/cycle.md); the read
       column bench without the keeper: RD 0 at the ten -20 C corners (doc/read_column.md)
   * - R2
     - The keeper turns long_read_stack into a void run
     - medium
     - read_ns is the window's length where RD never crosses; the fault's length, 0.94 um, from a
       sweep with the keeper in place
     - extracted macro at ss_1v62_85: 0.92 um 2.9902 ns, 0.94 um 3.0082 ns (doc/access.md, Fault
       long_read_stack on the extraction); tests/faults/long_read_stack.patch
   * - R3
     - What CLKD starts also ends late
     - high
     - precharge, WWL and the RA/REN latches on !CLK & !CLKD: each latch's own NOR and inverter,
       PHLB = CLK | CLKD in mb_rdctl
     - cycle bench, CLK from clkbuf_16, inputs crossing vdd/2 0.3 ns after CLK at the pin: no wrong
       bit at 21 corners (doc/cycle.md; H1); read column bench: no other RWL above 4.4 mV
       (doc/read_column.md)
   * - R4
     - The budgets do not add up
     - medium
     - the cuts of architecture section 8: long_read_stack by command, swapped_address_lines on the
       17-cycle pattern bench at tt, pytest beside signoff, a 79-edge workload
     - CI on 44c92d6: 50 min 48 s on 8 cores, 16,372 CPU-s, spec 2,706 s, faults 284 s
       (doc/verification.md); the workload 1,196 to 1,390 s a corner in it
   * - R5
     - The write port's hold margin is never printed
     - medium
     - the cycle bench prints wwl_fall_to_wbl_ns after a write of ~A to the next row, held above 0
       by wwl_hold_margin
     - cycle bench: least 0.2522 ns at fs_1v98_m20, 0.2429 ns on 801b39e (doc/cycle.md)
   * - V1
     - The Liberty check cannot run in CI at any corner count
     - high
     - open: the Liberty view is not built (todo:view:liberty)
     - open: the one-corner measurement and the netlist digest test
   * - V2
     - CI cost over budget
     - high
     - the budget of architecture section 8: 45 min on 8 cores, 100 min on 2 measured; pytest
       beside signoff, faults by command, the pattern bench at reltol 3e-3 and a 1 ns cap, one
       .ic node a loop in the cycle bench; the access deck stays 66 ns (section 2's cycles)
     - CI on a clean clone of 44c92d6: 50 min 48 s wall on 8 cores, spec 2,706 s, faults 284 s;
       on two cores (6acb3d8) 2 h 9 min 57 s; splits of one run on 3b5f77b and 33e1c98
       (doc/verification.md); open: both over budget
   * - V3
     - The Liberty allows what the contract forbids
     - medium
     - open: min_period, min_pulse_width, max_transition and max_capacitance in every Liberty
       file, corners paired by role (architecture, section 12)
     - open: the Liberty view and rf_top are not built (todo:view:liberty)
   * - V4
     - The LEF fails signoff's lef check and hides antennas
     - medium
     - open: obstruction from li1 to met3 and on met4, antenna areas on every pin (architecture,
       section 12)
     - open: the LEF of mb_rf16x16 is not built (todo:view:lef); lef passes on mb_bit8t and mb_tap
       (doc/bitcell.md)
   * - V5
     - Primitive ranges from model bins fail LVS and DRC
     - low
     - open: ranges from logic rules (architecture, section 13); each primitive is signed off at
       its default instance alone
     - signoff/primitives.toml at the default instances (doc/primitives.md)
   * - K1
     - The pattern bench cannot see a write that lands in two rows
     - high
     - the cycle bench compares all 256 cells at its end; the march bench reads every row after
       its neighbour's write (K8)
     - tests/test_replay.py: a write decoder ignoring WA[0] gives pattern 0, march 392 and cycle
       stored_errors 50 wrong bits; cycle at 21 corners and march at three: 0 wrong bits
       (doc/cycle.md, doc/march.md)
   * - K2
     - The cycle bench checks storage only in the rows it writes
     - high
     - Q and QB of all 16 rows saved and compared with the last word written or the .ic state
     - tests/test_cycle.py (a stored level just either side of vdd/2 in unwritten rows, a storage
       column missing or garbled); cycle at 21 corners: stored_errors 0 (doc/cycle.md)
   * - K3
     - Set-up and hold applied at the rails, not at vdd/2
     - high
     - benches/stimulus.py centres each 0.25 ns ramp on its crossing: every input passes vdd/2
       1.0 ns before and 0.3 ns after the edge
     - the deck tests of access, cycle, pattern and march check the committed decks' vdd/2
       crossings (tests/deck_sources.py); access, cycle and pattern at 21 corners: worst read_ns
       2.4984 ns at ss_1v62_m20, was 2.4229 ns (doc/access.md)
   * - K4
     - RD is never looked at after edge k + 1
     - medium
     - the cycle bench prints rd_hold_ns, held above 0 at every corner by rd_hold_margin
     - tests/test_cycle.py (just either side of 0, after an idle edge, both orders, ties); cycle
       at 21 corners: least 0.4297 ns at ff_1v98_m20; by hand at tt (doc/cycle.md)
   * - K5
     - The workload's one hot swap comes from the seed, and its new word is never polled
     - high
     - the harness sends each write of word 0 at an edge that grants an archive read, so that it
       reaches the macro at a poll of word 0, and holds word 0's next write three cycles;
       hot_swaps counts a swap only when a later poll returns the new word
     - tests/test_rtl.py: 6 hot swaps with rf_model (four or more held), standin_rdw_drop errors 26
       and no hot swap; workload at its three corners: errors 0 (doc/controller.md)
   * - K6
     - 13 of the 16 loaded words are rewritten before they are read
     - high
     - a write to a word whose loaded word is unread waits, and the archive read beside it asks for
       that word; loads_read counts the loaded words read back
     - tests/test_rtl.py: loads_read 16; standin_no_load errors 13, standin_no_word5 2
   * - K7
     - An RD bit parked mid-rail passes the bridges' vdd/2 as a valid bit; `!=` takes x as a match
     - medium
     - benches/workload_post.py holds every RD bit within 10 % of vdd of a rail at each edge where
       the controller takes RD (the harness's output take); the checker compares with `!==`
     - tests/test_rtl.py: RD at 0.09 and 0.11 of vdd from each rail, a bit left unjudged where no
       read is taken; standin_write_through errors 6; workload at its three corners: every RD
       bit within 0.11 % of vdd of its rail at the 74 edges where RD is taken (doc/controller.md)
   * - K11
     - The workload's required content makes it longer than the 720 ns budgeted
     - medium
     - 79 edges (797 ns), budgeted in architecture section 8 at about 82 and started first; the
       24 writes stay at architecture section 6's floor
     - workload at tt, ss_1v62_85 and ff_1v98_m20: 989 to 1,096 s a run (doc/controller.md); CI
       on a clean clone (doc/verification.md, CI)
   * - K8
     - Every cell written and read with one value only
     - medium
     - the march bench: word(r) ascending, then read word(r) and write its complement in one
       cycle, then every row read descending; 32 distinct values
     - tests/test_march.py (every cell holds and returns both values); march at tt, ss_1v62_m20
       and ff_1v98_m20: errors 0 at each (doc/march.md)
   * - K9
     - A storage check in the pattern bench would void the faulted run of swapped_address_lines
     - high
     - the pattern and march decks save only the ports; the storage check is the cycle bench's
     - tests/test_march.py and tests/test_pattern.py (the decks save only the ports); the fault
       caught in CI (doc/verification.md)
   * - K10
     - The March as the pattern bench breaks the CI budget
     - high
     - the 17-edge pattern stays the fault's address check; the March is its own bench under the
       locked row march_errors, started second
     - CI on a clean clone with the march in (doc/verification.md, CI)
   * - K12
     - The read decode is not hidden in the set-up time
     - medium
     - open: the row select settles after CLK at both corners measured; the compact floorplan's
       predecoders (issues 18, 19)
     - benches/char/read_path.py on the access runs of doc/access.md: RA to row select 1.650 ns at
       ss_1v62_m20, 0.650 ns after CLK; access draw at ss_1v62_m20, seed 3102: 40 samples read
       right, mean + 6 sigma 3.0292 ns (doc/access.md)
   * - H1
     - RA and REN latches open past the 0.3 ns hold
     - high
     - mb_latch: clocked-inverter input, its own NOR and inverter of CLK and CLKD
     - cycle, CLK via clkbuf_16: 0 errors at 21 corners, 24 samples at ss_1v62_m20, hold 0
       (doc/cycle.md)
   * - W1
     - The write flip-flops' new data outrun WWL's fall
     - high
     - mb_wrdrv passes D through two inverters of L = 0.8 um first
     - write bench, extracted: least 0.362 ns at ff_1v98_m20 (doc/array_ports.md, Finding W1);
       the cycle bench's wwl_hold_margin (R5)
   * - C1
     - An operating point loses its .nodeset when ngspice steps gmin
     - medium
     - the long high phase as a 1 s transient from .ic, which holds through gmin stepping
     - cycle bench: 21 corners on 801b39e and 200 samples of seed 1131 at tt on 3b5f77b, none
       void, errors 0 (doc/cycle.md, Mismatch draw)
   * - C2
     - The cycle bench's operating point leaves WEN's flip-flop holding a write, which lands in a
       row before edge 0
     - medium
     - the deck's .ic holds WEN's flip-flop at no write, as CLK is low at t = 0; the macro itself
       needs no change, its content being undefined until written (architecture, section 3)
     - tests/test_cycle.py (the .ic line); at tt on the deck without it stored_errors 14 (row 13
       held BFFB); cycle at 21 corners with it: stored_errors 0 (doc/cycle.md)
   * - P1
     - The switch that switch_ron forces holds 167 fF at A when off
     - medium
     - none in the switch: the capacitor bank is designed with its off capacitance
       (todo:block:capbank)
     - benches/char/switch_coff.sp on the extraction: 167.25 fF at tt, 176.72 fF at ss_1v62_m20
       (doc/primitives.md, Findings P1 to P4)
   * - P2
     - A strap column every 8 bit columns breaks the 15 um tap rule
     - high
     - a strap column every 6 bit columns in mb_array16x16
     - Magic's drc of 16 x 16 tiles: every 7 and 8 fail LU.2/LU.3, every 6 passes
       (doc/primitives.md); tests/test_array16x16.py: farthest diffusion 12.945 um
   * - P3
     - The guard ring costs area around the macro
     - low
     - none: the rings nest around any box; mb_rf16x16 grows 9.6 um an axis (macro_area, a
       stretch row)
     - mb_guardring 118.54 um2, the hand sum (doc/primitives.md); the rings are 15.5 % of the
       macro (doc/rf16x16.md, Area split)
   * - P4
     - The mirror's mismatch is judged by no row
     - medium
     - W/L 4/8 um a side
     - 200 samples at tt: at most 1.21 % (seed 7319) and 1.25 % (seed 4411, 9906ce2), against
       3.34 % at 4/4 (doc/primitives.md)
