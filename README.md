# motif-bank

motif-bank is a Python library of SKY130 layout primitives (matched pair, current mirror,
transmission-gate switch, tap strap, guard ring, tiler) and a dual-port 16 x 16 configuration
register file, mb_rf16x16, drawn from them for 1.8 V sensor-interface chips with self-x
calibration. An on-chip optimiser writes tuning-knob words; the analog front end reads the live
word (word 0) continuously; words 1 to 15 keep earlier global bests. Each generator returns a
klayout.db cell with labelled pins, and a SPICE subcircuit rendered from the same parameters by a
separate path (jinja2 templates): the schematic is never extracted from the layout.

It uses the sky130A kit's sky130_fd_pr__nfet_01v8 and pfet_01v8 only (W >= 0.42 um), logic rules
only, and no kit bitcell, standard cell or PCell. The specification is the locked
signoff/rf16x16.limits.toml (bitcell area, hold SNM, write trip, read access, cycle and workload
errors, leakage, at 21 corners on extracted netlists) and signoff/primitives.limits.toml (pair
offset, mirror error, switch on-resistance). What is not built or not met yet is listed in
signoff/pending.

## Status

Built so far: the library core (motif_bank/tech.py, devices.py); the layout primitives of
motif_bank/primitives/ (matched pair mb_pair, 1:N current mirror mb_mirror, transmission-gate
switch mb_switch, tap strap mb_tapstrap, guard ring mb_guardring, the tiler, and the gate row, which
draws static CMOS logic from a list of lanes and routes it over the cell), signed off in
signoff/primitives.toml with the benches pair, mirror and switch and a 4 x 4 tiled sample of the
bitcell, mb_bit8t_4x4, with three strap columns; the own layout checks of motif_bank/checks/ (guard
rings closed, tap straps present and contacted); the 8T bitcell mb_bit8t with its tap cell mb_tap
and the bitcell benches snm, wtrip and retention (signoff/rf16x16.toml); the 16 x 16 array
mb_array16x16 and the write port's cells, each drawn as a gate row: the input flip-flop mb_dff, the
4-to-16 decoder mb_dec4x16, the word-line driver mb_wldrv, the write driver mb_wrdrv and the clock
cell mb_clkd (CLKD and PHL = !CLK & !CLKD); and the read port's cells: the RA/REN latch mb_latch,
the column controls mb_rdctl, the word-line pair mb_wldrv2 (two bitcell rows tall), and per column
mb_rbl (precharge, keeper, sense) and mb_rdlat (RD latch and driver), both one bitcell wide; each with
drc, lvs and pex in signoff/rf16x16.toml; and the macro mb_rf16x16 laid out whole (array, both
ports, the clock cell, the write word-line pair mb_wwldrv2, a p+
and an n-well guard ring; signals routed on met3 and met4 by motif_bank/primitives/router.py), with
its benches access (read_ns, energy_pj), leakage (array_ua), cycle (errors over RD and all 256
cells, with the three timing margins rd_latch_to_rbl_ns, wwl_fall_to_wbl_ns and rd_hold_ns, CLK through
the kit's clock buffer sky130_fd_sc_hd__clkbuf_16), pattern
(every row written and read back at tt) and march (every cell written and read back with both values
at tt), all with inputs passing vdd/2 at the set-up and hold limits, and the faults long_read_stack and
swapped_address_lines (doc/rf16x16.md, doc/access.md, doc/leakage.md, doc/cycle.md, doc/pattern.md,
doc/march.md). The controller rtl/rf_ctrl.v, the behavioural model
rtl/rf_model.v and the workload's harness are tested in Icarus, and the bench workload runs them
against the extracted macro at the three corners of workload_errors, CLK through the same buffer and
the controller's outputs at the pins 0.3 ns after CLK, the contract's hold (doc/controller.md). The
hand-over views are not built yet; signoff/pending lists them, so `make` ends with SIGNOFF OPEN, not
PASS. doc/rf16x16.md states the ports and their timing: the interface, the CLK pin's capacitance and the
largest CLK transition the benches hold at every corner.

## Commands

    make          # build every layout, netlist and view (default 16x16), check, then sign off
    make test     # build, the own layout checks, then pytest (tests/); BUILT=1: pytest alone

`make build`, `make check` (the own layout checks, `python -m motif_bank.checks build`), `make signoff`
and `make clean` do one step each. build also turns the default pattern tests/cases/default_pattern.hex
into build/cosim/default_pattern.vh and builds the workload harness with the controller into the
d_cosim library build/cosim/workload.so (`ngspice vlnggen`); pytest runs the Icarus benches of
tests/rtl/ on that include. build, check, test and signoff first make .venv with the packages of
requirements.txt when it is missing or older than that list (`make venv` does only this), and put
.venv/bin first on PATH, so that the benches' post scripts run with its python3 too; to run a tool by
hand, `. .venv/bin/activate` first. `make signoff` runs
`signoff run` on each configuration, signoff/rf16x16.toml and signoff/primitives.toml, with
`-j JOBS`, JOBS = min(cores, available memory / 3.5 GiB), since one ngspice run of the whole macro
peaks near 2.9 GB. CI is `.ci/run`: venv, tool versions, `make check`, signoff/pending, then
`signoff run` on each configuration with `-j W` while `make test BUILT=1` runs pytest beside it; it
fails when pytest fails or either signoff run exits non-zero. Each worker needs about 3.5 GB, so W = 6
on 8 cores and 23 GB: there it took 51 min on 44c92d6 and 49 min on 5e85f7d, over the 45 min that
architecture section 8 budgets. Pinned to two cores (`taskset -c 0,1`, W = 2) it took 2 h 10 min on
6acb3d8, over the budget's 100 min (doc/verification.md).

Only a run whose last line says `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is on signoff/pending: the project is not finished.

## Tools

- `signoff`, the sign-off command (on PATH; not part of this repository)
- ngspice 45, Magic 8.3, netgen, KLayout
- the sky130A kit in `$PDK_ROOT`
- Python 3.11 with requirements.txt: klayout, gdstk, numpy, scipy, jinja2, pytest. Each is served
  on PyPI for Python 3.11 (checked with `pip download --no-deps`), so nothing stands in for any.
- for the controller: Icarus Verilog 13, Verilator 5 with g++ (through `ngspice vlnggen`), Yosys

## Layout

    README.md  Makefile  requirements.txt  .ci/run
    motif_bank/   library and generators: tech.py, devices.py, primitives/, cells/, netlist/, checks/
    rtl/          controller and behavioural model
    benches/      ngspice decks (signoff benches and own characterisation)
    signoff/      NAME.toml, locked NAME.limits.toml, pending
    tests/        pytest; tests/cases/ (own inputs); tests/fixtures/ (from elsewhere);
                  tests/faults/*.patch; tests/rtl/ (Icarus)
    doc/          datasheet (generated, with its generator), design review table, notes
    build/        generated, never committed

`python -m motif_bank build` writes build/gds/CELL.gds, build/spice/CELL.spice, for row cells
build/lef/CELL.lef with build/lef/mb_site.lef, and for cells that declare guard rings or tap straps
build/checks/CELL.json, which `python -m motif_bank.checks build` judges against the GDS.
