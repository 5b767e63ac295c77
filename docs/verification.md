# Verification cost

What one signoff run and pytest cost on this project, against the budgets of architecture section 8
(CI within 60 min; 45 min on 8 cores at W = 6; a two-core run measured and within 100 min).

## One extracted run

ngspice's own accounting (`rusage all` after each `tran`) of the committed decks on the extracted
mb_rf16x16: `signoff sim CONFIG access_ru cycle_ru pattern_ru --corner tt,ss_1v62_m20,ff_1v98_m20 -j 1`,
where CONFIG is signoff/rf16x16.toml with three benches added whose decks are the committed ones with
a `rusage all` line after each `tran` (scratch files, not kept), on 3b5f77b, beside six runs of the
cycle bench's mismatch draw (docs/cycle.md) on 8 cores. Every figure the posts printed equals the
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

## CI

`bash .ci/run` on a clean clone of f4674d6 with ../shared beside it and an empty HOME, alone on this
machine (8 cores, 23 GB, W = 6): 30 min 8 s wall, 8,965 s user and 165 s system (/usr/bin/time -v),
both signoff runs SIGNOFF OPEN with only pending rows open, 660 tests passed. The checks' own times,
as signoff printed them:

| Step | Time |
|---|---|
| rf16x16: lock, lef, drc, lvs, pex | 37 s |
| rf16x16: spec (access and cycle at 21 corners, pattern and leakage at tt, the bitcell benches) | 1,494 s |
| rf16x16: faults (narrowed_pulldown, long_read_stack by command at ss_1v62_85, swapped_address_lines on pattern_errors) | 267 s |
| primitives: every check | 12 s |
| pytest, 660 tests, beside the signoff runs (`make test BUILT=1`) | 470 s |

The set-up before signoff (venv, tool versions, `make check` with the build and the cosim library) was
not timed on its own; signoff's printed times add up to about the whole wall time, so they overlap
with it or with each other in part. That is within the 45 min of architecture section 8 on 8 cores,
with 15 min to spare; the workload at three corners (about 25 CPU-min each) is not in it yet. No run pinned to two cores was made.
