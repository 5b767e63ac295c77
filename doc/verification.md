# Verification cost

What one signoff run and pytest cost on this project, against the budgets of architecture section 8
(CI within 60 min; 45 min on 8 cores at W = 6; a two-core run measured and within 100 min).

## One extracted run

ngspice's own accounting (`rusage all` after each `tran`) of the committed decks on the extracted
mb_rf16x16: `signoff sim CONFIG access_ru cycle_ru pattern_ru --corner tt,ss_1v62_m20,ff_1v98_m20 -j 1`,
where CONFIG is signoff/rf16x16.toml with three benches added whose decks are the committed ones with
a `rusage all` line after each `tran` (scratch files, not kept), on 3b5f77b, beside six runs of the
cycle bench's mismatch draw (doc/cycle.md) on 8 cores. Every figure the posts printed equals the
committed runs'. Seconds are ngspice's; netlist read is loading, subcircuit and parameter expansion
and parsing; the operating point is the analysis time less the transient's.

| Bench | Corner | Netlist read | Operating point | Transient (time points) | Long high phase: operating point, transient (time points) | Whole run | Peak memory |
|---|---|---|---|---|---|---|---|
| access | tt | 20.4 s | 5.9 s | 94.6 s (928) | | 116.2 s | 3,006 MB |
| access | ss_1v62_m20 | 17.6 s | 1.5 s | 91.1 s (844) | | 106.3 s | 3,004 MB |
| access | ff_1v98_m20 | 18.6 s | 5.9 s | 133.4 s (988) | | 153.2 s | 3,006 MB |
| cycle | tt | 19.4 s | 46.4 s | 176.5 s (1,341) | 33.8 s, 36.3 s (433) | 307.8 s | 3,012 MB |
| cycle | ss_1v62_m20 | 20.9 s | 35.2 s | 151.9 s (1,206) | 28.0 s, 33.3 s (430) | 264.6 s | 3,012 MB |
| cycle | ff_1v98_m20 | 17.7 s | 33.8 s | 191.9 s (1,437) | 77.8 s, 35.1 s (451) | 352.2 s | 3,012 MB |
| pattern | tt | 22.1 s | 3.6 s | 330.8 s (2,634) | | 350.5 s | 3,005 MB |
| pattern | ss_1v62_m20 | 17.9 s | 5.6 s | 314.1 s (2,371) | | 332.6 s | 3,006 MB |
| pattern | ff_1v98_m20 | 17.0 s | 2.4 s | 352.0 s (2,894) | | 366.7 s | 3,005 MB |

On the decks of 33e1c98 (the cycle deck with one .ic node a loop, the pattern deck at reltol 3e-3 and a
1 ns cap) and of the march and workload, the same accounting from scratch copies with `rusage all`
(`signoff sim CONFIG BENCHES --corner C -j 1 to 3`, beside other runs; the cycle deck's rows at tt and
ff_1v98_m20 are of 6acb3d8's working tree, whose .ic lines are the committed ones). Every figure equals
the committed deck's. The march and workload were run at tt only, the one corner of march_errors and
the first of workload_errors; their other corners are not split here.

| Bench | Corner | Netlist read | Operating point | Transient (time points) | Long high phase: operating point, transient (time points) | Whole run | Peak memory |
|---|---|---|---|---|---|---|---|
| cycle | tt | 18.3 s | 18.5 s | 149.6 s (1,315) | 15.3 s, 28.3 s (432) | 226.3 s | 3,013 MB |
| cycle | ss_1v62_m20 | 17.0 s | 20.6 s | 159.2 s (1,236) | 19.9 s, 34.0 s (429) | 247.4 s | 3,012 MB |
| cycle | ff_1v98_m20 | 24.1 s | 22.9 s | 174.7 s (1,429) | 20.4 s, 32.6 s (463) | 271.2 s | 3,013 MB |
| pattern | tt | 22.7 s | 3.5 s | 208.5 s (1,391) | | 230.6 s | 3,005 MB |
| pattern | ss_1v62_m20 | 21.2 s | 4.8 s | 201.5 s (1,343) | | 223.3 s | 3,006 MB |
| pattern | ff_1v98_m20 | 21.8 s | 2.3 s | 216.7 s (1,413) | | 236.7 s | 3,005 MB |
| march | tt | 26.2 s | 8.9 s | 900.4 s (7,355) | | 929.5 s | 3,006 MB |
| workload | tt | 24.7 s | 49.1 s | 1,001.8 s (8,507) | | 1,069.6 s | 3,295 MB |

The workload's operating point, 49 s against the pattern deck's 2 to 5 s, starts from .nodeset lines on
both nodes of all 256 cells; whether one node a cell shortens it, as it did the cycle bench's .ic lines,
was not tried.

The first table's command took 2,337 s user and 39 min 26 s wall (/usr/bin/time -v), extraction included.
The device models dominate each transient: loading the matrix takes 63 to 65 % of it, factorising 24 %.
The cycle bench's two operating points from .ic, 62 to 112 s, are a third of its run: the access and
pattern decks start from a plain operating point in 2 to 6 s.

## ngspice settings

The step cap of the macro decks stays at 100 ps. On the access deck 200 and 500 ps saved 5 to 23 % of
the CPU time and moved read_ns by 0.8 to 1.9 % at tt, ss_1v62_m20 and ff_1v98_m20, over the 1 % a
setting may move a printed figure (architecture, section 8). With no cap ngspice aborts the access
deck at 46.9 ns with "timestep too small" at an input's breakpoint: a known fragility of these decks,
which is why every one of them keeps a cap.

The workload deck prints only errors, so its settings were chosen on its RD waveforms. First the first
150 ns of the deck (reset and the 16 loads) at tt (`signoff sim CONFIG VARIANTS --corner tt -j 5` on
e413c62, CONFIG naming scratch copies of the deck, five runs at once), each against the deck at
ngspice's defaults with a 100 ps cap (320 s, 3,023 time points), comparing every RD crossing of vdd/2:

| Settings | Analysis time | Time points | Worst RD edge shift |
|---|---|---|---|
| cap 200 ps | 284 s | 2,580 | 2.2 ps |
| cap 500 ps | 288 s | 2,324 | 2.0 ps |
| cap 1 ns | 253 s | 2,249 | 1.9 ps |
| cap 1 ns, trtol 20 | 255 s | 2,249 | 1.9 ps |
| cap 500 ps, reltol 2e-3 | 223 s | 1,815 | 4.0 ps |
| cap 1 ns, reltol 2e-3 | 216 s | 1,709 | 3.3 ps |
| cap 1 ns, reltol 2e-3, Gear | 277 s | 2,289 | 3.0 ps |
| cap 1 ns, reltol 3e-3 | 172 s | 1,405 | 4.0 ps |
| cap 1 ns, reltol 5e-3 | 162 s | 1,188 | 5.6 ps |

The cap alone is a small lever here too; reltol is the large one, since most time points fall in the
macro's switching after each edge, not in the quiet part of the cycle. Gear costs more. The deck
took reltol 3e-3 and a 1 ns cap; over the whole run at the row's three corners it prints errors 0 as
the earlier deck does, and its 1,010 to 1,012 RD edges after the first 10 ns are of the same number
and sense and within 8.8 ps (doc/controller.md has the run and the cost, 759 to 836 s against 1,249
to 1,419 s). The other decks print times to 1 %, and keep ngspice's defaults.

The pattern bench prints only errors too, and runs at tt alone: in the spec check, where it is the
last run to start, and again for swapped_address_lines after every other check, so its length adds
twice to CI's wall time. Its deck against the committed one at ngspice's defaults with a 100 ps cap
(errors 0 in every run; every RD crossing of vdd/2 after 10 ns compared; `signoff sim CONFIG VARIANTS
--corner C -j 2 to 4` on 6acb3d8 with scratch copies of the deck, beside a CI run pinned to two other
cores, so run times compare only within a corner):

| Settings | tt: ngspice's time, worst RD edge shift (252 edges) | ss_1v62_m20 (248 edges) | ff_1v98_m20 (258 edges) |
|---|---|---|---|
| defaults, cap 100 ps | 327 s | 314 s | 351 s |
| reltol 3e-3, cap 100 ps | 306 s, 18.2 ps | 274 s, 12.4 ps | not run |
| reltol 2e-3, cap 500 ps | 267 s, 26.6 ps | 248 s, 99.1 ps | not run |
| reltol 3e-3, cap 1 ns | 231 s, 36.7 ps | 223 s, 194.6 ps | 237 s, 28.7 ps |

The deck took reltol 3e-3 and a 1 ns cap, the workload's settings: 29 % less at tt. The largest shifts
are RD falling at ss_1v62_m20, 2.4 ns after the edge, still 0.4 ns before the sample at 3 ns; at tt,
where the bench runs, no edge moves more than 37 ps. With these settings it is an address check, not a
timing bench; read_access and cycle_errors time the reads at every corner on decks at ngspice's defaults.

## The cycle bench's operating points

Each transient of the cycle bench starts from an operating point with its .ic nodes clamped, and those
cost in proportion to their number: with `rusage all` after each tran (scratch copies of the deck,
`signoff sim CONFIG cyc_v0 cyc_v2 --corner tt -j 2` on 6acb3d8), the sequence's operating point took
45 iterations and 37.1 s with the 593 .ic nodes of 5e85f7d (36.3 s of it loading the matrix, 0.8 s an
iteration, against 16 ms an iteration in the transient), and 49 iterations and 18.5 s with 295. The
deck now sets one node of each bistable loop: Q of each cell (QB follows), RBL (SB follows), the RD
latches' node m (RD follows), node m of the RA and REN latches (their outputs follow), and WEN's
flip-flop as before. The long high phase's operating point falls alike, from 36.5 s to 15.3 s, and
the whole run at tt from 265 to 226 s of ngspice's time. Every figure the post prints is the same to
the last digit as on the deck of 5e85f7d (doc/cycle.md, Results at 21 corners) at tt and ff_1v98_m20
(the scratch copy with `rusage all`) and at ss_1v62_m20 (the committed deck, `signoff sim
signoff/rf16x16.toml cycle --corner ss_1v62_m20 -j 1`):

| Corner | errors | rd_latch_to_rbl_ns | wwl_fall_to_wbl_ns | rd_hold_ns | rbl_long_min_v |
|---|---|---|---|---|---|
| tt | 0, was 0 | 0.5297, was 0.5297 | 0.4013, was 0.4013 | 0.5718, was 0.5718 | 1.8, was 1.8 |
| ss_1v62_m20 | 0, was 0 | 0.8180, was 0.8180 | 0.6168, was 0.6168 | 0.8558, was 0.8558 | 1.62, was 1.62 |
| ff_1v98_m20 | 0, was 0 | 0.2802, was 0.2802 | 0.2726, was 0.2726 | 0.4297, was 0.4297 | 1.98, was 1.98 |

## The access deck's length

Architecture section 8 names the access deck at about 45 ns as a lever. The definition of section 2
fixes its length near 66 ns: two writes at the 10 ns cycle (edges at 2 and 12 ns, the second also
reading the first word so that RD holds it), the read after a read with its measured high phase of
10 ns and a 5 ns low phase (22 ns), an idle cycle with the same clock so that the energy's two windows
differ only in the read (37 ns), and the read after the idle cycle with its 10 ns high phase (52 to
62 ns). Moving the energy's windows onto edges 3 and 4 would end the deck at about 63 ns, 5 % of one
access run, and change the read that energy_pj integrates; the deck stays at 66 ns.

## The benches after the bench and workload repairs

CPU a run of the benches that the repairs of the interface (inputs through vdd/2 at the limits, the
cycle bench's storage check and rd_hold_ns, the march bench) and of the workload (79 edges) changed
or added, from single-corner `signoff sim` commands six or seven at once on 8 cores, /usr/bin/time -v
of the whole command (extraction, ngspice and the post):

| Bench | Runs in `signoff run` | CPU a run (user) | Runs |
|---|---|---|---|
| access | 21, and 2 of long_read_stack | 137 s on average (2,868 s for 21 at -j 6) | doc/access.md, Time |
| cycle | 21 | 232 to 340 s | doc/cycle.md, Results at 21 corners |
| pattern | 1, and 2 of swapped_address_lines | 280 to 366 s | doc/pattern.md, Results |
| march | 1 | 809 to 1,005 s | doc/march.md, Results |
| workload | 3 | 989 to 1,096 s | doc/controller.md |

## CI

`bash .ci/run` on a clean clone with ../shared beside it and an empty HOME, on this machine (8 cores,
23 GB, W = 6) with nothing else running, /usr/bin/time -v of the whole command; both signoff runs
SIGNOFF OPEN with only pending rows open, 726 tests passed, in each run:

| Commit | Wall | User, system | rf16x16: lock to pex | spec | faults | primitives | pytest beside |
|---|---|---|---|---|---|---|---|
| 44c92d6 (the cuts of 33e1c98) | 50 min 48 s | 16,372 s, 236 s | 42 s | 2,706 s | 284 s | 15 s | 598 s |
| 5e85f7d | 49 min 11 s | 14,737 s, 266 s | 41 s | 2,546 s | 344 s | 15 s | 533 s |

Each run's length from its run folder (the deck's creation to its last file), the sum of a bench's
runs (one ngspice thread a run, so about its CPU time), and when its first and last runs started and
ended, counted from the spec check's first run:

| Bench | Runs | 44c92d6: a run | in all | from, to | 5e85f7d: a run | in all | from, to |
|---|---|---|---|---|---|---|---|
| workload | 3 | 1,196 to 1,390 s | 3,841 s (64 CPU-min) | 0, 1,390 s | 1,013 to 1,117 s | 3,195 s | 0, 1,117 s |
| march | 1 | 1,051 s | 1,051 s (18 CPU-min) | 0, 1,051 s | 934 s | 934 s | 0, 934 s |
| access | 21 | 112 to 176 s | 3,026 s (50 CPU-min) | 0, 1,360 s | 102 to 144 s | 2,563 s | 0, 1,159 s |
| cycle | 21 | 243 to 521 s | 6,645 s (111 CPU-min) | 1,240, 2,589 s | 234 to 413 s | 6,154 s | 1,065, 2,228 s |
| leakage | 1 | 238 s | 238 s (4 CPU-min) | 2,270, 2,508 s | 229 s | 229 s | 2,041, 2,270 s |
| snm, wtrip, retention | 61, 21, 21 | 0 to 16 s | 261 s (4 CPU-min) | 2,275, 2,482 s | 0 to 20 s | 282 s | 2,074, 2,219 s |
| pattern | 1 | 212 s | 212 s (4 CPU-min) | 2,480, 2,692 s | 320 s | 320 s | 2,214, 2,534 s |

The faults of 44c92d6: narrowed_pulldown 13 s (open, its listed miss); swapped_address_lines 264 s,
caught on 138 bits; long_read_stack 282 s, its command run on the clean copy (130 s, "row read_access,
met: 2.3473 ns") and then on the patched one (152 s, "row read_access, missed: 3.1056 ns"). On 5e85f7d
swapped_address_lines was the longest, 343 s, caught on 132 bits.

signoff starts runs in the order of the rows, the locked file's first: pattern_errors, a row of the
project's own, starts last, and on 5e85f7d ran alone for its last 264 s with seven cores idle. A
configuration whose include list names a project file before the locked one does not change that (a
scratch copy of signoff/primitives.toml with a row on the switch bench so included: the pair bench, the
locked file's first, still started first).

Both runs miss the 45 min of architecture section 8 on 8 cores, by 4 min 11 s and 5 min 48 s, and keep
within the 60. The cuts of 33e1c98 shortened what they touched (the pattern run 320 to 212 s, the faults
check 344 to 284 s), but the host ran slower during 44c92d6: the access and workload decks, which did not
change, took 18 % and 20 % longer a run, and the user time rose from 14,737 to 16,372 s. Scaled by the
access runs, 44c92d6's run would take about 43 min at 5e85f7d's host speed; as measured, the 45 min is
missed. Earlier runs of the same command: 39 min 59 s on 83e8f12 (10,921 s user, before the repairs of
the interface and the workload) and 49 min 28 s on cfd22c5 (13,935 s user), which differ in documents
only, so the host's speed alone moves a run by some 25 %. The levers left are the compact floorplan's
smaller netlist (architecture, section 3), the workload's .nodeset lines, and the march deck at the
pattern deck's settings (a 24-sample draw of the march is about 4 CPU-h); none is made here.

## CI on two cores

`taskset -c 0,1 bash .ci/run` on a clean clone of 6acb3d8 (the decks of 5e85f7d) with ../shared beside
it and an empty HOME: nproc gives 2, so W = 2, and pytest shares the same two cores. The other six
cores ran up to four simulations of this issue's trials and draws at the same time, so the figure is
somewhat long. Green, both signoff runs SIGNOFF OPEN with only pending rows open, 726 tests passed:
2 h 9 min 57 s wall, 14,862 s user and 205 s system (/usr/bin/time -v).

| Step | Time |
|---|---|
| rf16x16: lock, lef, drc, lvs, pex | 85 s |
| rf16x16: spec | 7,331 s |
| rf16x16: faults | 387 s |
| primitives: every check | 48 s |
| pytest, 726 tests, beside the signoff runs | 1,062 s |

| Bench | Runs | A run | Started from | Last ended |
|---|---|---|---|---|
| workload | 3 | 1,137 to 1,272 s | 0 s | 2,366 s |
| march | 1 | 881 s | 1,272 s | 2,153 s |
| access | 21 | 99 to 132 s (2,396 s in all) | 2,153 s | 3,480 s |
| cycle | 21 | 215 to 462 s (6,542 s in all) | 3,436 s | 6,811 s |
| leakage, snm, wtrip, retention | 1, 61, 21, 21 | 0 to 224 s (462 s in all) | 6,649 s | 6,963 s |
| pattern | 1 | 338 s | 6,963 s | 7,301 s |

That is 30 min over the 100 min of architecture section 8: missed. Two workers run the spec check's
14,256 s of simulation in about 7,130 s before its serial tail, so at this simulator rate two cores need
about 2 hours, and 60 min is out of reach: the 45 runs of the whole macro that the locked corners ask
for (21 access, 21 cycle, three workload) cost 12,575 s of it, 105 min on two workers alone. The cuts of
33e1c98 take about 930 CPU-s off (the cycle bench's operating points, the pattern deck in the spec check
and in swapped_address_lines), some 8 min on two cores; the two-core run was not repeated on them.
