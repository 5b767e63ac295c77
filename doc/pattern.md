# Pattern bench

The pattern bench writes every row of the extracted mb_rf16x16 and reads each back through the read
port, with both ports working in every cycle. It is the address check of architecture section 8: the
planted fault swapped_address_lines must fail it, and it costs one run at tt in signoff's spec check
and one in the fault's. cycle_errors holds both ports at 21 corners (doc/cycle.md); this bench adds
the rows that the cycle bench never writes.

benches/pattern_gen.py writes benches/pattern.sp; benches/pattern_post.py prints the figures. The row
pattern_errors of signoff/rf16x16.toml holds errors at 0, at tt only.

## Sequence

17 rising edges, 10 ns apart from 2 ns, with the interface at its limits (benches/stimulus.py, as in the
cycle bench: every input passes vdd/2 1.0 ns before and 0.3 ns after each edge at which CLK passes
vdd/2, 0.2 ns transitions, the inverse outside that window; 20 fF on each RD bit). Row k holds the default pattern's word k, nibbles
{k, ~k, k, ~k} (architecture, section 6), so the 16 words are distinct.

| Edge | Write port | Read port |
|---|---|---|
| 0 | row 0 | idle (REN low) |
| k = 1 to 15 | row k | row k - 1, written at the edge before |
| 16 | idle (WEN low) | row 15 |

The deck sets no .ic: the rows start where the operating point puts them, so that a fault in the layout
shows. It runs 172 ns and saves v(vdd), CLK and RD, with reltol 3e-3 and steps of at most 1 ns, the
workload's settings: at tt they move no RD edge by more than 37 ps and cut the run by 29 %, while at
ss_1v62_m20 a read's last edge moves by up to 0.2 ns, so the bench checks addresses at tt and times
nothing (doc/verification.md, ngspice settings).

## Figures

| Figure | Meaning |
|---|---|
| errors | RD bits that differ from the word of the row read, each read compared 3 ns after its edge and 0.1 ns before the next (for edge 16, before 172 ns, where an edge would come); bits above vdd/2 are 1 |
| wrong_reads | sample points with any wrong bit |

A missing or garbled waveform file, a value that is not finite, time that does not rise, or a CLK more
than 0.5 ns from its edges fails the run. tests/test_pattern.py holds the plan, the deck against its
generator and its inputs' vdd/2 crossings, a bit just either side of vdd/2 at both sample points, rows
1 and 2 swapped, and the bad files. The bench reads each row once, one edge after its write, so a
write decoder that lands each write in two rows passes it; the March and the cycle bench's storage
check see that fault (doc/march.md).

## Results

On the decks of 6fb272e and ad8cc89, which are the same (inputs through vdd/2 at the set-up and hold
limits; ngspice's defaults and a 100 ps step cap): `signoff sim signoff/rf16x16.toml pattern --corner C -j 1`, one command a corner;
tt beside other runs, the 20 other corners six at once on 8 cores. CPU is /usr/bin/time -v of the
whole command (extraction, ngspice and the post); one run peaks at 3.07 GB.

| Corner | errors | wrong_reads | CPU (user) |
|---|---|---|---|
| tt | 0 | 0 | 342 s |
| tt_1v62_m20 | 0 | 0 | 300 s |
| tt_1v62_85 | 0 | 0 | 304 s |
| tt_1v98_m20 | 0 | 0 | 358 s |
| tt_1v98_85 | 0 | 0 | 340 s |
| ss_1v62_m20 | 0 | 0 | 288 s |
| ss_1v62_85 | 0 | 0 | 280 s |
| ss_1v98_m20 | 0 | 0 | 311 s |
| ss_1v98_85 | 0 | 0 | 284 s |
| ff_1v62_m20 | 0 | 0 | 299 s |
| ff_1v62_85 | 0 | 0 | 292 s |
| ff_1v98_m20 | 0 | 0 | 366 s |
| ff_1v98_85 | 0 | 0 | 343 s |
| sf_1v62_m20 | 0 | 0 | 309 s |
| sf_1v62_85 | 0 | 0 | 304 s |
| sf_1v98_m20 | 0 | 0 | 346 s |
| sf_1v98_85 | 0 | 0 | 319 s |
| fs_1v62_m20 | 0 | 0 | 292 s |
| fs_1v62_85 | 0 | 0 | 290 s |
| fs_1v98_m20 | 0 | 0 | 337 s |
| fs_1v98_85 | 0 | 0 | 308 s |

Every row is written and read back right at all 21 corners, 280 to 366 s user a run (6,612 s for
the 21). pattern_errors is judged at tt only (its row's one corner). On the layout of the latch mend (design review, H1), in
`signoff run signoff/rf16x16.toml -j 6` on its working tree before its commit, tt alone: errors 0, 254 s
of ngspice beside five other runs; the fault swapped_address_lines was caught on 122 wrong bits.

On the deck before, whose inputs crossed vdd/2 1.125 ns before and 0.425 ns after each edge, at tt
only, beside six runs of the cycle bench's draw:

| Copy | errors | wrong_reads | CPU (user) | Wall | Peak memory |
|---|---|---|---|---|---|
| clean | 0 | 0 | 332 s | 5 min 38 s | 3.07 GB |
| swapped_address_lines applied, built | 138 | 16 | 362 s | 6 min 9 s | 3.07 GB |

On the deck at reltol 3e-3 and a 1 ns step cap, a mismatch draw at tt: `signoff sim
signoff/rf16x16.toml pattern --samples 24 --seed 2602 -j 2` on 33e1c98, beside the cycle bench's draw
and a CI run pinned to two other cores: 49 min 39 s wall, 5,650 s user for the nominal run and 24
samples (226 s a run). None was void; every sample gave errors = 0 and wrong_reads = 0.

## Second reading

The faulted count, by hand from the plan. With WA[0] and WA[1] swapped at the write decoder, the write
meant for row k lands in row s(k), s exchanging address bits 0 and 1. Rows 2, 6, 10 and 14 then hold
the word meant for rows 1, 5, 9 and 13, written an edge earlier: each read shows word r - 1 in place of
word r; the two differ in 8 bits (1 and 2, 5 and 6, 9 and 10, 13 and 14 each differ in two bits of a
nibble), 64 bits over both samples.
Rows 1, 5, 9 and 13 are read at the very edge whose write lands in them, so each read shows the row's
old content, the operating point's. On the layout of the latch mend the post printed F03F, 0000, 9000
and 8000 against the words 1E1E, 5A5A, 9696 and D2D2, which differ in 8, 8, 6 and 7 bits, 58 over both
samples: 64 + 58 = 122, as printed (the layout before it held 6FC0, EFFF, 4FFF and 7FFF there: 138).
Rows 0, 3, 4, 7, 8, 11, 12 and 15 read right.
