# Read column bench (issue 9)

Own characterisation of mb_rf16x16's read port on one extracted column, not a signoff bench:
benches/char/read_column.sp (the deck), benches/char/read_column_calc.py (the figures, from the
waveforms the deck writes), benches/char/read_column.py (the driver), benches/char/read_rbl_hand.sp
(the second simulation), tests/test_read_column.py (no simulation).

## The circuit and the stimulus

One column of the macro's read path (architecture, section 3), every cell from signoff's extraction:
mb_clkd; mb_latch for REN and RA[3:0] (open while CLK and CLKD are low); the read decoder mb_dec4x16 on RA_l;
8 mb_wldrv2 (RWL = DEC & REN_l & CLK) on the 16 rows of mb_array16x16; column 0's mb_rbl (precharge,
keeper, sense) and mb_rdlat (RD latch and driver) with 20 fF on RD; mb_rdctl (PHLB, RE, REB). Columns
1 to 15 have their own mb_rbl and mb_rdlat, so that PHLB, RE and REB carry all 16 columns' gates,
but their RBL is held at vdd by a source. 10 fF on each of PHLB, RE and REB stands for 75 um of met2
between the cells, which the cells' own extraction does not hold. The write port is idle (WWL low,
bit lines at vdd).

Storage is set by .ic on the array's storage nets, which this characterisation bench is allowed;
the access bench will write through the write port (architecture, section 7). Case 0: row A = 5
stores 0, every other row 1; case 1 the inverse. CLK rises through vdd/2 at 2, 12, 27 and 37 ns
(edge 2's high phase is 10 ns long), 0.2 ns from 10 to 90 %. Edge 1 reads row B = 10, edge 2 row A,
edge 3 is idle (REN low), edge 4 reads row B again. So edge 2 reads a 0 (case 0) or a 1 (case 1)
after a cycle that read the opposite, and edge 4 is the first read after an idle cycle, of the
opposite value. REN and RA hold each edge's value from 1.0 ns before to 0.3 ns after it and the
inverse outside (every address bit differs between rows 5 and 10), so each input changes at both
limits of the interface (architecture, section 3; second review, S5).

Figures (crossings through vdd/2; RWL, RBL, SB and RE take the first crossing after CLK rises, RD its
last in the high phase and must end on the read value; a missing RD crossing gives the high phase's
length, flagged, and fails the run):

| Figure | What |
|---|---|
| read0_ns, read1_ns | CLK rising to RD at edge 2, a 0 (case 0) and a 1 (case 1) |
| read0_idle_ns, read1_idle_ns | the same at edge 4, the first read after the idle cycle |
| read_ns | the largest of the four (architecture, section 2) |
| rwl_ns, rbl_ns, sense_ns, out0_ns | read0_ns split: CLK to RWL, RWL to RBL (discharge), RBL to SB (sense), SB to RD (latch and driver); they add up to read0_ns |
| re_ns, out1_ns, rwl1_ns | read1_ns split: CLK to RE, RE to RD; CLK to RWL in case 1 |
| rbl_min_v, rbl_half_ns | a read of 0: RBL's lowest level in edge 2's high phase, CLK to RBL through vdd/2 (the keeper against the read stack) |
| rbl1_min_v, sb1_max_v | a read of 1 with the 15 other rows storing 0: RBL's lowest level, SB's highest |
| rwl_other_max_v | the highest level of any other RWL in edge 2's high phase (RA at its hold limit; finding R3) |
| rwl_idle_max_v, rd_hold_v | edge 3 (idle): any RWL's highest level; RD's largest move from edge 2's value until edge 4 (finding S1) |
| rbl_op_v, rd_op_v | the long high phase, with the keeper: RBL and RD after 1 s with CLK and REN held high, row A = 1 and the 15 other rows 0 (the leakiest case), from the precharged state (finding R1) |
| rbl_op_nokeeper_v, rd_op_nokeeper_v | the same without the keeper |

The long high phase is a 1 s transient from the precharged state (steps up to 10 ms, Gear, about 120
points), not an .op: the keeper and the sense inverter make two states (RBL high with the keeper on;
RBL low with it off), and ngspice's operating-point solve, which needs gmin stepping on this circuit
and so loses a .nodeset, landed on the low one at nine of the ten -20 C corners with the keeper in
place (a run before the final one, RBL only nodeset high). RBL must not move more than 1 mV between
0.9 s and 1 s (it moves by microvolts). Without the keeper, at tt_1v62_m20, RBL passes vdd/2 about
0.7 ms into the high phase and settles by about 5 ms.

The keeper is removed in a copy of the netlists, without any model or ideal element: its one pfet
(gate SB, length keeper_l of motif_bank/cells/read_bitline.py, a source/drain on RBL) gets that
terminal on VDD instead, so its channel joins VDD to VDD while its gate still loads SB
(read_column_calc.without_keeper).

The transient steps at most 100 ps. At tt, on the schematic periphery with the extracted array,
every crossing of edge 2 moved by 9.6 ps or less against steps of at most 20 ps (two runs per case).

The deck's own meas lines (edge 2's crossings and RBL's lowest level) are compared at every run with
the figures found from the waveform: within 2 ps and 2 mV, or the run fails; a meas that finds no
crossing is accepted only where the waveform has none either.

## Results: 21 corners, extracted

Run: `python3 benches/char/read_column.py -j 3 --netlists DIR`, 05:27 UTC, DIR = signoff's extraction
(pex, 03:45) of the read port's cells as committed in f17466f (mb_array16x16, mb_clkd, mb_dec4x16
unchanged since issue 4), copied into the run's folder as netlists.spice. Cell sizes: mb_rbl wn 0.42,
wp 0.84, keeper 0.84/1.0; mb_wldrv2 wn 0.42, wp 0.42, 3 driver fingers; mb_latch, mb_rdctl, mb_rdlat
as in their modules. The committed bench (5d0f0b8) run again at tt and ss_1v62_m20 on the extraction
of the same cells (`read_column.py -j 4 --corner tt --corner ss_1v62_m20`, 8 runs, 776 CPU-s) gives
every figure of those two rows below the same, to the picosecond and the millivolt.

The table is of the RA and REN latch before the mend of design review H1. With the mended latch (the
extraction of `signoff run signoff/rf16x16.toml -j 6` on the mend's working tree before its commit,
`read_column.py -j 1 --corner tt --corner ss_1v62_m20 --netlists DIR`, 8 runs, 829 CPU-s): READ COLUMN
PASS at both; read_ns 1.104 ns at tt (unchanged) and 2.110 ns at ss_1v62_m20 (was 2.084), rwl_ns 0.343
and 0.780 ns (was 0.343 and 0.739), every other check as before.

Result READ COLUMN PASS: every check at every corner (RD right at edges 1, 2 and 4 and held through
edge 3, no second or idle RWL above 10 % of vdd, RD = 1 in the long high phase with the keeper,
read_ns within 3 ns, deck and waveform agree).

| corner | read_ns | read0 | read1 | read0 idle | read1 idle | rwl | rbl | sense | out0 | re | out1 | rbl_op_v | rd_op_v | rbl_op_nokeeper_v | rd_op_nokeeper_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.104 | 1.079 | 0.563 | 1.104 | 0.564 | 0.343 | 0.312 | 0.244 | 0.180 | 0.297 | 0.267 | 1.800 | 1.800 | 1.065 | 1.800 |
| tt_1v62_m20 | 1.359 | 1.324 | 0.694 | 1.359 | 0.694 | 0.421 | 0.355 | 0.295 | 0.253 | 0.353 | 0.341 | 1.620 | 1.620 | 0.190 | 0.000 |
| tt_1v62_85 | 1.327 | 1.303 | 0.670 | 1.327 | 0.671 | 0.404 | 0.389 | 0.271 | 0.239 | 0.350 | 0.321 | 1.620 | 1.620 | 1.609 | 1.620 |
| tt_1v98_m20 | 0.918 | 0.908 | 0.478 | 0.918 | 0.478 | 0.294 | 0.256 | 0.212 | 0.145 | 0.257 | 0.221 | 1.980 | 1.980 | 0.329 | 0.000 |
| tt_1v98_85 | 0.973 | 0.952 | 0.499 | 0.973 | 0.499 | 0.305 | 0.293 | 0.207 | 0.147 | 0.270 | 0.229 | 1.980 | 1.980 | 1.966 | 1.980 |
| ss_1v62_m20 | 2.084 | 1.940 | 0.842 | 2.084 | 0.842 | 0.739 | 0.487 | 0.408 | 0.307 | 0.419 | 0.423 | 1.620 | 1.620 | 0.098 | 0.000 |
| ss_1v62_85 | 1.927 | 1.816 | 0.814 | 1.927 | 0.814 | 0.603 | 0.549 | 0.372 | 0.292 | 0.412 | 0.402 | 1.620 | 1.620 | 1.588 | 1.620 |
| ss_1v98_m20 | 1.179 | 1.159 | 0.564 | 1.179 | 0.564 | 0.366 | 0.339 | 0.272 | 0.182 | 0.294 | 0.270 | 1.980 | 1.980 | 0.176 | 0.000 |
| ss_1v98_85 | 1.251 | 1.234 | 0.585 | 1.251 | 0.585 | 0.383 | 0.400 | 0.260 | 0.190 | 0.310 | 0.275 | 1.980 | 1.980 | 1.936 | 1.980 |
| ff_1v62_m20 | 1.039 | 1.024 | 0.598 | 1.039 | 0.595 | 0.330 | 0.267 | 0.233 | 0.195 | 0.309 | 0.290 | 1.620 | 1.620 | 0.592 | 0.000 |
| ff_1v62_85 | 1.036 | 1.019 | 0.575 | 1.036 | 0.574 | 0.322 | 0.291 | 0.217 | 0.189 | 0.305 | 0.271 | 1.620 | 1.620 | 1.610 | 1.620 |
| ff_1v98_m20 | 0.737 | 0.728 | 0.421 | 0.737 | 0.421 | 0.239 | 0.198 | 0.170 | 0.120 | 0.230 | 0.190 | 1.980 | 1.980 | 0.849 | 0.000 |
| ff_1v98_85 | 0.777 | 0.762 | 0.438 | 0.777 | 0.438 | 0.250 | 0.223 | 0.165 | 0.124 | 0.242 | 0.196 | 1.980 | 1.980 | 1.966 | 1.980 |
| sf_1v62_m20 | 1.488 | 1.367 | 0.722 | 1.488 | 0.722 | 0.503 | 0.309 | 0.317 | 0.238 | 0.372 | 0.350 | 1.620 | 1.620 | 0.097 | 0.000 |
| sf_1v62_85 | 1.265 | 1.233 | 0.665 | 1.265 | 0.665 | 0.416 | 0.320 | 0.290 | 0.207 | 0.351 | 0.313 | 1.620 | 1.620 | 0.774 | 1.620 |
| sf_1v98_m20 | 0.909 | 0.893 | 0.485 | 0.909 | 0.486 | 0.316 | 0.222 | 0.229 | 0.126 | 0.265 | 0.220 | 1.980 | 1.980 | 0.182 | 0.000 |
| sf_1v98_85 | 0.930 | 0.913 | 0.494 | 0.930 | 0.494 | 0.313 | 0.246 | 0.217 | 0.137 | 0.272 | 0.222 | 1.980 | 1.980 | 1.016 | 1.980 |
| fs_1v62_m20 | 1.453 | 1.406 | 0.699 | 1.453 | 0.700 | 0.406 | 0.443 | 0.296 | 0.261 | 0.351 | 0.347 | 1.620 | 1.620 | 0.633 | 0.000 |
| fs_1v62_85 | 1.472 | 1.441 | 0.699 | 1.472 | 0.699 | 0.420 | 0.502 | 0.260 | 0.259 | 0.359 | 0.340 | 1.620 | 1.620 | 1.619 | 1.620 |
| fs_1v98_m20 | 0.986 | 0.956 | 0.480 | 0.986 | 0.480 | 0.294 | 0.307 | 0.206 | 0.150 | 0.254 | 0.226 | 1.980 | 1.980 | 0.870 | 0.000 |
| fs_1v98_85 | 1.048 | 1.033 | 0.510 | 1.048 | 0.511 | 0.311 | 0.360 | 0.188 | 0.175 | 0.275 | 0.235 | 1.980 | 1.980 | 1.979 | 1.980 |

Times in ns, levels in V (rbl_op_v and rd_op_v are vdd, to 1 mV, at every corner).

Worst of each figure (corner; the run, a folder of that corner):

| Figure | Worst | Corner | Run |
|---|---|---|---|
| read_ns | 2.084 ns | ss_1v62_m20 | case1 (edge 4: the first read after the idle cycle, a 0) |
| read0_ns | 1.940 ns | ss_1v62_m20 | case0 |
| read1_ns | 0.842 ns | ss_1v62_m20 | case1 |
| read0_idle_ns | 2.084 ns | ss_1v62_m20 | case1 |
| read1_idle_ns | 0.842 ns | ss_1v62_m20 | case0 |
| rwl_ns | 0.739 ns | ss_1v62_m20 | case0 |
| rbl_ns | 0.549 ns | ss_1v62_85 | case0 |
| sense_ns | 0.408 ns | ss_1v62_m20 | case0 |
| out0_ns | 0.307 ns | ss_1v62_m20 | case0 |
| re_ns | 0.419 ns | ss_1v62_m20 | case1 |
| out1_ns | 0.423 ns | ss_1v62_m20 | case1 |
| rbl_min_v | 0.0000 V (highest of the lowest levels) | ff_1v98_85 | case0 |
| rbl_half_ns | 1.225 ns | ss_1v62_m20 | case0 |
| rbl1_min_v | 1.619 V (vdd 1.62) | ss_1v62_m20 | case1 |
| sb1_max_v | 0.256 V | fs_1v98_85 | case1 |
| rwl_other_max_v | 4.4 mV | ss_1v62_85 | case0 |
| rwl_idle_max_v | 4.4 mV | ss_1v98_85 | case0 |
| rd_hold_v | 8.7 mV | sf_1v98_m20 | case1 |
| rbl_op_v | 1.620 V = vdd | sf_1v62_85 (every corner at vdd) | op |
| rd_op_v | 1.620 V = vdd | tt_1v62_m20 (every corner at vdd) | op |
| rbl_op_nokeeper_v | 0.097 V | sf_1v62_m20 | op_nokeeper |
| rd_op_nokeeper_v | 0.000 V | sf_1v62_m20 (0 at all ten -20 C corners) | op_nokeeper |

The keeper (second review S2, read-port review R1): with it, RBL and RD stay at vdd through the
long high phase at all 21 corners. Without it RD reads 0 instead of 1 at all ten -20 C corners: there
the 16 read stacks' off current outweighs the precharge pfet's, and RBL settles between 0.10 and
0.87 V; at 85 C the pfet's outweighs, and RBL stays between 0.77 V (sf_1v62_85) and vdd.

The keeper against the weakest read stack: a 0/1 pair of 0.42/0.15 devices overpowers it at every
corner; RBL falls to 0 V (within 0.2 mV) in every read of 0, and reaches vdd/2 at most 1.225 ns
after CLK rises (ss_1v62_m20; 0.487 ns after RWL does).

CPU time: 7642 s for the 84 runs (21 corners x 4 runs; 307 to 459 s a corner), 2607 s wall on
3 workers, one thread a run; each ngspice run peaked near 2.2 GB.

## long_read_stack: the read-stack length sweep

`python3 benches/char/read_column.py --sweep L ... --netlists DIR`: the array netlist's XRD1 of cell
(5, 0) (gate QB) at length L um in a copy, the keeper in place, a read of 0 of that cell at edge 2
(case 0, the deck stopped at 23 ns), at each corner given. The length changes in the netlist only;
the fault's patch (issue 10) will change the layout too, and with it the cell's wiring.

| L (um) | worst read0_ns | corner | corners run |
|---|---|---|---|
| 0.5 | 2.293 | ss_1v62_85 | ss_1v62_85 |
| 0.6 | 2.440 | ss_1v62_85 | ss_1v62_85 |
| 0.7 | 2.601 | ss_1v62_85 | ss_1v62_85 |
| 0.8 | 2.772 | ss_1v62_85 | ss_1v62_85 |
| 0.9 | 2.963 | ss_1v62_85 | all 21 (next: ss_1v62_m20 2.653, fs_1v62_85 2.429) |
| 0.92 | 3.007 | ss_1v62_85 | all 21 (next: ss_1v62_m20 2.676, fs_1v62_85 2.466) |
| 0.94 | 3.045 | ss_1v62_85 | ss_1v62_85 |
| 0.96 | 3.088 | ss_1v62_85 | ss_1v62_85 |
| 0.98 | 3.132 | ss_1v62_85 | ss_1v62_85 |
| 1.0 | 3.178 | ss_1v62_85 | ss_1v62_85 |

RD crossed in every one of these runs. So read_ns first exceeds 3 ns, with RD still crossing, at
L = 0.92 um (on a 0.02 um grid; ss_1v62_85, 3.007 ns); at 0.90 um no corner exceeds 3 ns. An earlier
coarse sweep on the first extraction of these cells (432c69b, 02:46, before f17466f's sizes: mb_rbl's sense
nfet 0.65 um, mb_wldrv2 with two driver fingers) gave at 2 um a parked RBL and RD never crossing at ss_1v62_85, and at 3 um at five of six
corners run: past about 2 um the fault gives the high phase's length, not a crossing. The runs at
0.5 to 1.0 um other than 0.92 were made with the deck before its long-high-phase part took its final
form; the transient part, which the sweep uses, differs only in RBL's initial value being set by .ic
instead of .nodeset, and at t = 0 the precharge is on and holds RBL at vdd either way. The final deck
gives the same figures: 3.007 ns at 0.92 um and 2.963 ns at 0.90 um (ss_1v62_85), to the picosecond.
CPU time: 2085 s for the 21 runs at 0.92 um (2057 s at 0.90 um), about 100 s a run.

## Second simulation (item 3)

`python3 benches/char/read_column.py --hand --corner CORNER` runs read_rbl_hand.sp beside the bench:
column 0 of the extracted array with its mb_rbl and mb_rdlat, nothing clocked, RBL driven by a
source. A dc sweep gives the current that the column draws out of RBL at 73 levels of RBL and 13 of
RWL (the read stack less the keeper and the precharge pfet's off current); ac analyses at 1 GHz give
RBL's capacitance at 13 levels from vdd/2 to vdd (RWL high). Then:

- rbl_ns (a delay between two crossings) against C(V) dV/dt = -i(RWL(t), V), stepped forward from
  RWL's 10 % crossing with the bench's own RWL waveform, to RBL's vdd/2: within 15 %, or the check
  fails. A factor of 2 or a swapped edge (timing from CLK instead of RWL: rbl_half_ns 0.655 ns against
  0.314 ns at tt) fails it. The plain integral of C dV / i with RWL high from the start is printed beside it:
  it is 36 % short at tt and 35 % at ss_1v62_85, since RWL rises (10 to 90 %) over 0.32 ns
  (tt) to 0.49 ns (ss_1v62_m20) while RBL falls.
- rbl_min_v (a lowest level) against the level where the column's current turns from drawn to fed
  (RWL high, a 0 stored): within 5 mV.
- rbl_op_v and rbl_op_nokeeper_v (the long high phase's levels) against the same turning level of a
  sweep with a 1 stored in row A and 0 in the 15 others, with and without the keeper: within 5 mV.

Runs `--hand --corner ss_1v62_85` (the slowest discharge) and `--hand --corner tt`, on the same
extraction with the final deck (each also runs its own case0, op and op_nokeeper): HAND COMPARISON
PASS at both.

| Corner | rbl_ns bench | stepped | ratio | plain integral | rbl_min_v / zero level | rbl_op_v / zero level | rbl_op_nokeeper_v / zero level |
|---|---|---|---|---|---|---|---|
| ss_1v62_85 | 0.549 ns | 0.541 ns | 1.016 | 0.354 ns | -0.0002 / 0.0000 V | 1.6200 / 1.6200 V | 1.5880 / 1.5880 V |
| tt | 0.312 ns | 0.314 ns | 0.994 | 0.200 ns | -0.0002 / 0.0000 V | 1.8000 / 1.8000 V | 1.0654 / 1.0654 V |

RBL's capacitance is 18.8 to 20.9 fF (ss_1v62_85) and 19.1 to 23.7 fF (tt) between vdd/2 and vdd; the
current drawn with RWL high is 56.4 uA at vdd and 51.1 uA at vdd/2 (ss_1v62_85), 108.4 and 97.0 uA (tt).
By hand from these: 20 fF x 0.9 V / 100 uA = 0.18 ns at tt, near the plain integral (0.200 ns).

On the first extraction (02:46), an earlier form of --hand at tt compared rbl_ns with the plain
integral only and failed (0.353 ns against 0.205 ns, ratio 1.72: RWL then rose over 0.44 ns, 10 to 90
%); that led to the stepped form above. Its three levels agreed to 0.1 mV.

## Tests

tests/test_read_column.py (no simulation; synthetic piecewise-linear waveforms written by
tests/cases/read_column_cases.py, whose every crossing is known by hand): the nominal reads split by
hand; crossings in both orders (SB before RBL: a negative sense_ns, the sum still read0_ns); RD that
moves first (the last crossing counts), never crosses (the high phase's length, flagged), or crosses
and returns; a wrong first read; a second RWL, an idle RWL, RD's idle move, SB while reading a 1 and
the settling of the long high phase, each just below and just past its threshold; read_ns just below
and past 3 ns, rd_op_v just below and past vdd/2; the worst over corners with unequal values in both
orders, ties, a missing and a nan figure; the deck's meas lines against the waveform (just inside and
past 2 ps, a failed meas where the waveform crosses, a missing line, a stray failed meas); missing,
garbled, short and column-swapped waveform files and one without a CLK edge, which fail; the keeper
removal and the stack lengthening on extracted-style netlists (one device changed; none or two
refused); the second simulation's integral, stepped discharge and turning level by hand; lost storage
in the sweep; corners and the read_access limit read from signoff/rf16x16.limits.toml.
