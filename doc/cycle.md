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

CLK rises through vdd/2 at 2, 12, ..., 82 ns (edges 0 to 8) with a 50 % duty cycle. Every input
passes vdd/2 into its edge's value 1.0 ns before the edge and out of it 0.3 ns after, the set-up and
hold of the contract counted between vdd/2 crossings (architecture, section 3), with 0.2 ns
transitions centred on those crossings; each RD bit carries 20 fF. The transient stops at 85 ns.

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
and the RA and REN latches hold row 5's read. Steps grow to 10 ms (Gear), about 430 points. At the
end every RD bit must be 1 and every cell must still hold its .ic value; either miss counts as a
wrong bit. The run fails as undecided if the phase did not start from the .ic state, or if any RBL
still moves by more than 1 mV after 0.9 s. The sequence starts from the same .ic lines: with CLK low
at t = 0 they agree with what the latches see there (RA is row 5 and REN high before edge 0), and
every word the sequence compares is written through the write port first.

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

Both margins take the conservative threshold on each side: the latch counts as closed only when
both halves of its gate are off, and precharge as started when PHLB has left the rail by 10 %.

A missing or garbled file (a column of the deck's wrdata line missing, all 512 storage nodes among
them; a value that is not a number or not finite; time that does not rise), a CLK that is not the
deck's, or a margin with a crossing missing fails the run. The error figures are printed before the margins, so that a write into the wrong row still
prints its error count before the run fails on a WWL that never falls.

## Results at 21 corners

`signoff sim signoff/rf16x16.toml cycle -j 6` on 801b39e:

| Corner | errors | rd_latch_to_rbl_ns (edge) | wwl_fall_to_wbl_ns (edge) |
|---|---|---|---|
| tt | 0 | 0.5137 (3) | 0.4008 (2) |
| tt_1v62_m20 | 0 | 0.7436 (7) | 0.5817 (1) |
| tt_1v62_85 | 0 | 0.7341 (1) | 0.5807 (4) |
| tt_1v98_m20 | 0 | 0.3474 (2) | 0.2566 (2) |
| tt_1v98_85 | 0 | 0.4393 (3) | 0.3345 (4) |
| ss_1v62_m20 | 0 | 0.8186 (6) | 0.5965 (2) |
| ss_1v62_85 | 0 | 0.8286 (7) | 0.5976 (2) |
| ss_1v98_m20 | 0 | 0.3901 (3) | 0.2595 (1) |
| ss_1v98_85 | 0 | 0.4748 (2) | 0.3421 (1) |
| ff_1v62_m20 | 0 | 0.6307 (1) | 0.5891 (1) |
| ff_1v62_85 | 0 | 0.6459 (3) | 0.5686 (2) |
| ff_1v98_m20 | 0 | 0.2872 (2) | 0.2500 (2) |
| ff_1v98_85 | 0 | 0.3827 (6) | 0.3197 (2) |
| sf_1v62_m20 | 0 | 0.7830 (4) | 0.5862 (2) |
| sf_1v62_85 | 0 | 0.7723 (4) | 0.6030 (4) |
| sf_1v98_m20 | 0 | 0.3586 (7) | 0.2729 (2) |
| sf_1v98_85 | 0 | 0.4317 (4) | 0.3332 (4) |
| fs_1v62_m20 | 0 | 0.6836 (3) | 0.5374 (4) |
| fs_1v62_85 | 0 | 0.7063 (2) | 0.5352 (1) |
| fs_1v98_m20 | 0 | 0.3443 (4) | 0.2429 (2) |
| fs_1v98_85 | 0 | 0.4431 (7) | 0.3205 (2) |

cycle_errors is met at all 21 corners (0 bits). The least rd_latch_to_rbl_ns is 0.2872 ns at
ff_1v98_m20 and the least wwl_fall_to_wbl_ns 0.2429 ns at fs_1v98_m20. At the end of the long high
phase every RBL is at vdd to the fourth decimal. Both margins shrink with supply: at 1.98 V the
clock cell's delay chain (gate length 0.5 um) and the write flip-flops are fastest against the
word-line gates. Edge 2, the worst hold margin at most corners, follows the write of ~A to row 6:
every bit line moves.

## Mismatch draw

`signoff sim signoff/rf16x16.toml cycle --corner tt --samples 200 --seed 1131 -j 6`, on 3b5f77b (the
deck, post and netlists of 801b39e): all 200 samples ran to their figures, none void; errors = 0 in
every sample, every RBL at vdd at the end of the long high phase.

| Figure | Nominal tt | Mean of 200 | Sigma (signoff) | Least | Greatest |
|---|---|---|---|---|---|
| rd_latch_to_rbl_ns | 0.5137 | 0.5226 | 0.013 | 0.4817 (sample 11310090) | 0.5494 |
| wwl_fall_to_wbl_ns | 0.4008 | 0.3983 | 0.0138 | 0.3589 (sample 11310158) | 0.4456 |

It took 2 h 53 min wall and 61,240 s user (/usr/bin/time -v), with other runs beside it at times. An
earlier start of the same draw was cut off after 182 samples by a restart of the machine, with no void
among them; the draw above was run again from the start.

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
| one corner, 801b39e (tt samples 11310010 and 11310030 beside three other runs; /usr/bin/time of ngspice) | 286 and 388 s user | not taken |
| 21 corners: `signoff sim signoff/rf16x16.toml cycle -j 6` on 801b39e (/usr/bin/time, signoff and every child) | 6,287 s user (104.8 min) | 19 min 14 s |

In CI (`bash .ci/run` on a clean clone of f4674d6, 8 cores, W = 6) the whole signoff spec check, the
cycle bench's 21 runs among its others, took 1,494 s, and the whole run 30 min 8 s wall
(doc/verification.md).

A run is 85 ns of sequence and the long high phase (about 440 points); it peaks at 3,076 MB
(/usr/bin/time), as the access run does.
