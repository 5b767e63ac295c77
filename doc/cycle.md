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

Both margins take the conservative threshold on each side: the latch counts as closed only when
both halves of its gate are off, and precharge as started when PHLB has left the rail by 10 %.

A missing or garbled file (a column of the deck's wrdata line missing, all 512 storage nodes among
them; a value that is not a number or not finite; time that does not rise), a CLK that is not the
deck's, or a margin with a crossing missing fails the run. The error figures are printed before the margins, so that a write into the wrong row still
prints its error count before the run fails on a WWL that never falls.

## Results at 21 corners

`signoff sim signoff/rf16x16.toml cycle --corner C -j 1`, one command a corner, on the working tree
of this change (inputs through vdd/2 at the set-up and hold limits, all 256 cells compared, WEN's
flip-flop set at t = 0), six or seven runs at once on 8 cores. Beside each margin stands the figure
of 801b39e's deck, whose inputs crossed vdd/2 1.125 ns before and 0.425 ns after each edge. CPU is
/usr/bin/time -v of the whole command (extraction, ngspice and the post).

| Corner | errors | rd_latch_to_rbl_ns (edge) | was | wwl_fall_to_wbl_ns (edge) | was | rd_hold_ns (edge k + 1) | CPU (user) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.5297 (3) | 0.5137 (3) | 0.4013 (4) | 0.4008 (2) | 0.5718 (2) | 244 s |
| tt_1v62_m20 | 0 | 0.7333 (1) | 0.7436 (7) | 0.5694 (2) | 0.5817 (1) | 0.7045 (2) | 322 s |
| tt_1v62_85 | 0 | 0.7427 (2) | 0.7341 (1) | 0.5741 (2) | 0.5807 (4) | 0.6833 (4) | 232 s |
| tt_1v98_m20 | 0 | 0.3474 (2) | 0.3474 (2) | 0.2887 (1) | 0.2566 (2) | 0.4873 (2) | 294 s |
| tt_1v98_85 | 0 | 0.4408 (2) | 0.4393 (3) | 0.3291 (2) | 0.3345 (4) | 0.5020 (2) | 278 s |
| ss_1v62_m20 | 0 | 0.8180 (3) | 0.8186 (6) | 0.6168 (2) | 0.5965 (2) | 0.8558 (4) | 234 s |
| ss_1v62_85 | 0 | 0.8301 (3) | 0.8286 (7) | 0.5997 (2) | 0.5976 (2) | 0.8234 (4) | 237 s |
| ss_1v98_m20 | 0 | 0.3905 (2) | 0.3901 (3) | 0.2734 (4) | 0.2595 (1) | 0.5730 (7) | 268 s |
| ss_1v98_85 | 0 | 0.4757 (3) | 0.4748 (2) | 0.3219 (2) | 0.3421 (1) | 0.5938 (2) | 261 s |
| ff_1v62_m20 | 0 | 0.6269 (4) | 0.6307 (1) | 0.5556 (2) | 0.5891 (1) | 0.6019 (2) | 330 s |
| ff_1v62_85 | 0 | 0.6456 (7) | 0.6459 (3) | 0.5663 (2) | 0.5686 (2) | 0.5824 (4) | 248 s |
| ff_1v98_m20 | 0 | 0.2802 (3) | 0.2872 (2) | 0.2726 (2) | 0.2500 (2) | 0.4297 (2) | 302 s |
| ff_1v98_85 | 0 | 0.3799 (2) | 0.3827 (6) | 0.3235 (4) | 0.3197 (2) | 0.4423 (4) | 299 s |
| sf_1v62_m20 | 0 | 0.7831 (4) | 0.7830 (4) | 0.5825 (1) | 0.5862 (2) | 0.7354 (4) | 257 s |
| sf_1v62_85 | 0 | 0.7699 (1) | 0.7723 (4) | 0.5898 (2) | 0.6030 (4) | 0.6795 (2) | 243 s |
| sf_1v98_m20 | 0 | 0.3519 (7) | 0.3586 (7) | 0.2697 (4) | 0.2729 (2) | 0.4951 (4) | 340 s |
| sf_1v98_85 | 0 | 0.4371 (2) | 0.4317 (4) | 0.3417 (2) | 0.3332 (4) | 0.5005 (7) | 260 s |
| fs_1v62_m20 | 0 | 0.6835 (3) | 0.6836 (3) | 0.5181 (1) | 0.5374 (4) | 0.7034 (4) | 239 s |
| fs_1v62_85 | 0 | 0.7064 (2) | 0.7063 (2) | 0.5434 (2) | 0.5352 (1) | 0.7058 (4) | 269 s |
| fs_1v98_m20 | 0 | 0.3444 (6) | 0.3443 (4) | 0.2522 (2) | 0.2429 (2) | 0.4860 (3) | 267 s |
| fs_1v98_85 | 0 | 0.4432 (1) | 0.4431 (7) | 0.3235 (4) | 0.3205 (2) | 0.5131 (4) | 245 s |

cycle_errors is met at all 21 corners: rd_errors, stored_errors and long_errors are 0 at each, and at
the end of the long high phase every RBL is at vdd to the fourth decimal. The least margins:

| Margin | Least, this deck | Least, 801b39e |
|---|---|---|
| rd_latch_to_rbl_ns | 0.2802 ns at ff_1v98_m20 | 0.2872 ns at ff_1v98_m20 |
| wwl_fall_to_wbl_ns | 0.2522 ns at fs_1v98_m20 | 0.2429 ns at fs_1v98_m20 |
| rd_hold_ns | 0.4297 ns at ff_1v98_m20 | not printed |

Centring the inputs on their limits moves rd_latch_to_rbl_ns by at most 16 ps (tt) and
wwl_fall_to_wbl_ns by at most 34 ps, in either sense (ff_1v62_m20 down 33.5 ps, tt_1v98_m20 up 32.1
ps); the edge of each least margin moves among the edges of like cycles. All three margins shrink
with supply: at 1.98 V the clock cell's delay chain (gate length 0.5 um) and the write flip-flops
are fastest against the word-line gates. At tt the first RD bit to leave after edge 2 is RD2, which
turns from 0 to 1 as RE opens the latch onto the precharged RBL (Second readings, below).

The 21 runs took 5,669 s user in all, 232 to 340 s a run.

## Mismatch draws

At ss_1v62_m20 and ff_1v98_m20, the corners of the slowest read and of the least margins: `signoff
sim signoff/rf16x16.toml cycle --corner C --samples 24 --seed S -j 3`, seeds 2513 and 2514, on the
working tree of this change, two draws at once on 8 cores: 42 min 23 s and 42 min 59 s wall, 7,363
and 7,274 s user (/usr/bin/time -v, the nominal run of each included).

| Figure | ff_1v98_m20, 24 samples: mean | sigma | least | ss_1v62_m20, the 21 with errors 0: mean | sigma | least |
|---|---|---|---|---|---|---|
| rd_latch_to_rbl_ns | 0.2883 | 0.0095 | 0.2765 (25140014) | 0.8256 | 0.0235 | 0.7868 (25130002) |
| wwl_fall_to_wbl_ns | 0.2648 | 0.0102 | 0.2403 (25140004) | 0.5824 | 0.0247 | 0.5401 (25130002) |
| rd_hold_ns | 0.4250 | 0.0044 | 0.4175 (25140007) | 0.8346 | 0.0127 | 0.8078 (25130023) |

At ff_1v98_m20 every sample gave errors = 0, and mean - 6 sigma stays above 0 for each margin
(0.2313, 0.2035 and 0.3988 ns). At ss_1v62_m20 three of the 24 samples read wrong words, so
cycle_errors fails there under mismatch:

| Sample | rd_errors | What the post printed |
|---|---|---|
| 25130006 | 104 | RD stays FFFF at every read from edge 1 on; then the run fails: RE does not fall through 10 % of vdd near edge 1's CLK fall, having fallen through vdd/2 about 1.2 ns after CLK rose |
| 25130018 | 24 | edge 1 reads FFF3, then 0000, in place of A5C3; edge 7 reads 372F, then 0000, in place of 132F; rd_hold_ns -6.3742 |
| 25130024 | 80 | edges 1 to 5 read FFFF, FFFC or FFD7, then 0000; rd_hold_ns -6.8242 |

RE = CLK & REN_l, so an RE that falls while CLK is high is REN_l falling: REN's latch took REN's
next value, which the bench drives 0.3 ns after the edge (the contract's hold). A scratch run of
sample 25130006's deck from signoff's run folder, saving the REN latch's nodes, shows the race: the
latches' enable PHLR falls through vdd/2 0.18 ns and through 10 % of vdd 0.29 ns after CLK, and REN
crosses vdd/2 0.30 ns after it; the latch's storage node then dips to 0.775 V, below vdd/2 (0.81 V),
and recovers in that run, while in the sample's own run it flipped: the two runs differ only in what
they save, and a node this near vdd/2 may go either way. The same scratch run of the nominal deck
finds the enable 6 ps earlier and the node's dip at 0.980 V, 170 mV from flipping. A late RD of 0000
is the word of a row never written (the .ic zeros), so in samples 25130018 and 25130024 the row read
changed within the cycle, as it does when an RA latch takes RA's next value; their inner nodes were
not saved. The RA and REN latches (mb_latch, opened by mb_phlr on !CLK & !CLKD) therefore have about
no hold margin at ss_1v62_m20 against the 0.3 ns of architecture section 3. This is a fault of the
circuit, not of the bench; it is open (design review, H1) and needs a latch that closes earlier or a
hold delay before the latches, with the read path's set-up cost of a delay on RA weighed.

On the deck that sets one .ic node of each bistable loop (doc/verification.md, The cycle bench's
operating points): `signoff sim signoff/rf16x16.toml cycle --corner tt --samples 24 --seed 2601 -j 2`
on 33e1c98, beside the pattern bench's draw and a CI run pinned to two other cores: 54 min 1 s wall,
6,389 s user for the nominal run and 24 samples. None was void, and every sample gave errors = 0:

| Figure | Nominal tt | Mean of 24 | Sigma | Least |
|---|---|---|---|---|
| rd_latch_to_rbl_ns | 0.5297 | 0.5182 | 0.0148 | 0.4800 |
| wwl_fall_to_wbl_ns | 0.4013 | 0.3870 | 0.0145 | 0.3663 |
| rd_hold_ns | 0.5718 | 0.5619 | 0.0077 | 0.5476 |

The earlier draw, on the deck before the inputs were centred on their limits (hold 0.425 ns at vdd/2):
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

rd_hold_ns, by hand at tt, on the cycle.dat of this change's tt run above (the post: 0.5718 ns at
edge 2). Edge 1 reads A5C3 from row 5, edge 2 row 6's 5A3C; the first bit to leave A5C3 after edge
2 is RD2 (0 to 1), just ahead of RD3:

| Crossing | Points (ns, V) | Crossing at |
|---|---|---|
| CLK rising through 0.9 V, edge 2 | 21.9658, 0.6540 and 22.0627, 1.3516 | 22.0000 ns |
| RD2 rising through 0.9 V | 22.5242, 0.474 and 22.5890, 1.054 | 22.5718 ns |
| RD3 rising through 0.9 V | 22.5242, 0.467 and 22.5890, 1.044 | 22.5728 ns |

So rd_hold_ns = 22.5718 - 22.0000 = 0.5718 ns, as printed.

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
| one corner, this change's deck, six or seven runs at once (/usr/bin/time -v of the whole command) | 232 to 340 s user, 5,669 s for the 21 corners | 3 min 57 s to 8 min a run |

In CI (`bash .ci/run` on a clean clone, 8 cores, W = 6; doc/verification.md, CI) the 21 runs took 234 to
413 s each, 6,154 s in all, on 5e85f7d, and on 44c92d6, with one .ic node a loop and a host that ran the
unchanged access runs 18 % slower, 243 to 521 s each, 6,645 s in all.

A run is 85 ns of sequence and the long high phase (about 440 points); it peaks at 3,076 MB
(/usr/bin/time), as the access run does.
