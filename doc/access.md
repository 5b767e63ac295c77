# Access bench (read_ns, energy_pj)

Signoff bench `access` of mb_rf16x16: benches/access.sp (the deck), benches/access_post.py (the figures,
from the waveform the deck writes), tests/test_access.py with tests/cases/access_cases.py (no simulation).
It gives the rows read_access (access.read_ns, at most 3 ns at every corner) and read_energy
(access.energy_pj, stretch) of signoff/rf16x16.limits.toml, as architecture section 2 defines them.

## The deck

The whole macro as xdut, fed from {vdd}, 20 fF on each RD bit. Every word is written through the write
port; the deck sets no storage net (.ic or .nodeset), so a layout fault can show (architecture, section 7).
The operating point at t = 0 gives whatever power-up content it finds; the sequence never measures a read
against it (architecture, section 3: content undefined until written).

Interface at its limits (architecture, section 3; second review, S5; design review, K3): CLK and every
input move in linear ramps of 0.25 ns (0.2 ns from 10 to 90 %), each centred on its vdd/2 crossing;
each input passes vdd/2 into its edge's value 1.0 ns before the edge at which CLK passes vdd/2 and out
of it 0.3 ns after, the inverse right outside on both sides (2.5 ns before the next edge it moves to the
inverse of that edge's value), so every input that matters changes at both limits of every edge.

| Edge (CLK rising through vdd/2) | High phase | Write port | Read port | Measured |
|---|---|---|---|---|
| 1: 2 ns | 2 to 7 ns | WORD = 0xA5C3 to row A = 5 | idle | |
| 2: 12 ns | 12 to 17 ns | ~WORD = 0x5A3C to row B = 10 | read row A | no: RD leaves its power-up content |
| 3: 22 ns | 22 to 32 ns | off (WEN low, WA, WD as edge 2) | read row B: ~WORD after WORD | read_after_read_ns |
| 4: 37 ns | 37 to 47 ns | off | idle (REN low, RA = 0) | energy: idle window 35 to 50 ns |
| 5: 52 ns | 52 to 62 ns | off | read row A: WORD after ~WORD | read_after_idle_ns; energy: read window 50 to 65 ns |

Rows 5 and 10 differ in every address bit, WORD and ~WORD in every data bit, and WORD has eight ones: every
RD bit changes in both measured reads, each bit once in each direction over the two. The measured high
phases are 10 ns (design review, L3). The deck saves only v(vdd), CLK, RD0..15 and the VDD source's
current (architecture, section 2), and runs 66 ns of transient with steps of at most 100 ps (the read
column bench's step; doc/read_column.md), with KLU.

## The figures (benches/access_post.py)

- read_after_read_ns, read_after_idle_ns: CLK rising through vdd/2 to the last RD bit's last crossing of
  vdd/2 in the high phase (crossings interpolated linearly, with read_column_calc.crossing). RD must show
  the word read before just before the edge, and every bit must cross towards the read word and end the
  high phase on it (its level where CLK falls through vdd/2). Otherwise the figure is the high phase's
  length (10 ns, a lower bound that fails the row) and the post prints why on an `access_post:` line:
  a stuck, slow or wrong read is a failed figure, never a good one and never a void run (design review,
  L3, R2).
- read_ns: the larger of the two (architecture, section 2).
- energy_pj: vdd x (charge the VDD source delivers over the read window - over the idle window), by the
  trapezoid rule on the written points. Both windows are 15 ns long and start 2 ns before their edge, so
  each holds its edge's set-up and hold moves and the move towards the next edge's value. WEN, WA, WD and
  CLK move alike in both; RA moves four bits at each limit and two towards the next value in each (RA = 0,
  5, 15 at edge 4, edge 5 and after); REN_l rises once in each. What differs is the read: RWL, the RBLs
  of the 0 bits and their precharge, SB, RE/REB, the RD latches and the RD bits that rise.
- also printed: q_idle_pc, q_read_pc and the last bit of each read.

A waveform that is missing, garbled, too short, with columns in another order, with a CLK that is not the
deck's (an edge more than 0.5 ns off), or an unsteady supply stops the post with exit 1; so does a read
window that takes no more charge than the idle one (no read happened). A crossing that falls in the one
written step that straddles CLK's fall counts as none (the window's length): it fails the row as the
crossing itself would.

## Runs on the schematic

`signoff sim DEV access --schematic --corner C -j 1`, where DEV is a scratch configuration (not kept) with
cells = ["mb_rf16x16"], schematic = "SCH/{cell}.spice" (SCH: a scratch folder holding a rendering of
motif_bank/cells/rf16x16.py made before its layout existed), [spice] options = "klu". One corner a run, one at a time.
Not the extraction: read_access is judged on signoff's pex netlist (the section after next).
These runs, the column bench's comparison and both hand checks of energy_pj below are of the deck
before the inputs were centred on their vdd/2 limits (design review, K3), and were not run again.

| Corner | read_ns | read_after_read_ns | read_after_idle_ns | energy_pj | q_read_pc | q_idle_pc | CPU s | wall s | peak memory |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4921 | 0.4921 | 0.4919 | 1.381 | 1.962 | 1.195 | 55.9 | 55.5 | 2.77 GB |
| ss_1v62_m20 | 0.7547 | 0.7547 | 0.7522 | 1.066 | 1.631 | 0.972 | 54.9 | 54.3 | 2.77 GB |
| ss_1v62_85 | 0.7654 | 0.7654 | 0.7653 | 1.108 | 1.719 | 1.035 | 56.9 | 56.3 | 2.77 GB |
| ff_1v98_m20 | 0.3394 | 0.3351 | 0.3394 | 1.681 | 2.274 | 1.425 | 58.9 | 58.2 | 2.77 GB |

CPU and wall time and peak memory are /usr/bin/time -v of the whole `signoff sim` (ngspice, the post,
signoff itself). Every read returned the right word; RD showed WORD before edge 3 and ~WORD before edge 5.
Worst: read_ns 0.7654 ns at ss_1v62_85. The other 17 corners and the mismatch draw were not run on the
schematic; the extraction's 21 corners follow below.

The same deck through benches/run_deck.py at tt (ngspice alone, the schematic included) gave the same
figures to the last digit, in 54.2 CPU-s and 2.78 GB.

At ff_1v98_m20 the read after the idle cycle is the slower one, at the other three the read after a read:
the max takes either. Energy follows vdd^2: 1.381 pJ x (1.62 / 1.8)^2 = 1.119 pJ against 1.066 and 1.108 at
1.62 V, and x (1.98 / 1.8)^2 = 1.671 pJ against 1.681 at 1.98 V.

A planted wrong read (a scratch copy of the schematic outside the repository, its first line marking it
as a deliberate test bug, with column 3's RD latch input tied to VSS so that RD3 stays 1; run_deck.py at
tt, 59 CPU-s) gave read_after_read_ns = read_after_idle_ns = read_ns = 10.0000, with the reasons printed
(RD showed A5CB, not A5C3, before edge 3; RD3 crossed in neither high phase) and exit 0: a failed figure,
not a void run.

## Second simulation: the read column bench (read_ns)

doc/read_column.md's bench reads one column of the same read port with its own deck and its own
figures. Run on the same schematic cells at tt (the subcircuits of SCH/mb_rf16x16.spice, one
file a cell: `python3 benches/char/read_column.py -j 1 --corner tt --netlists DIR`, 135 CPU-s, READ
COLUMN PASS):

| tt, schematic | column bench | access bench | difference |
|---|---|---|---|
| read of 0 after a read | read0_ns 0.498 | read_after_read_ns 0.492 (last bit RD0, a 0) | -6 ps (1.2 %) |
| read of 0 after idle | read0_idle_ns 0.498 | read_after_idle_ns 0.492 (last bit RD2, a 0) | -6 ps |
| read of 1 | read1_ns 0.356 | (not the last bit) | |

The two agree within 1.2 %; the column bench's deck adds 10 fF of wire on each of PHLB, RE and REB, which
the macro's schematic does not hold, and which makes its reads a little slower. A factor of 2 or a
swapped edge (timing from CLK falling, or the first crossing instead of the last) would not agree.

Against the column bench's figure on the extracted cells (read_ns 1.104 ns at tt, doc/read_column.md) the
schematic macro is 2.2 times faster. The column bench's split shows where: CLK to RWL 0.343 ns extracted
against 0.159 on the schematic, RWL to RBL 0.312 against 0.096, sense 0.244 against 0.111, SB to RD 0.180
against 0.132. The schematic's devices carry no drain and source areas (ad = as = 0 in the kit's
subcircuit by default), so no junction capacitance, and no wire: RBL is about 4.5 fF on the schematic
against 19 to 24 fF extracted, RWL about 9 fF against 16 gates and 16 cells of met1. The figure that
the row judges comes from the extracted macro: the column bench found 1.104 ns at tt and 2.084 ns at
ss_1v62_m20 on extracted cells, to which the macro adds its own wiring between cells (CLK, REN_l, RE/REB
across 16 columns), which neither bench has held yet.

## Hand check of energy_pj (tt, schematic)

A read of WORD (eight 0 bits, eight 1 bits) after the idle cycle, against the idle cycle. Each node that
the read charges from VDD once, C x vdd^2 at vdd = 1.8 V (vdd^2 = 3.24 V^2). Device capacitances from the
kit's tt models at 27 C, charge over a 0 to 1.8 V ramp (a scratch ngspice run of single devices): gate
1.26 fF/um (nfet, l 0.15), 1.10 fF/um (pfet, l 0.15), the keeper's gate (pfet 0.84/1.0) 4.09 fF; drain
overlap 0.40 fF/um (nfet), 0.23 fF/um (pfet), no junction (the schematic has no drain areas).

| Node | Capacitance | Times charged | Energy |
|---|---|---|---|
| RBL of the 8 columns reading 0 (precharged back) | 16 access drains 2.69 + precharge and keeper drains 0.39 + sense gates 1.45 = 4.5 fF | 8 | 117 fJ |
| SB of those columns (rises as RBL falls) | keeper gate 4.09 + sense drains 0.36 + RD latch gate s/d 0.49 = 4.9 fF | 8 | 128 fJ |
| RD latch node m of those columns (rises: RD falls) | latch gate drains 0.49 + RD driver gates 3.84 + feedback drains 0.49 = 4.8 fF | 8 | 125 fJ |
| RD of the 8 columns reading 1 (rises) | 20 fF load + driver drains 0.98 + feedback gates 1.92 = 22.9 fF | 8 | 594 fJ |
| RWL of row A | 16 access gates 8.43 + driver drains 0.79 = 9.2 fF | 1 | 30 fJ |
| the row driver's NAND3 output (falls, then charged back) | driver gates 2.98 + NAND drains 0.46 = 3.4 fF | 1 | 11 fJ |
| RE (mb_rdctl) | 16 x (latch nfet gate 0.82 + feedback pfet gate 1.10) + its driver's drains 1.96 + REB driver gates 7.68 = 40.4 fF | 1 | 131 fJ |
| REB (falls, then charged back) | 16 x (latch pfet gate 1.10 + feedback nfet gate 0.82) + its driver's drains 1.96 = 32.7 fF | 1 | 106 fJ |
| reb0, RE's NAND2 output (falls, then charged back) | RE driver gates 7.68 + NAND drains 0.6 = 8.3 fF | 1 | 27 fJ |
| decoder, RA and REN latches, write port, precharge clock PHLB | the same moves in both windows | | 0 |
| sum | | | 1.27 pJ |

The bench's 1.381 pJ is 9 % above the sum; the rest is short-circuit current (the sense inverters while
RBL falls over about 0.1 ns, the RD drivers) and the Miller part of the gate-drain overlaps, which the
sum leaves out. A factor of 2 (vdd^2 for vdd, both windows' charge, the read or idle window alone, a
sign) would not agree; nor would counting all 16 RD bits as rising (+0.59 pJ) or dropping the 20 fF loads
(-0.52 pJ).

On the extraction the RBL term becomes 8 x 19 to 24 fF x 3.24 V^2 = 0.49 to 0.62 pJ (doc/read_column.md's
RBL capacitance at tt), about 0.4 to 0.5 pJ more, and RE, REB, RWL, SB and RD gain their junctions and
wire (about 10 fF on each of RE and REB by the column bench's estimate, 0.065 pJ): expect about 1.9 to
2.1 pJ at tt. The check on the extraction follows below.

## Runs on the extraction (the figures the rows judge)

`signoff run signoff/rf16x16.toml -j 6` on the working tree of the latch mend (mb_latch with its own
enables, design review H1) before its commit, beside the figures of 6fb272e's layout and decks (the
latch before the mend, inputs through vdd/2 at the same limits):

| Corner | read_ns | before | read_after_idle_ns | before | energy_pj | before |
|---|---|---|---|---|---|---|
| tt | 1.1939 | 1.1887 | 1.1396 | 1.1356 | 2.8223 | 2.8241 |
| tt_1v62_m20 | 1.7875 | 1.7809 | 1.7023 | 1.689 | 2.3074 | 2.1897 |
| tt_1v62_85 | 1.6481 | 1.6361 | 1.5670 | 1.5537 | 2.2957 | 2.2833 |
| tt_1v98_m20 | 0.9822 | 0.9786 | 0.9292 | 0.9307 | 3.4305 | 3.3397 |
| tt_1v98_85 | 1.0258 | 1.0252 | 0.9835 | 0.9856 | 3.3658 | 3.487 |
| ss_1v62_m20 | 2.5017 | 2.4984 | 2.4687 | 2.453 | 2.3020 | 2.2566 |
| ss_1v62_85 | 2.3675 | 2.3473 | 2.3039 | 2.2743 | 2.3157 | 2.3476 |
| ss_1v98_m20 | 1.2785 | 1.2909 | 1.2174 | 1.2131 | 3.4509 | 3.3723 |
| ss_1v98_85 | 1.3703 | 1.3654 | 1.3016 | 1.2932 | 3.5112 | 3.5495 |
| ff_1v62_m20 | 1.2206 | 1.2379 | 1.1722 | 1.166 | 2.1964 | 2.2055 |
| ff_1v62_85 | 1.1232 | 1.1244 | 1.0762 | 1.0707 | 2.2208 | 2.2482 |
| ff_1v98_m20 | 0.7789 | 0.7761 | 0.7461 | 0.7536 | 3.2373 | 3.339 |
| ff_1v98_85 | 0.8154 | 0.818 | 0.7914 | 0.7912 | 3.4233 | 3.4843 |
| sf_1v62_m20 | 1.9514 | 1.9321 | 1.8437 | 1.812 | 2.2024 | 2.1766 |
| sf_1v62_85 | 1.6230 | 1.613 | 1.5275 | 1.5054 | 2.2379 | 2.2022 |
| sf_1v98_m20 | 0.9671 | 0.9667 | 0.9186 | 0.9203 | 3.3441 | 3.2658 |
| sf_1v98_85 | 0.9809 | 0.9813 | 0.9396 | 0.9381 | 3.6273 | 3.4294 |
| fs_1v62_m20 | 1.8183 | 1.8069 | 1.7370 | 1.7374 | 2.2740 | 2.2418 |
| fs_1v62_85 | 1.7872 | 1.7714 | 1.7095 | 1.711 | 2.3378 | 2.359 |
| fs_1v98_m20 | 1.0316 | 1.0299 | 0.9935 | 0.9933 | 3.4216 | 3.3665 |
| fs_1v98_85 | 1.1053 | 1.1057 | 1.0637 | 1.0641 | 3.5205 | 3.5333 |

read_access is met at all 21 corners: worst read_ns 2.5017 ns at ss_1v62_m20, a read after a read (was
2.4984 ns); the worst first read after an idle cycle is 2.4687 ns, also at ss_1v62_m20 (was 2.4530 ns).
The read after a read is the slower of the two at every corner. The mend moved read_ns by -17 to +20 ps
a corner (Read path, below). read_energy (stretch, no limit): 2.8223 pJ at tt, 2.20 to 3.63 pJ over the
corners.

Against the read column bench on the extracted read-port cells (doc/read_column.md, worst 2.084 ns at
ss_1v62_m20, tt 1.104 ns) the macro is 16 % slower at ss_1v62_m20 and 5 % at tt: the same corner is the
worst in both, and the macro adds its own wire between the cells (CLK, REN_l, RE and REB across 16
columns, the word lines from the drivers' columns), which the column bench holds only as 10 fF stand-ins.

## Read path

benches/char/read_path.py re-runs signoff's own access deck of one corner (the run folder that
`signoff sim` leaves) with the read path's inner nets saved, and splits each measured read from RA's
vdd/2 crossing, 1.0 ns before CLK: RA through the RA latches (mb_latch, open while CLK and CLKD are
low) and the read decoder to the row select settled (the new row's decoder output risen and the old
one's fallen through vdd/2); the select's margin to the later of CLK and REN_l rising, the enables of
the word-line NAND3; CLK to RWL; RWL to RBL through vdd/2 and RBL to RD for the slowest bit that reads
0. Runs on the access runs of the latch mend above (`python3 benches/char/read_path.py RUN OUT`), 126 and
149 CPU-s, beside the figures of 6fb272e's layout (the latch before the mend):

| Stage (ns) | ss_1v62_m20, after a read | after idle | tt, after a read | after idle | ss_1v62_m20 after a read, before |
|---|---|---|---|---|---|
| RA to RA_l (the latches) | 0.4067 | 0.4069 | 0.2760 | 0.2782 | 0.3284 |
| RA to row select settled | 1.6504 | 1.6102 | 1.0406 | 1.0214 | 1.6593 |
| select margin to CLK & REN_l | -0.6504 | -0.6102 | -0.0406 | -0.0214 | -0.6593 |
| CLK to RWL | 1.2526 | 1.2204 | 0.3801 | 0.3777 | 1.2522 |
| RWL to RBL (bit) | 0.4989 (RD8) | 0.4958 (RD9) | 0.3740 (RD8) | 0.3174 (RD9) | 0.4979 (RD8) |
| RBL to RD | 0.7502 | 0.7524 | 0.4398 | 0.4446 | 0.7482 |
| CLK to RD, that bit | 2.5017 | 2.4687 | 1.1939 | 1.1396 | 2.4984 |
| read_ns (access_post, same run) | 2.5017 | 2.4687 | 1.1939 | 1.1396 | 2.4984 |

The row select is not hidden in the set-up time: at ss_1v62_m20 the new row's decoder output rises
0.65 ns after CLK, and at tt 41 ps after it, so CLK to RWL is the decoder's rising output plus the
NAND3 and driver, not the clock path. The old row's output falls before CLK at both corners (0.26
and 0.47 ns before it), so no second word line rises. Of the 1.65 ns from RA, the latches take 0.41 ns
and the 4-to-16 decoder 1.24 ns: its output's rise is the lever (the predecoders of issues 18 and 19).
The mended latch passes RA 78 ps later than the one before (its input is a clocked inverter with two
devices in series each side, where the one before had a transmission gate), and drives the decoder so
that the select settles 9 ps sooner; read_ns moved by 3 ps. The slowest bit's stages add up to the read
figure that access_post prints for the same run, to the last digit.

## Mismatch draw on the extraction

At ss_1v62_m20, the corner of the slowest read, 40 samples as architecture section 3 asks of a change
to the read path: `signoff sim signoff/rf16x16.toml access --corner ss_1v62_m20 --samples 40 --seed
3102 -j 2` on the working tree of the latch mend before its commit, beside the workload's draw on four
other workers; 40 min 6 s wall, 4,614 s user (time of the whole command, the nominal run and
extraction included).

| Figure | Nominal | Mean of 40 | Sigma | Greatest | Mean + 6 sigma |
|---|---|---|---|---|---|
| read_ns | 2.5017 ns | 2.6303 ns | 0.0665 ns | 2.8073 ns (31020001) | 3.0292 ns |
| read_after_read_ns | 2.5017 ns | 2.6151 ns | 0.0696 ns | 2.8073 ns (31020001) | 3.0330 ns |
| read_after_idle_ns | 2.4687 ns | 2.5495 ns | 0.0670 ns | 2.7310 ns (31020036) | 2.9514 ns |
| energy_pj | 2.302 pJ | 2.3052 pJ | 0.0178 pJ | 2.3391 pJ (31020018) | |

Every sample read every word right: access_post noted nothing. Mean + 6 sigma of read_ns is 3.0292 ns,
29 ps over read_access's 3 ns; the draw is characterisation and gates nothing (architecture, section
3). A read of the largest of 16 bits is slower under mismatch than at the nominal corner, so the mean
lies 0.13 ns above the nominal read. The 12-sample draw of seed 2512 on the layout before the mend
gave mean + 6 sigma 3.0046 ns over the 11 samples that read every word; its twelfth, 25120007, read a
wrong word, as the RA and REN latches then let RA's next value through at the hold (design review,
H1).

The earlier draw, at tt on the deck before K3:
`signoff sim CONFIG access --samples 200 --seed 1010 -j 6` (the same scratch configuration, committed
layout of 0b7c944, the deck before K3): every one of the 200 tt samples (tt_sample_10100001 to 10100200) gave its figures,
no run voided and no `access_post:` reason printed (every read returned its word). read_ns: mean
1.202 ns, standard deviation 0.0285 ns, greatest 1.2920 ns (sample 10100106); energy_pj 2.686 to
2.823 pJ. The command ran the 21 corners again as well (the figures above, unchanged): 1 h 7 min 51 s
wall, 23,622 CPU-s user on 6 workers, 3.07 GB peak a run. No draw of the leakage bench was run (200
runs of 190 CPU-s each, about 106 min on 6 workers).

## Hand check of energy_pj on the extraction (tt)

The same nodes as the schematic's check above, each node's capacitance now from signoff's pex netlist of
the macro (build/signoff/NAME/netlists/mb_rf16x16.spice): its wiring, the sum of every extracted
capacitor with the node at one end (coupling counted whole); its gates, W x (2 C_ov + C_ox L) from the
device charges above (nfet C_ov 0.40 fF/um, C_ox 3.07 fF/um2; pfet 0.23 fF/um, 4.27 fF/um2); its
junctions, the extracted devices' ad, pd and the kit's tt cjs, cjsws, cjswgs (sky130_fd_pr__nfet_01v8__tt
and pfet_01v8__tt .pm3 files), each times its mean over a 0 to 1.8 V swing (nfet area 0.73, gate edge
0.63; pfet area 0.76, side 0.81, gate edge 0.67). Energy C x vdd^2, vdd^2 = 3.24 V^2.

| Node (charged once from VDD in the read, not in the idle cycle) | Nets | Wire fF | Gate fF | Junction fF | Sum fF | Energy |
|---|---|---|---|---|---|---|
| RBL of the 8 columns reading 0 (precharged back) | 8 | 94.8 | 11.6 | 31.8 | 138.3 | 448 fJ |
| SB of those columns | 8 | 24.4 | 31.8 | 13.5 | 69.6 | 226 fJ |
| RD latch node m of those columns | 8 | 24.1 | 30.7 | 10.2 | 65.0 | 211 fJ |
| RD of the 8 columns reading 1, with 8 x 20 fF load | 8 | 50.2 | 15.4 | 10.2 | 235.8 | 764 fJ |
| RWL5 | 1 | 21.8 | 8.5 | 1.3 | 31.5 | 102 fJ |
| row 5's NAND3 output in mb_wldrv2 (xrwl2_wlb1) | 1 | 2.9 | 3.0 | 0.9 | 6.8 | 22 fJ |
| RE | 1 | 52.3 | 38.4 | 2.5 | 93.2 | 302 fJ |
| REB | 1 | 53.1 | 30.7 | 2.5 | 86.3 | 280 fJ |
| reb0 (mb_rdctl) | 1 | 3.2 | 7.7 | 1.5 | 12.4 | 40 fJ |
| sum | | | | | | 2.394 pJ |

The bench's 2.7758 pJ at tt is 16 % above the sum (9 % on the schematic): what the sum leaves out is the
short-circuit current of the sense inverters and RD drivers, the Miller part of the overlaps, and the
internal nodes of the latches and NAND gates. A factor of 2 (4.79 or 1.20 pJ), vdd for vdd^2, or all 16
RD bits rising (+0.76 pJ) would not agree. The RBL term alone, C_RBL x vdd^2 x bits discharged with
C_RBL = 17.3 fF a column (138.3 / 8), is 0.448 pJ, 16 % of the read energy; the RD loads and the RE/REB
lines across 16 columns are the larger part.

The sums were made by a short scratch script over the pex netlist (not kept); each row's inputs are in
the table, so any row can be redone by hand.

## Fault long_read_stack on the extraction

tests/faults/long_read_stack.patch lengthens the read-stack QB device of the cell in row 10, column 0,
which the read after a read (edge 3) reads as a 0. Its length comes from a sweep on the extracted macro,
with the rule of the read column sweep (doc/read_column.md): steps of 0.02 um, the first length whose
read is over 3 ns at some corner. Each point: the patch with that length applied to a scratch copy of
the working tree of issue 10, built, extracted and run by `signoff sim CONFIG access --corner C -j 1`:

| Length | Corner | read_after_read_ns (reads the faulted cell's 0) | read_after_idle_ns | row |
|---|---|---|---|---|
| 0.92 um | ss_1v62_m20 | 2.8907 | 2.3233 | met |
| 0.92 um | ss_1v62_85 | 2.9902 | 2.155 | met |
| 0.94 um | ss_1v62_85 | 3.0082 | 2.155 | failed: the fault's length |
| 0.96 um | ss_1v62_85 | 3.0256 | 2.1549 | failed |

The read column sweep had found 0.92 um (3.007 ns at ss_1v62_85, lengthening row 5's device of one
column); in the macro the same length reads 10 ps under the limit, so a device of 0.92 um is no defect
of the macro that read_access should flag. Architecture section 7 asks that the length put read_ns over
3 ns at some corner: the patch uses 0.94 um. The fault's whole run, in `bash .ci/run` on a clean clone of 0b7c944 (signoff re-runs read_access at
all 21 corners on the patched copy; build/signoff/rf16x16/faults/long_read_stack/run/spec/access/CORNER/
post.log): "fail read_access: 3.0082 ns (at most 3) at ss_1v62_85; 21 values from 0.9532 to 3.0082, 1
outside", so the fault is caught. read_ns at each corner of the faulted run:

| Corner | read_ns | Corner | read_ns | Corner | read_ns |
|---|---|---|---|---|---|
| tt | 1.5056 | ss_1v98_m20 | 1.5747 | sf_1v62_m20 | 2.1519 |
| tt_1v62_m20 | 2.0108 | ss_1v98_85 | 1.8877 | sf_1v62_85 | 1.9581 |
| tt_1v62_85 | 2.0197 | ff_1v62_m20 | 1.3783 | sf_1v98_m20 | 1.1837 |
| tt_1v98_m20 | 1.2090 | ff_1v62_85 | 1.4537 | sf_1v98_85 | 1.3290 |
| tt_1v98_85 | 1.4082 | ff_1v98_m20 | 0.9532 | fs_1v62_m20 | 2.1013 |
| ss_1v62_m20 | 2.9032 | ff_1v98_85 | 1.1000 | fs_1v62_85 | 2.2658 |
| ss_1v62_85 | 3.0082 | | | fs_1v98_m20 | 1.2979 |
| | | | | fs_1v98_85 | 1.5431 |

The faulted read fails at one corner, by 8 ps: the fault is caught by the length the rule picks and no
more.

Since that run cost 21 access runs nearly in series (signoff gives a fault max(1, W / faults) workers),
the [[fault]] now names a command that simulates only that corner, `signoff sim signoff/rf16x16.toml
access --corner ss_1v62_85 -j 1`, and is caught where it prints "row read_access, missed"
(architecture, section 8): two runs, the command on a clean copy and on the patched one. Its first
trial (`signoff run signoff/rf16x16.toml --only faults -j 1` on the working tree of this change, with the
draw of doc/cycle.md running beside it): clean copy "row read_access, met: 2.2503 ns (at most 3) at
ss_1v62_85", patched copy "row read_access, missed: 3.0082 ns (at most 3) at ss_1v62_85". With the
inputs centred on their vdd/2 limits (design review, K3) the read at that corner is slower on both copies:
in `bash .ci/run` on a clean clone of 5e85f7d the clean copy printed "row read_access, met: 2.3473 ns (at
most 3) at ss_1v62_85" and the patched copy "row read_access, missed: 3.1056 ns (at most 3) at
ss_1v62_85". With the mended input latches (`signoff run signoff/rf16x16.toml -j 6` on the working tree
before its commit): clean 2.3675 ns, met; patched 3.1097 ns, missed. The patched read now stands 110 ps over the limit; a later change that speeds
it below 3 ns (a re-routed RBL, a stronger sense) leaves the fault uncaught, and the sweep is then
repeated with the same rule, not the limit moved.

## Time

On the extraction: one corner (tt, alone on the machine, `signoff sim CONFIG access --corner tt -j 1`)
took 1 min 57 s wall and 113 s CPU, 3.07 GB peak (/usr/bin/time -v of the whole command): within the
2-minute budget of one macro transient (architecture, section 8). The 21 corners on 5 workers: 8 min 25 s
wall, 2,094 CPU-s. On the decks of 6fb272e, `signoff sim signoff/rf16x16.toml access -j 6`:
9 min 23 s wall, 2,868 s user for the 21 corners, 137 s a run. On the schematic about 55 CPU-s a corner. doc/rf16x16.md puts these beside the other
benches' cost.
