# Array leakage: the bench and its hand sum

Spec row `array_leakage`: figure `leakage.array_ua`, at most 1 uA, at tt, 1.8 V, 27 C only
(architecture, section 2, Array leakage: the whole macro's standby supply current, clock stopped
low, no port enabled, checkerboard stored; it bounds the array's own leakage from above).

## The bench, benches/leakage.sp

- mb_rf16x16 as `xdut`, fed from `{vdd}`; each RD bit loaded with 20 fF; every input from an ideal
  source at a rail.
- The checkerboard (cell (r, c) stores Q = (r + c) mod 2: even rows 0xAAAA, odd rows 0x5555) is
  written through the write port, as the access bench writes its words (architecture, section 7):
  18 clock edges at a 10 ns period, inputs held from 2.5 ns before to 7.5 ns after each edge.
  Edges 0-7 write the even rows, edge 8 is idle (WEN low, data held), edges 9-16 write the odd
  rows, edge 17 is idle for the write port and reads row 0 (REN high, RA = 0), so that no RD latch
  keeps the undefined state of the first operating point. The rows are grouped by word so that no
  bit line moves while a written row's WWL falls: the content does not depend on that race (the
  cycle bench judges it, design review R5) nor on the time step.
- Then CLK stays low and WEN = REN = 0, WA = 15, WD = 0x5555, RA = 0 (all at rails) until 10 us.
  The figure is the current out of the VDD source at 10 us.
- Checks, each of which ends the run with exit 1 and prints no figure: every Q and QB within 10 %
  of vdd of its checkerboard rail; every RD bit within 10 % of vdd of row 0's word; the current at
  5 us and at 10 us both positive and finite, and within 1 % of the later one of each other
  (settled). A run that stops with no figure fails the row.
- Options: `gmin=1e-16` (ngspice's default 1e-12 S across every junction passes 1.8 pA at 1.8 V,
  more than an off nfet leaks here, and there are thousands of junctions), `abstol=1e-15`, and
  Gear integration. The settle runs with no maximum step (steps of microseconds), and the
  trapezoidal rule rings at such steps: at tt on the schematic it gave -0.021 uA at 5 us and
  -0.44 uA at 10 us, with all 256 bits right. Gear gave 0.0728711 and 0.072843 uA.
- Tests (tests/test_leakage.py) run the deck on stand-ins of the macro whose current and storage
  nets are known (tests/cases/leakage_stand_in.py): settle 0.99 % and 1.01 % in both directions,
  +1 pA and -1 pA, storage and RD at 0.905/0.895 and 0.095/0.105 of vdd, a flipped bit, a netlist
  without the array, a garbled netlist, a missing one.

## Runs

The two schematic runs were made with the RA and REN latch before the mend of design review H1, whose
standby leakage the hand sum puts 0.02 nA higher.

| Run | Netlist | Corner | array_ua | Settle (5 us, 10 us) | CPU | Wall | Peak memory |
|---|---|---|---|---|---|---|---|
| `signoff sim DEV leakage --corner tt --schematic -j 1` (DEV: a scratch configuration on the schematic, as in doc/access.md) | schematic | tt, 1.8 V, 27 C | 0.072843 uA (row met on the schematic) | 0.0728711, 0.072843 uA | 97 s | 98 s | 2.78 GB |
| benches/run_deck.py | schematic | ff_1v98_85 (information) | 12.4024 uA | 12.4024, 12.4024 uA | 105 s | 105 s | 2.79 GB |
| `signoff run signoff/rf16x16.toml -j 6` (the working tree of the latch mend before its commit, six runs at once) | signoff's pex of the laid-out macro | tt, 1.8 V, 27 C | 0.0729526 uA (row met) | not saved | not taken | 290 s | not taken |

The row is judged at tt only; at the hot fast corner the macro leaks 12.4 uA, which the
specification does not bound. On the extraction the deck's own checks held (all 256 bits of the
checkerboard and row 0's word on RD within 10 % of their rails: "0 wrong bits"). The extracted
figure lies 0.22 % (0.16 nA) above the hand sum, which counts the schematic's devices; the extracted
devices carry drain and source areas, and so junction currents, that the schematic's (ad = as = 0)
lack. No mismatch draw was run.

## The hand sum, benches/leakage_hand.py

The state at the end of the settle: CLK = CLKD = 0, PHL = 1, PHLB = 0; WEN_q = 0, WA_q = 15,
WD_q = 0x5555 (so WBL = 1 in the even columns and 0 in the odd ones); REN_l = 0, RA_l = 0;
RE = 0, REB = 1; every RBL precharged high, SB = 0; RD = 0xAAAA. For each cell, by hand, the
devices that are off with vdd across them, in three arrangements:

- single: off, drain at the far rail;
- pass: off, but its drain reaches the far rail through a device of its own type that is on and
  passes the wrong level (a pfet passing 0, an nfet passing vdd), so that it sees vdd less a
  threshold (1.43 V for the pfets);
- stack2, stack3: off devices in series.

One ngspice run at the corner measures one device (or pair, or stack) of each kind alone: gate and
body at the source's rail, the drain at the other rail, the widths and lengths of the cells
(L = 0.15 but for the delay devices of mb_clkd and mb_wrdrv, at their own L). Off current at tt,
1.8 V, 27 C:

| kind | W um | L um | arrangement | pA | pA/um |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | single | 0.045 | 0.108 |
| nfet_01v8 | 0.55 | 0.15 | single | 0.096 | 0.175 |
| nfet_01v8 | 0.65 | 0.15 | single | 0.141 | 0.217 |
| nfet_01v8 | 0.65 | 0.5 | single | 0.087 | 0.134 |
| nfet_01v8 | 0.65 | 0.8 | single | 0.067 | 0.104 |
| nfet_01v8 | 0.42 | 0.15 | pass | 0.056 | 0.134 |
| nfet_01v8 | 0.65 | 0.15 | pass | 0.130 | 0.199 |
| nfet_01v8 | 0.42 | 0.15 | stack2 | 0.023 | 0.055 |
| nfet_01v8 | 0.42 | 0.15 | stack3 | 0.023 | 0.055 |
| nfet_01v8 | 0.65 | 0.15 | stack2 | 0.034 | 0.053 |
| pfet_01v8 | 0.42 | 0.15 | single | 14.524 | 34.580 |
| pfet_01v8 | 0.84 | 0.15 | single | 239.892 | 285.586 |
| pfet_01v8 | 1.0 | 0.15 | single | 318.117 | 318.117 |
| pfet_01v8 | 1.0 | 0.5 | single | 0.564 | 0.564 |
| pfet_01v8 | 1.0 | 0.8 | single | 0.260 | 0.260 |
| pfet_01v8 | 1.0 | 0.15 | pass | 135.778 | 135.778 |
| pfet_01v8 | 1.0 | 0.15 | stack2 | 4.537 | 4.537 |

The kit's pfet leaks about 9 times more per um at W = 1.0 than at W = 0.42 (its models are binned
by width), so the logic pfets of W = 1.0 dominate.

Counts (instances x devices each) and currents at tt:

| cell, state | instances | devices | kind | each | nA |
|---|---|---|---|---|---|
| mb_bit8t, Q = 1 | 128 | PD1 | nfet 0.55 single | 1 | 0.012 |
| mb_bit8t, Q = 1 | 128 | PU2 | pfet 0.42 single | 1 | 1.859 |
| mb_bit8t, Q = 0 | 128 | PD2 | nfet 0.55 single | 1 | 0.012 |
| mb_bit8t, Q = 0 | 128 | PU1 | pfet 0.42 single | 1 | 1.859 |
| mb_bit8t, Q != WBL | 128 | PG1, PG2 | nfet 0.42 single | 2 | 0.012 |
| mb_bit8t, Q = 0 | 128 | RD2 (RBL high, RWL low) | nfet 0.42 single | 1 | 0.006 |
| mb_bit8t, Q = 1 | 128 | RD2-RD1 | nfet 0.42 stack2 | 1 | 0.003 |
| mb_dff, D = Q = 1 (WA, even WD) | 12 | CK1N, QN x3 | nfet 0.65 single | 4 | 0.007 |
| mb_dff, D = Q = 1 | 12 | CK2P, M1P | pfet 1.0 single | 2 | 7.635 |
| mb_dff, D = Q = 1 | 12 | FB2P1 (through FB2P2 to s = 0) | pfet 1.0 pass | 1 | 1.629 |
| mb_dff, D = Q = 1 | 12 | FB1N2-FB1N1 | nfet 0.65 stack2 | 1 | 0.000 |
| mb_dff, D = Q = 0 (WEN, odd WD) | 9 | CK1N, M1N | nfet 0.65 single | 2 | 0.003 |
| mb_dff, D = Q = 0 | 9 | FB2N1 (through FB2N2 to s = 1) | nfet 0.65 pass | 1 | 0.001 |
| mb_dff, D = Q = 0 | 9 | CK2P, QP x3 | pfet 1.0 single | 4 | 11.452 |
| mb_dff, D = Q = 0 | 9 | FB1P1-FB1P2 | pfet 1.0 stack2 | 1 | 0.041 |
| mb_wrdrv, D = 1 | 8 | H2N | nfet 0.65/0.8 single | 1 | 0.001 |
| mb_wrdrv, D = 1 | 8 | H1P | pfet 1.0/0.8 single | 1 | 0.002 |
| mb_wrdrv, D = 1 | 8 | BLN x2 | nfet 0.65 single | 2 | 0.002 |
| mb_wrdrv, D = 1 | 8 | INP, BBP x2 | pfet 1.0 single | 3 | 7.635 |
| mb_wrdrv, D = 0 | 8 | H1N | nfet 0.65/0.8 single | 1 | 0.001 |
| mb_wrdrv, D = 0 | 8 | H2P | pfet 1.0/0.8 single | 1 | 0.002 |
| mb_wrdrv, D = 0 | 8 | INN, BBN x2 | nfet 0.65 single | 3 | 0.003 |
| mb_wrdrv, D = 0 | 8 | BLP x2 | pfet 1.0 single | 2 | 5.090 |
| mb_dec4x16, A = 15 (write) | 1 | P03N1-2, P13N1-2, O15N, G12N1-G14N1 | nfet 0.65 single | 8 | 0.001 |
| mb_dec4x16, A = 15 | 1 | G3N2, G7N2, G11N2 (through N1 to decb = 1) | nfet 0.65 pass | 3 | 0.000 |
| mb_dec4x16, A = 15 | 1 | IA0P-IA3P, P02P2, P12P2, G15P1-2, O0P-O14P | pfet 1.0 single | 23 | 7.317 |
| mb_dec4x16, A = 15 | 1 | P01P1, P11P1 (through P2 to p = 0) | pfet 1.0 pass | 2 | 0.272 |
| mb_dec4x16, A = 15 | 1 | NAND of the 9 unselected words | nfet 0.65 stack2 | 9 | 0.000 |
| mb_dec4x16, A = 15 | 1 | P00P1-2, P10P1-2 | pfet 1.0 stack2 | 2 | 0.009 |
| mb_dec4x16, A = 0 (read) | 1 | IA0N-IA3N, P00N1-2, P10N1-2, O0N, G1N1-G3N1 | nfet 0.65 single | 12 | 0.002 |
| mb_dec4x16, A = 0 | 1 | G4N2, G8N2, G12N2 (through N1 to decb = 1) | nfet 0.65 pass | 3 | 0.000 |
| mb_dec4x16, A = 0 | 1 | P01P2, P11P2, G0P1-2, O1P-O15P | pfet 1.0 single | 19 | 6.044 |
| mb_dec4x16, A = 0 | 1 | P02P1, P12P1 (through P2 to p = 0) | pfet 1.0 pass | 2 | 0.272 |
| mb_dec4x16, A = 0 | 1 | NAND of the 9 unselected words | nfet 0.65 stack2 | 9 | 0.000 |
| mb_dec4x16, A = 0 | 1 | P03P1-2, P13P1-2 | pfet 1.0 stack2 | 2 | 0.009 |
| mb_wwldrv2 (WEN_q = 0, PHL = 1) | 8 | DR0P x3, DR1P x3 | pfet 0.42 single | 6 | 0.697 |
| mb_wwldrv2, driver of row 15 | 1 | NA1N2 (through NA1N3 to wlb = 1) | nfet 0.42 pass | 1 | 0.000 |
| mb_wwldrv2, other 15 drivers | 15 | NAN2-NAN1 | nfet 0.42 stack2 | 1 | 0.000 |
| mb_wldrv2 (REN_l = 0, CLK = 0) | 8 | DR0P x3, DR1P x3 | pfet 0.42 single | 6 | 0.697 |
| mb_wldrv2, driver of row 0 | 1 | NA0N3-NA0N2 | nfet 0.42 stack2 | 1 | 0.000 |
| mb_wldrv2, other 15 drivers | 15 | NAN3-NAN2-NAN1 | nfet 0.42 stack3 | 1 | 0.000 |
| mb_latch, D = 0, CLK = CLKD = 0 | 5 | NRN1, NRN2 | nfet 0.65 single | 2 | 0.001 |
| mb_latch, D = 0, CLK = CLKD = 0 | 5 | IN1 x2 (through IN2 to m = 1) | nfet 0.65 pass | 2 | 0.001 |
| mb_latch, D = 0, CLK = CLKD = 0 | 5 | PBP, QP x2 | pfet 1.0 single | 3 | 4.772 |
| mb_latch, D = 0, CLK = CLKD = 0 | 5 | FN2-FN1 | nfet 0.65 stack2 | 1 | 0.000 |
| mb_clkd, CLK = 0 | 1 | D1N, D3N | nfet 0.65/0.5 single | 2 | 0.000 |
| mb_clkd, CLK = 0 | 1 | D2P, D4P | pfet 1.0/0.5 single | 2 | 0.001 |
| mb_clkd, CLK = 0 | 1 | NRN1, NRN2, B2N x3 | nfet 0.65 single | 5 | 0.001 |
| mb_clkd, CLK = 0 | 1 | B1P | pfet 1.0 single | 1 | 0.318 |
| mb_rdctl, CLK = REN_L = 0 | 1 | NRN1, NRN2, RBN x4 | nfet 0.65 single | 6 | 0.001 |
| mb_rdctl, CLK = REN_L = 0 | 1 | PBP x4, REP x4 | pfet 1.0 single | 8 | 2.545 |
| mb_rdctl, CLK = REN_L = 0 | 1 | NAN1-NAN2 | nfet 0.65 stack2 | 1 | 0.000 |
| mb_rbl, RBL = 1, SB = 0 | 16 | SNP | pfet 0.84 single | 1 | 3.838 |
| mb_rdlat, RD = 0 | 8 | TGN | nfet 0.65 single | 1 | 0.001 |
| mb_rdlat, RD = 0 | 8 | FBN1 (through FBN2 to m = 1) | nfet 0.65 pass | 1 | 0.001 |
| mb_rdlat, RD = 0 | 8 | TGP, DRP x2 | pfet 1.0 single | 3 | 7.635 |
| mb_rdlat, RD = 1 | 8 | DRN x2 | nfet 0.65 single | 2 | 0.002 |
| mb_rdlat, RD = 1 | 8 | FBP1 (through FBP2 to m = 0) | pfet 1.0 pass | 1 | 1.086 |

By cell: mb_dff 20.8 nA (28.5 %), mb_dec4x16 (both) 13.9 (19.1 %), mb_wrdrv 12.7 (17.5 %),
mb_rdlat 8.7 (12.0 %), mb_latch 4.8 (6.6 %), mb_rbl 3.8 (5.3 %), the 256 bitcells 3.8 (5.2 %),
mb_rdctl 2.5, the word-line drivers 1.4, mb_clkd 0.3. The pfets of W = 1.0, L = 0.15 carry 88 %;
all nfets together 0.075 nA. The array's own leakage is about 3.8 nA of the 72.8.

## Comparison

| Corner | Hand sum | Bench | bench / hand |
|---|---|---|---|
| tt, extracted macro | 0.0727924 uA (single 0.0694654, pass 0.003263, stacks 0.0000639) | 0.0729526 uA | 1.0022 |
| tt, schematic, the latch before the mend | 0.0728136 uA | 0.072843 uA | 1.0004 |
| ff_1v98_85 (information), schematic, the latch before the mend | 12.4037 uA | 12.4024 uA | 0.9999 |

`python3 benches/leakage_hand.py --bench-ua X` exits 1 unless the bench lies within a factor
1.1 of the hand sum, either way (AGREE): a figure off by 2 fails. The test
`test_bench_on_the_schematic_agrees_with_the_hand_sum_at_tt` runs both at tt on the schematic
rendered from the template.

The first count put every off device at the full vdd and gave 0.07719 uA, 6 % above the bench. A
classification of every device of the schematic by its node voltages at the end of the bench
(a scratch script on the run's saved nets, not kept) found the 24 pfets that the table now calls
pass (the slave feedback of the 12 flip-flops that hold 1, the RD latch feedback of the 8 columns
that read 1, two predecoder pfets in each decoder): their drains sit at 0.366 V, so they see
1.43 V, and DIBL cuts their current from 318 to 136 pA; 24 x 182 pA = 4.4 nA, the whole
difference. What the sum still leaves out is small: the junctions of devices whose two ends sit at
one rail (a pfet 1.0/0.15 with drain and source at 0 leaks 2.7 pA into its well; the nfets less),
the current of the few stacks that return into an input source instead of VSS, and gate
leakage, which the kit's models leave out (igcmod = igbmod = 0).

The design review estimated about 30 nA for the macro from 1.8 pA an nfet and 16 pA a pfet at tt.
The pfet figure matches the 0.42 um pfet here (14.5 pA); the 1.0 um logic pfets leak 318 pA each,
and there are 214 of them off in this state. The review's 1.8 pA an nfet equals ngspice's default
gmin (1e-12 S) times 1.8 V; with gmin = 1e-16 an off nfet of these widths leaks 0.05 to 0.14 pA.
Either way the figure is 14 times under the 1 uA limit at tt.
