# mb_rf16x16 laid out whole (issue 10)

The register file as one block (architecture, section 3): motif_bank/cells/rf16x16.py (ports and
schematic, the template motif_bank/netlist/templates/mb_rf16x16.spice.j2 with every cell's own
subcircuit) and motif_bank/cells/rf16x16_layout.py (the layout, one GDS). Its test is
tests/test_rf16x16.py; the router that joins its cells is motif_bank/primitives/router.py
(tests/test_router.py).

## Ports and timing

Ports in the order of architecture section 3; every input is sampled at CLK's rising edge.

| Port | Direction | What |
|---|---|---|
| VDD, VSS | supply | 1.8 V, 1.62 to 1.98 V |
| CLK | in | the clock: period 10 ns or longer, 50 % duty, any longer high or low phase |
| WEN, WA[3:0], WD[15:0] | in | write enable, address, data: word WA takes WD in the cycle |
| REN, RA[3:0] | in | read enable, address: RD shows word RA from read access after the edge |
| RD[15:0] | out | read data, held until rd_hold after the next edge; held through a cycle with REN low |

The interface, the same in every bench (set-up and hold counted between vdd/2 crossings):

| Figure | Value |
|---|---|
| set-up of every input to CLK rising | 1.0 ns |
| hold of every input after CLK rising | 0.3 ns |
| input transitions, 10 to 90 % | 0.2 ns |
| load on each RD bit | 20 fF |
| read access, CLK to the last RD bit | 2.5017 ns at ss_1v62_m20, the worst of 21 corners (limit 3 ns; doc/access.md) |
| rd_hold, the next edge to the first RD bit leaving its word | 0.4432 ns at ff_1v98_m20, the least (doc/cycle.md) |
| CLK pin capacitance, rising / falling edge | 205 / 188 fF at tt, 199 / 183 fF at ss_1v62_m20 |
| CLK transition at the pin, 10 to 90 % | 1.0 ns at most |

The pin capacitance is the charge that an ideal CLK source delivers from the start of its 0.25 ns ramp
until 0.5 ns after its end, with every input held low, over vdd: `python3 benches/char/clk_pin.py RUN
OUT` on signoff's access runs at tt and ss_1v62_m20 of the latch mend (8551325), 113 and 115 CPU-s. Of
the 205 fF at tt, 108 fF is the extracted wiring of the CLK net; its 92 gates, 26.2 um of nfet and
36.7 um of pfet at L = 0.15 um, make about 80 fF of gate area at 8.3 fF/um2 and some 30 fF of overlap:
218 fF by hand, 6 % over the simulated figure. The latch mend added 20 fF (the same script on the
extraction of 67da7ce: 184 and 171 fF at tt).

At a CLK transition of 1.0 ns from 10 to 90 % at the pin, an ideal ramp, the cycle bench gives
errors = 0 and the access bench read_ns at most 2.5730 ns, both at all 21 corners (`signoff sim
CONFIG cycle` and `access`, CONFIG a scratch configuration of the two benches' decks with only CLK's
source changed, on 8551325's layout; 5,724 and 2,644 s user). The kit's clock buffers into this pin at
ss_1v62_m20, the corner of the slowest edges (the cycle deck with the buffer changed, `signoff sim`
with signoff's extraction of the buffer):

| Buffer | CLK transition at the pin, ss_1v62_m20 | cycle errors there |
|---|---|---|
| sky130_fd_sc_hd__clkbuf_16 | 0.356 ns (the signoff benches' source) | 0 |
| sky130_fd_sc_hd__clkbuf_8 | 0.670 ns | 0 |
| sky130_fd_sc_hd__clkbuf_4 | 1.249 ns | 40 bits: writes lost (the deck's clock 33 ps off its edges) |

So sky130_fd_sc_hd__clkbuf_8 or a stronger buffer next to the pin keeps CLK within 1.0 ns at every
corner. At tt sky130_fd_sc_hd__clkbuf_4 gives 0.825 ns and errors = 0. A slower edge than 1.0 ns was
not run at every corner; at 1.25 ns (clkbuf_4) the write flip-flops lose data at ss_1v62_m20.

## What it holds

| Part | Cells |
|---|---|
| array | mb_array16x16 (256 mb_bit8t, tap straps before columns 0, 6, 12 and after 15) |
| write port | 21 mb_dff (WEN, WA[3:0], WD[15:0]), mb_dec4x16, 8 mb_wwldrv2 (WWL = decode(WA_q) & WEN_q & PHL), 16 mb_wrdrv |
| clock | mb_clkd: CLKD and PHL = !CLK & !CLKD, for the write word lines |
| read port | 5 mb_latch (REN, RA[3:0]), mb_dec4x16, 8 mb_wldrv2 (RWL = decode(RA_l) & REN_l & CLK), mb_rdctl (PHLB, RE, REB), 16 mb_rbl, 16 mb_rdlat |
| ring | p+ ring to VSS inside an n-well ring to VDD, around everything |

mb_wwldrv2 is mb_wldrv2's circuit and lanes with its outputs leaving at the WWL heights of the two rows
it drives (mb_wldrv2's leave at the RWL heights), so that both driver columns bridge to the array on
met1 without a jog.

mb_latch, the RA and REN latch, makes its own enables from CLK and CLKD: phl = !(CLK | CLKD) and
phlb = !phl, one and two gates after CLK, with no wire across the macro between (findings R3 and H1).
Its input is a clocked inverter D -> m (pull-up through pfets on D and phlb, pull-down through nfets on
phl and D, two fingers each), its feedback a clocked inverter Q -> m on the same enables, and an
inverter m -> Q drives the decoder or the word-line gates. CLK and CLKD run through the cell on tracks
of their own, so the five abutted latches share them and the router reaches each line once.

## Floorplan

In the array's coordinates (the array at x 0..71.4, y 0..39.28), then moved so that the macro's lower
left corner is at the origin (the module's docstring has the whole of it):

- word-line drivers in two columns of eight pairs beside the array, 1.4 um away (nwell.2a), their word
  lines bridged on met1: WWL at the left, RWL at the right (mirrored in X);
- above the array, pitch-matched to its columns: mb_rbl, mb_rdlat (mirrored in Y), the read decoder,
  mb_clkd with mb_rdctl, and the five latches, abutted;
- below: a 0.5 um channel, two strips of mb_wrdrv (even and odd columns), three strips of mb_dff and
  the write decoder;
- strips abut in Y and share rails; every met1 rail runs out to two met3 supply spines a side (VDD
  inner, VSS outer); the array's VDD comes down its strap columns on met2 to the channel's rail; VSS
  rails go on to the p+ ring, met3 fingers join the VDD spines to the n-well ring;
- every signal between cells is routed on met3 (vertical) and met4 (horizontal); the ports are met3
  stubs at the top and bottom edges, labelled there in architecture section 3's order, VDD and VSS
  labelled on their spines.

## Sign-off figures (signoff/rf16x16.toml)

`signoff run signoff/rf16x16.toml -j 6` on the working tree of the latch mend before its commit: drc,
lvs and pex pass for every cell. mb_rf16x16: 3,458 devices and 45 ports match; 3,445 fF of wiring
extracted; area 14,330 um2 (119.7 x 119.72 um), the stretch row macro_area's figure. mb_latch is 10.37
x 7.71 um.

The own checks (`make check`, motif_bank/checks) run on mb_rf16x16's GDS in every `make`, `make test`
and CI run: the ring check finds both rings closed in tap and met1, contacted beside every edge and
tied (p_ring to VSS, n_ring to VDD); the strap check finds the array's 64 strap pieces (four strap
columns x 16 rows), declared again in the macro, drawn and tied.

## Area split

From build/gds/mb_rf16x16.gds: each instance's boundary, summed by part; the ring is the macro's box less
the box the p+ ring is drawn around; the rest lies inside the ring between the cells (supply spines,
the gaps beside the array, the routing channel, fillers).

| Part | um2 | share |
|---|---|---|
| array (its boundary, 71.4 x 39.28) | 2,804.6 | 19.6 % |
| write port (flip-flops, decoder, WWL drivers, write drivers) | 2,941.0 | 20.5 % |
| read port (latches, decoder, RWL drivers, mb_rdctl, mb_rbl, mb_rdlat) | 2,351.0 | 16.4 % |
| clock (mb_clkd) | 47.9 | 0.3 % |
| guard rings (p+ and n-well, 4.8 um a side) | 2,206.3 | 15.4 % |
| inside the ring, outside the cells (spines, gaps, channel) | 3,979.7 | 27.8 % |
| macro | 14,330.5 | 100 % |

signoff prints 2,821.0 um2 for mb_array16x16 on its own: its drawn extent, which reaches 0.2 um past
the boundary at the edge contacts.

## Cost (architecture, section 8; design review B1, B2, R4)

All on this machine (8 cores, 23 GB), /usr/bin/time -v of the whole command (signoff, ngspice, the
post), on the working tree of this issue before its commit:

| Run | Wall | CPU (user) | Peak memory |
|---|---|---|---|
| one extracted transient, access at tt: `signoff sim CONFIG access --corner tt -j 1`, alone on the machine | 1 min 57 s | 113 s | 3.07 GB |
| access at 21 corners: `signoff sim CONFIG access -j 5` | 8 min 25 s | 2,094 s (34.9 min) | 3.07 GB a run |
| leakage at tt: `signoff sim CONFIG leakage --corner tt -j 1` | 3 min 14 s | 190 s | 3.08 GB |
| fault long_read_stack, one corner (ss_1v62_85, patched copy) | 1 min 33 s | 90 s | 3.07 GB |

The one transient is 66 ns of the access deck with KLU and parasitics "c": 1.95 min against the 2-minute
budget, with 3 s to spare. The fault re-ran the access row at all 21 corners, about the access run's
35 CPU-min again; since f4674d6 its command runs ss_1v62_85 alone (doc/access.md), and the CI figures
of that commit are in doc/verification.md.

The cycle bench (doc/cycle.md), the pattern bench (doc/pattern.md), the workload
(doc/controller.md) and the march bench (doc/march.md) followed; what the whole sign-off costs with them, against the budget of
architecture section 8, is in doc/verification.md.

CI, whole: `bash .ci/run` on a clean clone of 0b7c944 with ../shared beside it and an empty HOME, on
this machine alone (W = 6 workers): 25 min 54 s wall, 4,667 CPU-s user and 160 s system
(/usr/bin/time -v of .ci/run): pytest 5 min 24 s (579 tests), signoff's spec check of
signoff/rf16x16.toml 525 s, its faults check 666 s (the 21 faulted access runs), both signoff runs
SIGNOFF OPEN with only pending rows open. That is within the 30-minute aim of architecture section 8,
with 4 min to spare.
