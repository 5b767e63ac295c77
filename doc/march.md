# March bench

The march bench runs a March test with distinct words through the ports of the extracted mb_rf16x16
at a 10 ns cycle and holds the locked row march_errors (architecture, section 7: march). Every cell is
written and read back with both values, and a write that lands in a second row is read back wrong. It
probes only the macro's ports, like the pattern bench (doc/pattern.md).

| File | What |
|---|---|
| benches/march_gen.py | the plan and the deck's generator; the post reads the plan from it |
| benches/march.sp | the deck, generated: `python3 benches/march_gen.py benches/march.sp` |
| benches/march_post.py | errors and wrong_reads, by benches/pattern_post.py's functions with the March's plan |
| tests/test_march.py | the plan, the deck and the post on synthetic waveforms (tests/cases/pattern_cases.py) |
| tests/test_replay.py | the March, pattern and cycle sequences through a behavioural macro with faulty write decoders |

## Sequence

48 rising edges, 10 ns apart from 2 ns, with the interface at its limits (benches/stimulus.py: every
input passes vdd/2 1.0 ns before and 0.3 ns after each edge at which CLK passes vdd/2, 0.2 ns
transitions, the inverse outside that window; 20 fF on each RD bit). The deck sets no .ic, so the
rows start where the operating point puts them, and runs 482 ns.

Row r's word has the nibbles r, g, ~r, ~g with g = 5r + 3 mod 16. The 16 words and their 16
complements are 32 distinct values, so a row read back with its complement, or with another row's word
or complement, is always wrong; the default pattern's words are not used, since each one's complement
is another row's word.

| Edges | Write port | Read port | RD until the next edge |
|---|---|---|---|
| 0 to 15 (edge k) | row k = word(k) | row k - 1 (edge 0 idle) | word(k - 1) |
| 16 to 31 (edge 16 + r) | row r = ~word(r) | row r, in the same cycle | word(r), the old word |
| 32 to 47 (edge 47 - r) | none: WEN low, WA = r, WD = word(r) | row r, descending | ~word(r) |

With WEN low in the third element, WA and WD name the row read and its first word, so a write let
through shows as word(r) in place of ~word(r). A decoder that writes rows 2m and 2m + 1 together
overwrites row 2m at the edge that reads it in the first element, which still returns the old word;
the second element's first read of row 2m finds word(2m + 1).

## Figures

| Figure | What |
|---|---|
| errors | RD bits that differ from the expected word, each of the 47 reads compared 3 ns after its edge and 0.1 ns before the next (for edge 47, before 482 ns); bits above vdd/2 are 1: march.errors, limit 0 bits at tt |
| wrong_reads | sample points with any wrong bit |

A missing or garbled file, a value that is not finite, time that does not rise, or a CLK more than
0.5 ns from its edges fails the run.

## Which check sees which decoder fault

tests/test_replay.py replays each bench's sequence through a behavioural macro (a read returns the
row's word from before the same edge's write, REN low holds RD) whose write port takes its address
through a map, and runs the words it reads and stores through the benches' own posts on synthetic
waveforms. The rows start at 0000 for the pattern and the March, at the .ic state for the cycle bench.

| Write address map | pattern errors | march errors | cycle rd_errors | cycle stored_errors |
|---|---|---|---|---|
| identity | 0 | 0 | 0 | 0 |
| WA[0] and WA[1] swapped (swapped_address_lines) | 128 | 408 | 144 | 32 |
| WA[0] ignored: a write to a lands in rows a & ~1 and a \| 1 | 0 | 392 | 0 | 50 |

The decoder that ignores WA[0] passes the pattern bench, which reads each row once, one edge after
its write and before its neighbour's write lands (design review, K1). The March and the cycle bench's
storage check see both faults. The planted fault stays on pattern_errors (architecture, section 8).

## Results

`signoff sim signoff/rf16x16.toml march --corner C -j 1`, one command a corner, all on the march
deck and netlist of 6fb272e: tt beside other runs, ss_1v62_m20 and ff_1v98_m20 on the working tree
of this change with seven runs at once on 8 cores. CPU and wall are /usr/bin/time -v of the whole
command (extraction, ngspice and the post).

| Corner | errors | wrong_reads | Time points | CPU (user) | Wall | Peak memory |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | not kept | 1,005 s | 16 min 52 s | 3.07 GB |
| ss_1v62_m20 | 0 | 0 | 6,740 | 809 s | 16 min 27 s | 3.07 GB |
| ff_1v98_m20 | 0 | 0 | 7,230 | 1,001 s | 19 min 40 s | 3.07 GB |

march_errors is met at tt, its row's one corner, and at the two others run once. On the layout of the latch mend (design
review, H1), in `signoff run signoff/rf16x16.toml -j 6` on its working tree before its commit: errors 0
at tt, 908 s of ngspice beside five other runs. Architecture
section 8 budgets 970 to 1,080 s a run; signoff starts it second, after the workload's three runs.
