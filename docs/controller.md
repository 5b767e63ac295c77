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
It is not in signoff/rf16x16.toml yet. A scratch run at tt on the extraction of aba530a, with the
harness that read every archive word back after the writes (79 edges, 797 ns, and before v(vdd) was added
to its saved vectors), ended with every error bit 0 and done high in 1,607 CPU-s (/usr/bin/time of
ngspice, beside a six-worker signoff run). With the 65-edge harness, `signoff sim CONFIG workload
--corner tt -j 1` (CONFIG: signoff/rf16x16.toml with the workload bench added, on the working tree of
this change, beside six runs of the cycle bench's draw) printed errors = 0 and met workload_errors:
657 ns, 11,864 time points, 1,520 s user and 25 min 25 s wall for the whole command (/usr/bin/time -v),
3.07 GB peak. That is about 25 CPU-min a corner against the 12 of architecture section 8, twice the
budget: the three corners and the CI budget wait for the budget issue's cuts.
