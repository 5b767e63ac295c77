# Cycle bench

The signoff bench `cycle` of signoff/rf16x16.toml runs both ports of the extracted mb_rf16x16 at a
10 ns cycle and holds the row cycle_errors (architecture, section 2: cycle errors). It also prints
the three timing margins of findings O1, R5 and K4, each held above 0 at every corner by a row of the
project's own configuration (rd_latch_margin, wwl_hold_margin, rd_hold_margin).

| File | What |
|---|---|
| benches/cycle_gen.py | the plan (the table below) and the deck's generator; the post reads the plan from it |
| benches/cycle.sp | the deck, generated: `python3 benches/cycle_gen.py benches/cycle.sp` |
| benches/cycle_post.py | the figures, from the two files the deck writes (cycle.dat, cycle_long.dat) |
| benches/stimulus.py | the interface's sources, shared with the access, pattern and march benches |
| tests/test_cycle.py | the plan, the deck and the post on synthetic waveforms (tests/cases/cycle_cases.py) |

## Sequence

CLK reaches the macro's pin through the kit's clock buffer sky130_fd_sc_hd__clkbuf_16, driven by a
ramp of 0.2 ns from 10 to 90 % at a 10 ns period and 50 % duty. The pin crosses vdd/2 at 2, 12, ...,
82 ns (edges 0 to 8). Every input passes vdd/2 into its edge's value 1.0 ns before CLK passes vdd/2
at the pin and out of it 0.3 ns after, the set-up and hold of the contract counted between vdd/2
crossings (architecture, section 3), with 0.2 ns transitions centred on those crossings; each RD bit
carries 20 fF. The transient stops at 85 ns.

The inputs' sources are fixed in time, so the deck moves the clock onto them: its control block first
runs to 2.6 ns, finds the pin's crossing at edge 0, and delays the buffer's input by the source's td
so that the crossing falls on 2 ns; then it runs the sequence. The first pass starts from a guess of
the buffer's delay (0.25 ns), so that its inputs move about where the second pass's do: 26 inputs
moving near an edge change the buffer's delay there by up to 9 ps. The delay also moves with the
macro's state from edge to edge, so the pin crosses within 20 ps of each edge; the post fails a run
beyond that. The signoff runs below met each edge within 10.7 ps.

| Edge | Write | Read | RD until the next edge |
|---|---|---|---|
| 0 | row 5 = A = A5C3 | idle | not compared |
| 1 | row 6 = ~A = 5A3C (the complement, next row) | row 5 | A5C3 |
| 2 | row 10 = ACD2 | row 6 | 5A3C |
| 3 | row 5 = 5B3D | row 5 (same-address read-during-write) | A5C3, the old word |
| 4 | row 9 = 132F | row 5 | 5B3D, the new word |
| 5 | row 3 = 6996 | idle (REN 1, 0, 1) | 5B3D held |
| 6 | none: WEN low, WA = 5, WD = A4C2 | row 10, first read after idle | ACD2 |
| 7 | row 15 = 0FF0 | row 9 | 132F |
| 8 | none | idle | not compared |

Each read after the first differs from the word RD showed before it in 14 bits or more; the first,
from the .ic state's FFFF, in 8. The cycle with WEN low names row 5 with other data, which row 5 must
not take. Every read is compared at two sample points, 3 ns after its edge and 0.1 ns before the next
edge (finding S4); a bit above vdd/2 is 1. At 85 ns all 256 cells are compared: Q and QB of each must
lie on the side of vdd/2 of the word last written to its row, or of the row's .ic state where nothing
was written (ones in row 5, zeros in the others), so that a write that also lands in a row no read
visits shows (design review, K2). After each read, RD must keep its word past the next edge:
rd_hold_ns is the least time from edge k + 1 to the first RD bit leaving the word read at edge k,
whether REN is high or low at k + 1 (K4).

## Long high phase

The limit of an infinitely long high phase: after the sequence, the deck holds CLK and REN high and
RA at row 5 (alter on the sources) and runs 1 s from the state that its .ic lines set: row 5 stores
ones and the 15 other rows zeros, so each RBL meets the leakage of 15 read stacks with QB high while
only its keeper holds it (findings S2 and R1); RBL is precharged with SB low, the RD latches hold 1,
and the RA and REN latches hold row 5's read. The lines set one node of each bistable loop (Q of each
cell, RBL, node m of each latch) and the first solution puts the other side: each .ic node slows that
solution (doc/verification.md, The cycle bench's operating points). Steps grow to 10 ms (Gear), about
430 points. At the
end every RD bit must be 1 and every cell must still hold its .ic value; either miss counts as a
wrong bit. The run fails as undecided if the phase did not start from the .ic state, or if any RBL
still moves by more than 1 mV after 0.9 s. The sequence starts from the same .ic lines: with CLK low
at t = 0 they agree with what the latches see there (RA is row 5 and REN high before edge 0), and
every word the sequence compares is written through the write port first. WEN's flip-flop is set to
hold no write as well: CLK is low at t = 0, so the write port is open, and where the operating point
left the flip-flop holding a write, WEN, WA and WD wrote some row before edge 0 (design review, C2).

This departs from the issue's text, which asks for an operating point with its storage set by
.nodeset. ngspice keeps a .nodeset only while plain Newton iteration converges; where that fails it
steps gmin, which pulls every node towards ground and leaves each cell where the circuit puts it.
That happened on aba530a at 5 of the first 89 mismatch samples of seed 1131 (the cells ended near
0.8 V, and the post refused the runs), and again after two mends: .nodeset on the write flip-flops
(2662eec; sf_1v98_m20 then needed gmin stepping, or 374 Newton steps with itl1 raised, and sample
11310010 failed after 2,327) and 1 pS from every node to ground (290b8fd; sf_1v62_m20 stepped gmin
and stored FFFF in every row). A transient's first solution instead holds the .ic nodes in every
iteration, gmin stepping included, and from there the circuit settles as it would. The read column
bench finds its long high phase the same way (doc/read_column.md). With this deck sf_1v62_m20,
sf_1v98_m20, tt and samples 11310010 and 11310030 all give errors = 0 (scratch runs of the deck with
those samples' headers).

## Figures

| Figure | What |
|---|---|
| rd_errors | wrong RD bits at the 14 sample points (edges 1 to 7) |
| stored_errors | wrong stored bits of all 16 rows at 85 ns |
| long_errors | RD bits that are not 1, and cells that left their .ic value, at the end of the long high phase |
| errors | the sum: cycle.errors, the figure of cycle_errors (limit 0 bits) |
| rbl_long_min_v | the lowest RBL at the end of the long high phase |
| rd_latch_to_rbl_ns | least, over the six read cycles, of PHLB falling through 90 % of vdd (precharge starts) less the later of RE falling through 10 % and REB rising through 90 % (the RD latch's transmission gate off) |
| wwl_fall_to_wbl_ns | least, over the seven edges that follow a write, of the first bit line moving 10 % of vdd (a low WBL or WBLB rising through 10 %, a high one falling through 90 %) less the written row's WWL falling through 10 % |
| rd_hold_ns | least, over the reads at edges 1 to 4, 6 and 7, of the first RD bit crossing vdd/2 away from the word read at edge k (searched from 3 ns after edge k) less CLK's rise at edge k + 1; where no bit leaves before 85 ns, 85 ns less that edge, a lower bound |
| rd_latch_edge, wwl_fall_edge, rd_hold_edge | the edge of each least margin (for rd_hold, edge k + 1); of equal margins, the lower edge |
| clk_rise_ns | the greatest 10 to 90 % rise of CLK at the pin over the edges |
| clk_offset_ns | the greatest distance of CLK's vdd/2 crossing at the pin from its edge: how far set-up and hold at the pin stand from 1.0 and 0.3 ns |

Both margins take the conservative threshold on each side: the latch counts as closed only when
both halves of its gate are off, and precharge as started when PHLB has left the rail by 10 %.

A missing or garbled file (a column of the deck's wrdata line missing, all 512 storage nodes among
them; a value that is not a number or not finite; time that does not rise), a CLK that is not the
deck's or crosses vdd/2 at the pin more than 20 ps from an edge, or a margin with a crossing missing fails the run. The error figures are printed before the margins, so that a write into the wrong row still
prints its error count before the run fails on a WWL that never falls.

## Results at 21 corners

`signoff run signoff/rf16x16.toml -j 6` on the working tree of the latch mend (mb_latch with its own
enables, design review H1), before its commit, alone on 8 cores. signoff simulates the kit's clock
buffer from its own extraction of the buffer's layout. Wall is the run's ngspice time, six runs at
once (run.sp written to run.log's last line).

| Corner | errors | clk_rise_ns | clk_offset_ns | rd_latch_to_rbl_ns (edge) | wwl_fall_to_wbl_ns (edge) | rd_hold_ns (edge k + 1) | Wall |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.2309 | 0.0034 | 0.7063 (4) | 0.4069 (2) | 0.5937 (2) | 315 s |
| tt_1v62_m20 | 0 | 0.2911 | 0.0036 | 0.9513 (2) | 0.5995 (2) | 0.7558 (4) | 260 s |
| tt_1v62_85 | 0 | 0.2514 | 0.0002 | 0.9803 (2) | 0.5849 (1) | 0.7236 (2) | 254 s |
| tt_1v98_m20 | 0 | 0.2169 | 0.0107 | 0.4872 (4) | 0.2723 (1) | 0.4985 (4) | 302 s |
| tt_1v98_85 | 0 | 0.2155 | 0.0054 | 0.6078 (2) | 0.3294 (1) | 0.5149 (4) | 300 s |
| ss_1v62_m20 | 0 | 0.3559 | 0.0019 | 1.0972 (4) | 0.6499 (2) | 0.9314 (2) | 219 s |
| ss_1v62_85 | 0 | 0.3058 | 0.0014 | 1.1312 (2) | 0.6056 (2) | 0.8840 (2) | 222 s |
| ss_1v98_m20 | 0 | 0.2366 | 0.0011 | 0.5579 (7) | 0.2679 (4) | 0.5954 (7) | 226 s |
| ss_1v98_85 | 0 | 0.2398 | 0.0024 | 0.6940 (7) | 0.3440 (1) | 0.6140 (2) | 241 s |
| ff_1v62_m20 | 0 | 0.2563 | 0.0002 | 0.8261 (6) | 0.5897 (1) | 0.6321 (2) | 244 s |
| ff_1v62_85 | 0 | 0.2396 | 0.0007 | 0.8506 (2) | 0.5600 (2) | 0.6087 (4) | 261 s |
| ff_1v98_m20 | 0 | 0.2119 | 0.0102 | 0.4269 (4) | 0.2885 (2) | 0.4432 (2) | 268 s |
| ff_1v98_85 | 0 | 0.2118 | 0.0007 | 0.5274 (2) | 0.3246 (2) | 0.4516 (7) | 252 s |
| sf_1v62_m20 | 0 | 0.3610 | 0.0040 | 1.0199 (4) | 0.6007 (2) | 0.7935 (7) | 243 s |
| sf_1v62_85 | 0 | 0.2951 | 0.0011 | 1.0046 (2) | 0.5964 (1) | 0.7185 (4) | 276 s |
| sf_1v98_m20 | 0 | 0.2442 | 0.0003 | 0.4847 (1) | 0.2510 (2) | 0.5119 (2) | 292 s |
| sf_1v98_85 | 0 | 0.2322 | 0.0072 | 0.5987 (4) | 0.3308 (4) | 0.5136 (3) | 269 s |
| fs_1v62_m20 | 0 | 0.2361 | 0.0009 | 0.9081 (3) | 0.5329 (2) | 0.7427 (7) | 258 s |
| fs_1v62_85 | 0 | 0.2266 | 0.0003 | 0.9661 (2) | 0.5480 (2) | 0.7360 (2) | 287 s |
| fs_1v98_m20 | 0 | 0.1828 | 0.0050 | 0.4916 (6) | 0.2454 (2) | 0.4928 (2) | 324 s |
| fs_1v98_85 | 0 | 0.1877 | 0.0019 | 0.6119 (3) | 0.3104 (2) | 0.5221 (4) | 491 s |

cycle_errors is met at all 21 corners: rd_errors, stored_errors and long_errors are 0 at each, and at
the end of the long high phase every RBL is at vdd to the fourth decimal. The least margins:
rd_latch_to_rbl_ns 0.4269 ns at ff_1v98_m20, wwl_fall_to_wbl_ns 0.2454 ns at fs_1v98_m20 and
rd_hold_ns 0.4432 ns at ff_1v98_m20. All three shrink with supply: at 1.98 V the clock cell's delay
chain (gate length 0.5 um) and the write flip-flops are fastest against the word-line gates. CLK's
edge at the pin is slowest at sf_1v62_m20 (0.3610 ns) and ss_1v62_m20 (0.3559 ns), fastest at
fs_1v98_m20 (0.1828 ns).

The same deck on the layout before the mend (the extraction of 67da7ce, scratch runs with signoff's
header and the kit buffer's schematic) read 104 wrong bits at each of ss_1v62_m20 and ss_1v62_85: REN's
latch took REN's next value, which crosses vdd/2 at the 0.3 ns hold, and RD stayed FFFF from edge 1.

## Hold of the read port's input latches

mb_latch closes on CLK rising through its own NOR, phl = !(CLK | CLKD), and inverter, phlb = !phl,
one and two gates after CLK, and its input is a clocked inverter, so that an input has to cross a
threshold before it can move the latch's node (design review, H1). The deck with the sources of REN
and RA[3:0] alone written at hold 0 (benches/stimulus.py's HOLD = 0 for those five: they leave their
values as CLK crosses vdd/2 at the pin; every other input at 0.3 ns) gave errors = 0 at ss_1v62_m20,
ff_1v98_m20 and fs_1v98_85, the corner of the slowest read and two of the fastest latches (scratch runs
with signoff's header and the kit buffer's schematic on this change's extraction, 352 to 446 CPU-s).
The latches hold there with the contract's 0.3 ns to spare.

## Mismatch draw

At ss_1v62_m20, the corner of the slowest read and of the draw that found design review H1:
`signoff sim signoff/rf16x16.toml cycle --corner ss_1v62_m20 --samples 24 --seed 2513 -j 2` on the
working tree of the latch mend before its commit, beside the workload's draw on four other workers:
78 min 15 s wall, 9,114 s user (time of the whole command, the nominal run and extraction included).
None was void; every sample gave errors = 0, among them samples 25130006, 25130018 and 25130024, which
read wrong words with the latch before the mend (104, 24 and 80 bits).

| Figure | Nominal | Mean of 24 | Sigma | Least | Mean - 6 sigma |
|---|---|---|---|---|---|
| rd_latch_to_rbl_ns | 1.0972 | 1.0900 | 0.0302 | 1.0253 (25130022) | 0.9089 |
| wwl_fall_to_wbl_ns | 0.6499 | 0.6090 | 0.0265 | 0.5635 (25130018) | 0.4499 |
| rd_hold_ns | 0.9314 | 0.9079 | 0.0211 | 0.8648 (25130004) | 0.7813 |
| clk_rise_ns | 0.3559 | 0.3549 | 0.0027 | 0.3494 (25130004) | |

clk_offset_ns stayed between 0.6 and 2.3 ps in every sample.

Earlier draws, on the layout and decks before the mend (an ideal CLK ramp at the pin): at tt, 200
samples of seed 1131 on 3b5f77b and 24 of seed 2601 on 33e1c98, and at ff_1v98_m20, 24 of seed 2514;
none was void and every sample gave errors = 0. They have not been run again on this layout.

## Second readings

Margins, by hand at ff_1v98_m20, on a run of aba530a's deck with benches/run_deck.py on the
extraction; its sequence is the one of 801b39e, and both give 0.2872 and 0.2500 ns there. The
waveform points on either side of each crossing, interpolated linearly:

| Crossing | Points (ns, V) | Crossing at |
|---|---|---|
| RE falling through 0.198 V | 27.2369, 0.5922 and 27.2879, 0.1438 | 27.2817 ns |
| REB rising through 1.782 V | 27.4677, 1.6017 and 27.5677, 1.9037 | 27.5274 ns |
| PHLB falling through 1.782 V | 27.7626, 1.9955 and 27.8626, 1.5853 | 27.8147 ns |
| WWL6 falling through 0.198 V | 22.4129, 0.7092 and 22.4767, 0.0918 | 22.4657 ns |
| WBLB15 falling through 1.782 V, the first of 24 lines | 22.6618, 1.9854 and 22.7506, 1.6509 | 22.7158 ns |

So rd_latch_to_rbl_ns = 27.8147 - 27.5274 = 0.2873 ns (the post: 0.2872) and wwl_fall_to_wbl_ns =
22.7158 - 22.4657 = 0.2501 ns (the post: 0.2500).

rd_hold_ns, by hand at tt, on the cycle.dat of this change's tt run above (the post: 0.5718 ns at
edge 2). Edge 1 reads A5C3 from row 5, edge 2 row 6's 5A3C; the first bit to leave A5C3 after edge
2 is RD2 (0 to 1), just ahead of RD3:

| Crossing | Points (ns, V) | Crossing at |
|---|---|---|
| CLK rising through 0.9 V, edge 2 | 21.9658, 0.6540 and 22.0627, 1.3516 | 22.0000 ns |
| RD2 rising through 0.9 V | 22.5242, 0.474 and 22.5890, 1.054 | 22.5718 ns |
| RD3 rising through 0.9 V | 22.5242, 0.467 and 22.5890, 1.044 | 22.5728 ns |

So rd_hold_ns = 22.5718 - 22.0000 = 0.5718 ns, as printed.

clk_offset_ns and clk_rise_ns, by hand at tt, on the cycle.dat of the signoff run of Results above (the
post: 0.0034 ns, and 0.2309 ns). CLK at the pin, points on either side of each crossing, interpolated
linearly:

| Crossing | Points (ns, V) | Crossing at |
|---|---|---|
| edge 7 through 0.9 V | 71.9903, 0.8537 and 72.0485, 1.2778 | 71.9966 ns |
| edge 2 through 0.18 V | 21.9135, 0.1457 and 21.9286, 0.2642 | 21.9178 ns |
| edge 2 through 1.62 V | 22.0710, 1.3788 and 22.1710, 1.6890 | 22.1488 ns |

So edge 7 crosses 72 - 71.9966 = 0.0034 ns early, the greatest distance over the nine edges, and
edge 2 rises in 22.1488 - 21.9178 = 0.2310 ns (the post: 0.2309, from the unrounded points), the
slowest of the nine.

Error count, against a hand count on two faulted copies of signoff's extracted netlist (scratch
runs of signoff's own run deck for the corner):

- WA0 and WA1 swapped at the write decoder's twelve input gates, tt, aba530a's deck (the same
  sequence and starting storage). The swap exchanges rows 5 and 6 and rows 9 and 10 and leaves 3 and
  15, so the words land in other written rows, and row 5 keeps its starting FFFF until edge 1's write
  of ~A. Counted from the plan: the reads at edges 1 to 7 are wrong in 8, 16, 16, 2, 2, 14 and 14
  bits, twice each (144), and rows 5, 6, 9 and 10 store the wrong word in 2, 2, 14 and 14 bits (32):
  176. The post printed rd_errors = 144, stored_errors = 32, errors = 176, and each wrong word it
  named is the one counted. It then failed the run, as it should: WWL5 never falls after edge 0's
  write, which went to row 6.
- The keeper's pfet moved off RBL (its RBL terminal on VDD, gate still on SB), sf_1v62_m20, 801b39e:
  every RBL leaks down in the long high phase, so all 16 RD bits end at 0. The post printed
  long_errors = 16 and rbl_long_min_v = 0.0968 V; the read column bench found 0.097 V there without
  the keeper (doc/read_column.md).

## Cost

| Run | CPU | Wall |
|---|---|---|
| 21 corners in `signoff run signoff/rf16x16.toml -j 6` on the mend's working tree, six runs at once (each run's ngspice time, run.sp written to run.log's last line) | about the wall time: one ngspice thread a run | 220 to 492 s a run, 5,776 s for the 21 |
| one corner, scratch runs of the deck with signoff's header and the kit buffer's schematic, five at once (wait4 of ngspice) | 435 to 529 s | 440 to 534 s |
| the draw above: nominal and 24 samples at ss_1v62_m20, two at once (time of the whole command) | 9,114 s user, 365 s a run | 78 min 15 s |

In CI on 44c92d6, before the clock buffer and the latch mend, the 21 runs took 243 to 521 s each,
6,645 s in all (doc/verification.md, CI). A run is the first pass (an operating point and 2.6 ns), 85 ns
of sequence and the long high phase (about 440 points); it peaks at 3,076 MB (/usr/bin/time), as the
access run does.
