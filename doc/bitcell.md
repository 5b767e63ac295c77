# Bitcell mb_bit8t

The 8T bitcell mb_bit8t (architecture, section 4) is signed off by the benches snm, wtrip and
retention of signoff/rf16x16.toml on its extraction, as a row cell between tap cells mb_tap.

## Bitcell benches (snm, wtrip, retention on the extracted mb_bit8t)

From the CI run on 2f56779 (`bash .ci/run`, signoff 1.6c, extracted mb_bit8t, 21 corners):

| Row | Figure | Worst | Where |
|---|---|---|---|
| bitcell_area | mb_bit8t bounding box | 11.41 um2 (limit 12) | the rails, centred on the cell's edges, add 0.23 um to the 2.455 um row pitch; the cell's pitch area is 4.25 x 2.455 = 10.43 um2 |
| hold_snm | snm.hold_mv | 590.5 mV (limit 200) | sf_1v62_m20; 21 values from 590.5 to 808 |
| hold_snm_mc | snm.hold_mv, least of 40 | 641 mV (limit 200) | tt, sample 8; 40 values from 641 to 735.5 |
| write_trip | wtrip.trip_mv | 423.9 mV (limit 250) | fs_1v62_85; 21 values from 423.9 to 959.5 |
| retention_voltage (stretch) | retention.drv_mv | 440 mV (limit 700) | fs_1v62_85; 21 values from 70 to 440 |

CPU time of the bitcell benches in signoff, on 2f56779 with 6 workers: the spec check (all corners and
the 40 mismatch samples) 376 s user; `signoff sim` of each bench at the 21 corners: snm 77 s,
wtrip 21 s, retention 320 s (about 15 s a corner, within the 20 s of a bitcell DC bench). The whole CI
run on 2f56779 (8 cores; W = 6, printed with 21.0 GiB planned) took 2 min 34 s wall, its signoff spec
check 68 s.

## Hold SNM post at the rail corner

`signoff sim CONFIG snm --corner tt --samples 200 --seed 1222 -j 3` on 1b2abe0 (CONFIG: a scratch
configuration holding the cells and the snm bench of signoff/rf16x16.toml, `[spice] options = "klu"`;
extracted mb_bit8t) gives a value for each of the 200 samples: least 642.9 mV (sample 12220017), mean
700.9 mV, standard deviation 18.5 mV (from its spec/values.csv); the typical corner 717.1 mV. 60.7 s
wall, 149 s user and 20 s system on 3 workers (/usr/bin/time).

Before 1b2abe0 three samples (12220006, 12220164, 12220191) gave no value: the equilibrium at the
Q = 0 corner lay 0.84 to 0.93 uV beyond the sweep (the free node resolved to ngspice's vntol), so the
rotated gap at the end of the overlap, 1.19 to 1.32 uV (sqrt(2) times the stray; by hand 1.192 uV for
12220006, as computed), passed the 1 uV crossing tolerance and the lobe read as open. Both square
calculations now close a lobe at an end of the overlap where the equilibrium lies within NODE_V = 2 uV
of the sweep: the force's error I / G (under 1 mA into 1 kS; at most 0.30 mA over the 21 corners on
the schematic) plus the free node's vntol; sqrt(2) x NODE_V = 2.83 uV on the rotated axis. A genuinely
open end (a monostable butterfly) still reads as open; the interior crossing tolerance (1 uV) and the
agreement between the two calculations (1 mV) are unchanged. Over the 200 samples the end gaps are at
most 1.32 uV, and the direct square search agrees with the printed figure within 0.28 uV in every lobe.
The three samples' curves (251 of 1001 points) and gaps of 1.9 and 2.1 uV at each end, in both lobe
orders, are cases of tests/test_snm.py. The retention steps (21 corners, schematic) have end gaps of
0.61 mV or more and are unchanged; the write trip has no tolerance that a uV can reach (its flip jumps
more than 2 V within one sweep step at five corners). One case is not covered: a lobe at the retention
voltage narrower than the 1 uV crossing tolerance would read as closed by neither calculation and
disagree with the retention deck's own search; the smallest lobe seen there is 62 uV.

## signoff run of mb_bit8t and mb_tap

`signoff run signoff/rf16x16.toml --only drc,lvs,pex,lef -v -j 2`, after `python3 -m motif_bank build`
(signoff 1.6c; 7.1 s wall). Its item lines:

```
PASS  lef          6 of 6 items passed, 2 s
        pass mb_bit8t/cover: 0 pieces of metal under no PIN or OBS
        pass mb_bit8t/pins: 11 pins
        pass mb_bit8t/size: 4.25 by 2.455 um
        pass mb_tap/cover: 0 pieces of metal under no PIN or OBS
        pass mb_tap/pins: 2 pins
        pass mb_tap/size: 0.5 by 2.455 um
PASS  pex          3 of 3 items passed, 2 s
        pass mb_bit8t: 5.391 fF and 0 resistors of wiring in build/signoff/rf16x16/netlists/mb_bit8t.spice
        pass mb_bit8t_2x2: 19.13 fF and 0 resistors of wiring in build/signoff/rf16x16/netlists/mb_bit8t_2x2.spice
        pass mb_tap: 0.223 fF and 0 resistors of wiring in build/signoff/rf16x16/netlists/mb_tap.spice
OPEN  lvs          5 of 6 items passed, 2 s
        pass mb_bit8t: 8 devices and 11 ports match
        pass mb_bit8t/port_order: as the configuration's ports
        pass mb_bit8t_2x2: 32 devices and 12 ports match
        pass mb_bit8t_2x2/port_order: as the configuration's ports
        fail mb_tap: the schematic holds no device [open: tool: ...]
        pass mb_tap/port_order: as the configuration's ports
PASS  drc          3 of 3 items passed, 6 s
        pass mb_bit8t: no violation
        pass mb_bit8t_2x2: no violation
        pass mb_tap: no violation
SIGNOFF PARTIAL rf16x16 (not signed off): 3 passed; open: lvs; not run: lock, spec, rebuilt, goals, faults
```

In this run's extraction of mb_bit8t every NMOS body is on VNB and every PMOS body on VPB.
mb_bit8t_2x2, the hand-placed sample of this run, is replaced by mb_bit8t_4x4 (Layout primitives,
doc/primitives.md), whose drc, lvs and pex pass in the CI run on 8b8a6f6.

## narrowed_pulldown sweep (L1)

    python3 benches/char/pulldown_sweep.py --jobs 2

benches/char/pulldown_sweep.py renders its own copy of mb_bit8t from
motif_bank/netlist/templates/mb_bit8t.spice.j2 with the pull-down widths as .params (wpd1 on XPD1,
which pulls Q down and is the one the fault narrows; wpd2 on XPD2; the other sizes from SIZES in
motif_bank/cells/bit8t.py) and runs benches/char/pulldown_sweep.sp once per case and corner: 25
ngspice 45 runs, one thread each, two at a time, 129 s wall, 245 s user CPU.

These are DC sweeps of the schematic, not of the extraction, with the kit's corner models and no
mismatch, at five of the 21 corners. Hold as in architecture, section 2: WWL = RWL = 0, bit lines
at vdd, VPB = vdd, VNB = 0. hold_mv is the side of the largest square in the smaller lobe, by
Seevinck's rotated axes drawn in the circuit (each copy of the cell holds Q - QB fixed, so both
curves are met at the same rotated abscissa; 1 mV steps). The driver computes it a second way, a
search of axis-aligned squares in the plain butterfly, and fails a run where the two differ by more
than 2 mV; in all 25 runs they agreed within 0.1 mV.

| Case | pd1 / pd2 (um) | Corner | hold_mv |
|---|---|---|---|
| design | 0.55 / 0.55 | sf_1v62_m20 | 590.5 |
| design | 0.55 / 0.55 | ss_1v62_m20 | 694.2 |
| design | 0.55 / 0.55 | tt_1v8_27 | 717.1 |
| design | 0.55 / 0.55 | fs_1v62_85 | 642.0 |
| design | 0.55 / 0.55 | ff_1v98_85 | 678.4 |
| fault narrowed_pulldown | 0.42 / 0.55 | sf_1v62_m20 | 587.5 |
| fault narrowed_pulldown | 0.42 / 0.55 | ss_1v62_m20 | 690.4 |
| fault narrowed_pulldown | 0.42 / 0.55 | tt_1v8_27 | 712.7 |
| fault narrowed_pulldown | 0.42 / 0.55 | fs_1v62_85 | 623.9 |
| fault narrowed_pulldown | 0.42 / 0.55 | ff_1v98_85 | 675.0 |
| review 1.0/1.0 | 1.0 / 1.0 | sf_1v62_m20 | 587.5 |
| review 1.0/1.0 | 1.0 / 1.0 | ss_1v62_m20 | 676.0 |
| review 1.0/1.0 | 1.0 / 1.0 | tt_1v8_27 | 701.7 |
| review 1.0/1.0 | 1.0 / 1.0 | fs_1v62_85 | 652.1 |
| review 1.0/1.0 | 1.0 / 1.0 | ff_1v98_85 | 694.7 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | sf_1v62_m20 | 586.8 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | ss_1v62_m20 | 670.7 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | tt_1v8_27 | 686.0 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | fs_1v62_85 | 602.7 |
| review 1.0 vs 0.42 | 0.42 / 1.0 | ff_1v98_85 | 661.9 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | sf_1v62_m20 | 523.5 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | ss_1v62_m20 | 593.4 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | tt_1v8_27 | 573.7 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | fs_1v62_85 | 510.0 |
| review 8.0 vs 0.42 | 0.42 / 8.0 | ff_1v98_85 | 508.8 |

Against the design review (finding L1) at sf_1v62_m20: 1.0/1.0 gives 587.5 mV (review: 587),
1.0 vs 0.42 gives 586.8 mV (587), 8.0 vs 0.42 gives 523.5 mV (524). At these five corners the fault
lowers hold SNM by at most 18 mV (fs_1v62_85: 642.0 to 623.9 mV) and leaves it at 587.5 mV or more;
the least figure of any case is 508.8 mV. None comes near the 200 mV limit, so spec:hold_snm can't
catch the fault here, as the review found. Not run: the other 16 corners, the extracted netlist,
mismatch samples.

