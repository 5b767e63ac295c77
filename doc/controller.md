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
| tb_workload | the harness with rf_model as the macro: errors = 0, done; with WA[0] and WA[1] swapped at the stand-in's input, errors > 0; with two equal pattern words, bad_pattern = 1 |

Five single-line changes to rf_ctrl (a grant without the back-to-back rule, REN high from reset, knob
not loaded, a ring pointer that reaches 0, no loader) each fail tb_rf_ctrl (a scratch run).

## Workload harness

benches/workload.v holds rf_ctrl, rf_model on the same inputs as the macro, and an optimiser: after
the 16 default words it makes 24 writes whose data and address come from a 16-bit LFSR (seed ACE1):
about a quarter to word 0 during its poll, a quarter to a named word, half through the ring pointer (three
hot swaps with this seed). Beside the writes it asks for an archive read of the lowest archive word
written and not read since (architecture, section 8: reads during the write phase count as checks);
after the last write it reads the words still unread the same way. The harness keeps that set from the
macro's pins: a write sets a word, a read clears it, and a read at the edge of a write to the same word
leaves it set, since it returns the old word. Word 0 is read by every poll, at least every second
cycle. Every read the controller takes is compared with rf_model's; errors counts the words that
differ, done rises four edges after the last read, and bad_pattern is high unless the 16 pattern words
are pairwise distinct. The run takes 65 edges: reset, 16 loads, 24 writes with 12 archive reads beside
them, and 8 archive reads after them (79 when every archive word was read back after the writes). Its ports are all 8 bits or narrower,
because Verilator lists ports by width class and d_cosim takes its pins in that order;
tests/test_rtl.py checks the deck's pins against the built library's.

benches/workload.sp (generated by benches/workload_gen.py) runs the harness against the extracted
macro through bridges at vdd/2, the harness's outputs leaving 1 ns after its clock edge with 0.25 ns
ramps, 20 fF on each RD bit, the macro's storage at power-up a seeded word a row (.nodeset);
benches/workload_post.py prints errors and fails the run unless done is high and bad_pattern low.
The bench is signed off at the three corners of workload_errors. Its deck runs at reltol 3e-3 with
a 1 ns step cap: the workload checks words, not times, and against the deck at ngspice's defaults
with a 100 ps cap it prints the same errors and moves no RD edge by more than 8.8 ps, at half the CPU
time (doc/verification.md, ngspice settings). Run: `signoff sim CONFIG wlc_base wlc_new --corner
tt,ss_1v62_85,ff_1v98_m20 -j 6` on e413c62 with the deck of 83e8f12, where CONFIG adds two benches whose
decks are the earlier and the committed one, each also saving RD and with `rusage all` after its
`tran`; six runs at once on 8 cores. Time is ngspice's elapsed time of the run.

| Corner | errors (words) | Time points | Run time | Earlier deck: time points, run time |
|---|---|---|---|---|
| tt | 0 | 6,949 | 759 s | 14,391, 1,315 s |
| ss_1v62_85 | 0 | 6,981 | 764 s | 12,975, 1,249 s |
| ff_1v98_m20 | 0 | 7,704 | 836 s | 15,587, 1,419 s |

The run takes 65 edges and 24 seeded writes (657 ns). Against the 12 min a corner of architecture
section 8 the three runs are 12.7 to 13.9 min with six at once: over by 0.7 to 1.9 min, or 6 to 16 %.
The writes stay at 24, the brief's floor. One run peaks at 3.49 GB of ngspice program size with the
co-simulation library loaded.

A 200-sample mismatch draw of the bench has not been run: at about 760 CPU-s a sample it costs some
42 CPU-h. The fault swapped_address_lines is caught by the pattern bench at tt (doc/pattern.md), as
architecture section 8 budgets it; the workload on the patched macro has not been run.
