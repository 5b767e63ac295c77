# Controller, model and workload harness

rtl/rf_ctrl.v is the controller of mb_rf16x16 (architecture, section 6), synthesizable Verilog-2005;
rtl/rf_model.v is the behavioural model of the macro with the contract of architecture section 3;
benches/workload.v is the harness of bench workload. Their tests are the Icarus benches of tests/rtl/
and tests/test_rtl.py, which pytest runs in `make test`.

## rf_ctrl

| Port | Dir | Width | What |
|---|---|---|---|
| clk, rst | in | 1 | clock; synchronous reset, active high |
| opt_wr, opt_ptr, opt_wa, opt_wd | in | 1, 1, 4, 16 | an optimiser write: through the ring pointer (opt_ptr) or to word opt_wa |
| opt_rd, opt_ra | in | 1, 4 | an archive read request, held until granted |
| ready | out | 1 | the default words are issued; optimiser requests wait until it is high |
| opt_rd_grant | out | 1 | the archive read goes out at this edge |
| arch_valid, arch_addr, arch_data | out | 1, 4, 16 | an archive word, for one cycle |
| knob | out | 16 | the live word: the last word-0 read |
| wen, wa, wd, ren, ra | out | 1, 4, 16, 1, 4 | to the macro's inputs |
| rd | in | 16 | from the macro's RD |

Every output to the macro is a register, issued at one rising edge and sampled by the macro at the
next; the RD of a read issued at edge k is taken at edge k + 2, the edge after the macro's read
(architecture, section 3: a consumer samples RD at the next edge).

- Reset: knob holds the default pattern's word 0. The 16 default words are then issued in 16 cycles
  (ready low). REN stays low until the edge after word 0's write, so no never-written word is read.
- Writes: one a cycle; opt_ptr takes the ring pointer (words 1 to 15, then 1 again), otherwise
  opt_wa names the word. Writing word 0 is the hot swap: the poll in the write's own cycle returns
  the old word (same-address read-during-write), the next poll the new one.
- Reads: word 0 in every cycle, unless an archive read is granted; a grant never follows a grant, so
  word 0 is read at least every second cycle. knob takes RD of every word-0 read.

Synthesis (Yosys `synth`, tests/test_rtl.py): 165 cells, 87 of them flip-flops, no latch.

## rf_model and the default pattern

rf_model samples every input at CLK's rising edge: a read returns the word before that edge's write,
RD holds while REN is low, and a word never written reads x; rd_known says whether RD holds a written
word, for Verilator, which has no x. tests/cases/default_pattern.hex holds word a = nibbles
{a, ~a, a, ~a}. rtl/pattern_vh.py turns it into build/cosim/default_pattern.vh (MB_PATTERN_0 to 15
and the function mb_pattern) before Icarus and Verilator build; a missing file, a line that is not 4
hex digits or a count other than 16 stops the build with the file and line named.

## Tests (Icarus)

| Bench | What it shows |
|---|---|
| tb_rf_model | power-up x, a never-written word reads x, read-during-write returns the old word, RD holds with REN low |
| tb_rf_ctrl | with rf_model as the macro: knob never x and always the last word-0 read, pattern word 0 from reset on; no read of a never-written word; a write requested during loading waits; the pattern loaded; the ring pointer covers 1 to 15 once and skips 0; a named write; the hot swap and its read-during-write; archive reads return the shadow word; a held request is granted every second cycle |
| tb_workload | the harness with rf_model as the macro: errors = 0, done, every archive word read after its last write, 16 loaded words read back, six hot swaps; with WA[0] and WA[1] swapped at the stand-in's input, errors > 0; with each stand-in below, errors > 0; with two equal pattern words, bad_pattern = 1 |

Five single-line changes to rf_ctrl (a grant without the back-to-back rule, REN high from reset, knob
not loaded, a ring pointer that reaches 0, no loader) each fail tb_rf_ctrl (a scratch run).

## Workload harness

benches/workload.v holds rf_ctrl, rf_model on the same inputs as the macro, and an optimiser. After
the 16 default words it makes 24 writes (architecture section 6's floor: a fixed count, at least 24)
whose data and address come from a 16-bit LFSR (seed ACE1): a quarter to word 0, a quarter to a named
word, half through the ring pointer, and besides every sixth write to word 0, so that the run holds
at least four hot swaps whatever the seed. Beside the writes it asks for archive reads; after the last
write it reads the words still unread. The harness steers the sequence from the macro's pins, never
from RD:

- A word holds its loaded word until it is read or written again (the first write of a word is its
  load). A write to a word whose loaded word is unread waits, and the archive read beside it asks for
  that word; otherwise the reads visit the lowest word still holding its loaded word, then the lowest
  word written and not read since. A read at the edge of a write to the same word returns the old word,
  so it reads the loaded word and leaves the new one unread.
- A write of word 0 goes out at an edge at which the controller grants an archive read, so that it
  reaches the macro at the next edge, which polls word 0 (grants are never back to back), and it asks
  for no archive read itself. The next write of word 0 waits three cycles, so that a poll between them
  returns the new word.

Every read the controller takes is compared with rf_model's with `!==`, so an x never matches; errors
counts the reads whose word differs, not the bits. The harness counts the loaded words read back at
the pins (loads_read) and the hot swaps (hot_swaps: a write of word 0 at an edge that polls word 0,
then a poll before word 0's next write whose RD is the new word); tb_workload prints both, with edges
and whether any archive word is still unread. done rises four edges after the last read, and
bad_pattern is high unless the 16 pattern words are pairwise distinct. The output take is high in
the cycle before each edge at which the controller takes RD.

| Content of the run (tb_workload with rf_model) | Count |
|---|---|
| edges until done | 79 |
| loaded words read back before their first optimiser write (word 0 by its first poll) | 16 |
| writes of word 0, each at a poll of word 0 and read back new by a later poll (hot swaps) | 6 |
| archive writes (named or through the ring pointer), to 11 distinct words | 18 |
| archive reads: of loaded words, of written words; 17 of the 27 during the write phase | 15, 12 |
| polls of word 0 | 47 |

Neither the harness's steering nor its counts depend on the macro's RD, so an extracted run that ends
with errors = 0 has the same content. The controller's outputs reach the pins at the contract's hold,
0.3 ns after CLK at the pin, so the workload holds the read port's input latches to it in every cycle;
set-up is then 9.7 ns, and the cycle bench tests set-up at its limit (doc/cycle.md). Its ports are all 8 bits or
narrower, because Verilator lists ports by width class and d_cosim takes its pins in that order;
tests/test_rtl.py checks the deck's pins against the built library's.

Stand-in macros in tests/rtl/, each rf_model with one deliberate bug, must each give errors > 0 on the
harness (tests/test_rtl.py):

| Stand-in | Bug | errors |
|---|---|---|
| standin_rdw_drop | drops a write of word 0 at an edge that polls word 0 | 26 |
| standin_no_load | drops the load writes of words 2 to 14 | 13 |
| standin_no_word5 | never writes word 5 | 2 |
| standin_write_through | a same-address read-during-write returns the new word | 6 |

On the harness before this sequence (6fb272e), the first three gave errors = 0 and the last 2: the
hot swap's new word was overwritten before any poll, words 2 to 14 were rewritten before their first
read, and a never-written word read x, which `!=` took as a match (design review, K5 to K7).

benches/workload.sp (generated by benches/workload_gen.py) runs the harness against the extracted
macro. CLK reaches the pin through the kit's clock buffer sky130_fd_sc_hd__clkbuf_16, driven by a
0.2 ns ramp (10 to 90 %) at 10 ns; the harness takes the pin's vdd/2 crossing as its clock through a
bridge, and its outputs cross vdd/2 at the pins 0.3 ns after it: 1 ps in the bridge, 174 ps in
d_cosim, then half of a 0.25 ns ramp. The bridge notices the pin's crossing at the first time point
after it, so an output may come a little later: on the layout before the latch mend at ss_1v62_85 the
outputs crossed 0.3014 to 0.3577 ns after the pin, most at 0.3014 or 0.3015 ns (a scratch run that also
saved WEN, REN and RA0). Each RD bit carries 20 fF; the macro's storage at power-up is a seeded
word a row (.nodeset). The deck saves CLK, RD[15:0], take and the harness's flags. benches/workload_post.py prints errors and
rd_checks, the edges at which RD was taken and judged; it fails the run unless done is high and
bad_pattern low, and where an RD bit lies farther than 10 % of vdd from a rail at an edge where take
is high, since the bridges would take a bit parked mid-rail as a valid 0 or 1 (design review, K7).
The deck runs at reltol 3e-3 with a 1 ns step cap: the workload checks words, not times, and against
the deck at ngspice's defaults with a 100 ps cap it printed the same errors and moved no RD edge by
more than 8.8 ps, at half the CPU time (doc/verification.md, ngspice settings).

The bench is signed off at the three corners of workload_errors. Run: `signoff run
signoff/rf16x16.toml -j 6` on the working tree of the latch mend before its commit, six runs at once
on 8 cores; wall is the run's ngspice time (run.sp written to run.log's last line). The RD levels come
from the runs' workload.dat read with the post's own functions.

| Corner | errors (words) | rd_checks | RD farthest from its rail where taken | Time points | Wall |
|---|---|---|---|---|---|
| tt | 0 | 74 | 0.07 % of vdd (RD11, edge 39) | 7,424 | 1,202 s |
| ss_1v62_85 | 0 | 74 | 0.09 % of vdd (RD11, edge 48) | 6,841 | 1,164 s |
| ff_1v98_m20 | 0 | 74 | 0.04 % of vdd (RD11, edge 75) | 7,545 | 1,268 s |

The run takes 79 edges (797 ns) for 16 loads, the 24 seeded writes of architecture section 6's
floor and 74 reads (47 polls, 27 archive reads). Architecture section 8 budgets about 82 edges at 940
to 1,180 s a run. One run peaks at 3.07 GB (/usr/bin/time). On the layout before the latch mend the
same deck gave 24 wrong words at ss_1v62_85 (a scratch run with signoff's header): the read port's
input latches took RA and REN's next values at the hold.

A mismatch draw at ss_1v62_85, the corner where the workload lost words before the latch mend:
`signoff sim signoff/rf16x16.toml workload --corner ss_1v62_85 --samples 24 --seed 3101 -j 4` on the
mend's working tree before its commit, beside the cycle bench's and the access bench's draws; 133 min
51 s wall, 29,321 s user (time of the whole command, the nominal run and extraction included). None
was void; every sample gave errors = 0 and rd_checks = 74. The fault swapped_address_lines is caught by the pattern bench at tt (doc/pattern.md), as
architecture section 8 budgets it; the workload on the patched macro has not been run.
