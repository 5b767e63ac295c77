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

The whole command took 2,337 s user and 39 min 26 s wall (/usr/bin/time -v), extraction included.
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

## CI

`bash .ci/run` on a clean clone of 83e8f12 with ../shared beside it and an empty HOME, on this
machine (8 cores, 23 GB, W = 6), with no other simulation running but a few single pytest files of
the doc move beside it for part of the time: 39 min 59 s wall, 10,921 s user and 193 s system (/usr/bin/time -v),
both signoff runs SIGNOFF OPEN with only pending rows open, 660 tests passed. The checks' own times,
as signoff printed them:

| Step | Time |
|---|---|
| rf16x16: lock, lef, drc, lvs, pex | 31 s |
| rf16x16: spec (access and cycle at 21 corners, workload at three, pattern and leakage at tt, the bitcell benches) | 2,037 s |
| rf16x16: faults (narrowed_pulldown, long_read_stack by command at ss_1v62_85, swapped_address_lines on pattern_errors) | 313 s |
| primitives: every check | 19 s |
| pytest, 660 tests, beside the signoff runs (`make test BUILT=1`) | 377 s |

signoff starts its runs in the order of the specification's rows, so the three workload runs start
after the last cycle run, some 20 min into the spec check, and take 726 to 814 s each (their run
folders' times); the pattern run after them, 290 s. long_read_stack printed "row read_access,
missed", and swapped_address_lines was caught on 138 bits. That is within the 45 min of architecture
section 8 on 8 cores, with 5 min to spare. The run before the workload was in, on f4674d6, took
30 min 8 s (8,965 s user; spec 1,494 s, faults 267 s). The same command on a clean clone of cfd22c5, which differs from 83e8f12 in documents and comments
only, took 49 min 28 s wall and 13,935 s user on the same machine (spec 2,580 s, faults 329 s, pytest
531 s; the workload runs 855 to 954 s): 4 min 28 s over the 45 min, within the 60. Its runs took some
28 % more CPU for the same decks, so the host was slower than in the run before; with 5 min to spare
in one run and 4.5 min over in the next, the 45 min on 8 cores is missed as measured, and the cuts
still open (the access deck at 45 ns, the cycle bench's operating points) are needed. No run pinned
to two cores has been made: at
83e8f12's 10,921 CPU-s it would take about 91 min on two workers before the serial steps, so the
100 min of section 8 is not yet shown either way.
