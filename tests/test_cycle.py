"""The cycle bench: benches/cycle_gen.py (the plan and the deck it writes) and benches/cycle_post.py (its
figures), on the synthetic waveforms of tests/cases/cycle_cases.py. No simulation."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cycle.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "tests"))

import cycle_cases as cases  # noqa: E402
import cycle_gen as plan  # noqa: E402
import cycle_post as post  # noqa: E402
import stimulus  # noqa: E402
from bench_post import figures as printed, run_post  # noqa: E402
from deck_sources import window_errors  # noqa: E402
from wrdata import CurveError  # noqa: E402

VDD = cases.VDD
HALF = VDD / 2


def figs(tmp_path, long=None, **change):
    (tmp_path / "w.dat").write_text(cases.text(cases.waves(**change)))
    (tmp_path / "long.dat").write_text(cases.long_text(**(long or {})))
    return post.figures(post.read_waves(tmp_path / "w.dat"), post.read_long(tmp_path / "long.dat"))


def run_case(tmp_path, wave=None, long=None):
    if wave is not None:
        (tmp_path / post.WAVEFORM).write_text(wave)
    if long is not None:
        (tmp_path / post.LONG_FILE).write_text(long)
    return run_post("cycle_post.py", tmp_path)


def dip(at, level):
    """A narrow excursion of an RD bit to LEVEL at time AT (ns)."""
    return [(at - 0.05, None), (at, level), (at + 0.05, None)]


def rd_dip(j, at, level, high):
    base = VDD if high else 0.0
    return {j: [(t, base if v is None else v) for t, v in dip(at, level)]}


# --- the plan (architecture, section 2: cycle errors)

def test_plan_holds_what_the_definition_asks():
    reads, stored = plan.model()
    edges = len(plan.EDGES)
    assert edges - 1 >= 8 and all(b - a == 10 for a, b in zip(plan.EDGES, plan.EDGES[1:]))
    assert all(f - e == 5 for e, f in zip(plan.EDGES, plan.FALLS))
    rows = plan.PLAN[:edges - 1]
    assert sum(1 for r in rows if r[0] and r[3]) > len(rows) / 2            # a write and a read in most cycles
    words = [r[2] for r in plan.PLAN[:edges]]
    assert len(set(words)) == len(words) and not {0, 0xFFFF} & set(words)
    # same-address read-during-write: the old word in that cycle, the new one in the next
    k = next(k for k, r in enumerate(rows) if r[0] and r[3] and r[1] == r[4])
    old = next(r[2] for r in reversed(rows[:k]) if r[0] and r[1] == rows[k][1])
    assert reads[k] == old and reads[k + 1] == rows[k][2] != old
    # a write followed by a write of its complement to the next row
    assert any(a[0] and b[0] and b[1] == a[1] + 1 and b[2] == a[2] ^ 0xFFFF for a, b in zip(rows, rows[1:]))
    # an idle read cycle after a read: REN 1, 0, 1, and RD holds through it
    k = next(k for k in range(1, len(rows) - 1) if [r[3] for r in rows[k - 1:k + 2]] == [1, 0, 1])
    assert reads[k] == reads[k - 1] and reads[k + 1] != reads[k]
    # each read differs from what RD showed before it, so a stale RD shows
    shown = [w for w in reads if w is not None]
    assert all(bin(a ^ b).count("1") >= 8 for a, b in zip(shown, shown[1:]) if a != b)
    # a cycle with WEN low leaves the row it names alone
    k = next(k for k, r in enumerate(rows) if not r[0])
    assert stored[rows[k][1]] != rows[k][2]


def test_model_in_a_small_plan(monkeypatch):
    monkeypatch.setattr(plan, "EDGES", [2.0, 12.0, 22.0, 32.0])
    monkeypatch.setattr(plan, "PLAN", [(1, 3, 0x1111, 0, 0), (1, 3, 0x2222, 1, 3), (0, 3, 0x3333, 1, 3),
                                       (1, 4, 0x4444, 0, 0), (0, 0, 0, 0, 0)])
    assert plan.model() == ([None, 0x1111, 0x2222], {3: 0x2222, 4: 0x4444})
    assert plan.write_events() == [(1, 3, 0x1111, 0x2222), (2, 3, 0x2222, 0x3333)]
    monkeypatch.setattr(plan, "PLAN", [(0, 3, 1, 1, 3), (0, 0, 0, 0, 0), (0, 0, 0, 0, 0), (0, 0, 0, 0, 0),
                                       (0, 0, 0, 0, 0)])
    with pytest.raises(ValueError, match="never written"):
        plan.model()


# --- the deck

def deck_lines():
    return DECK.read_text().splitlines()


def source_points(source):
    line = next(l for l in deck_lines() if l.split()[:1] == [source])
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(t.rstrip("n")), 1.0 if v == "{vdd}" else float(v)) for t, v in zip(body[::2], body[1::2])]


def level(pts, t):
    return float(np.interp(t, *zip(*pts)))


def test_committed_deck_is_what_its_generator_writes(tmp_path):
    out = tmp_path / "cycle.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cycle_gen.py"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == DECK.read_text()


def calibration_deck(source):
    """A small deck of the committed clock source and the kit's buffer into 150 fF (about the macro's CLK
    pin), with the deck's first pass and move, then the pin's vdd/2 crossings at the first three edges."""
    return "\n".join(["* the cycle deck's clock calibration", ".param vdd=1.8", "vdd vdd 0 {vdd}", source,
                      f"xclkbuf clkin 0 0 vdd vdd clk {plan.CLK_BUFFER}", "cload clk 0 150f", ".control",
                      "save v(vdd) v(clk)", plan.calibration(), f"tran 10p {plan.EDGES[2] + 3:g}n 0 100p",
                      "let half = v(vdd)[0] / 2"]
                     + [f"meas tran pin{k} when v(clk)=$&half rise={k + 1}" for k in range(3)] + [".endc", ".end"]) + "\n"


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 27, 1.8), ("ss", -20, 1.62)])
def test_clock_calibration_puts_the_pin_on_the_edges(tmp_path, corner, temp, vdd):
    import os
    import run_deck
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    source = next(l for l in deck_lines() if l.startswith("vclkin "))
    (tmp_path / "cal.sp").write_text(calibration_deck(source))
    out = run_deck.run(tmp_path / "cal.sp", tmp_path / "run", corner=corner, temp=temp, vdd=vdd, cell=library)
    pins = [float(re.search(rf"^pin{k}\s*=\s*(\S+)", out, re.M).group(1)) * 1e9 for k in range(3)]
    assert pins == pytest.approx(plan.EDGES[:3], abs=post.PIN_SLACK_NS / 5)
    # a clock that never reaches the pin ends the run with an error, never a figure
    (tmp_path / "dead.sp").write_text(calibration_deck("vclkin clkin 0 0"))
    with pytest.raises(RuntimeError, match="Error"):
        run_deck.run(tmp_path / "dead.sp", tmp_path / "dead", corner=corner, temp=temp, vdd=vdd, cell=library)


def test_deck_inputs_at_the_interface_limits():
    sources = [l.split()[0] for l in deck_lines() if re.match(r"v(wen|wa\d|wd\d+|ren|ra\d) ", l)]
    assert len(sources) == 26
    for source in sources:
        pts = source_points(source)
        ramps = [(a, b) for a, b in zip(pts, pts[1:]) if a[1] != b[1]]
        assert all(b[0] - a[0] == pytest.approx(0.25) for a, b in ramps), source
        assert window_errors(pts, plan.EDGES, 1.0, 0.3, plan.STOP) == [], source


def test_deck_sequence_is_the_plan():
    def word(prefix, bits, t):
        return sum(1 << i for i in range(bits) if level(source_points(f"v{prefix}{i}"), t) > 0.5)

    for k, e in enumerate(plan.EDGES):
        wen, wa, wd, ren, ra = plan.PLAN[k]
        assert level(source_points("vwen"), e) == wen and level(source_points("vren"), e) == ren
        assert (word("wa", 4, e), word("wd", 16, e), word("ra", 4, e)) == (wa, wd, ra)
    # the buffer's input, written CLK_LEAD early: its points cross vdd/2 there, before td delays them
    clk = source_points("vclkin")
    for e, f in zip(plan.EDGES, plan.FALLS):
        e, f = e - plan.CLK_LEAD, f - plan.CLK_LEAD
        assert level(clk, e) == 0.5 and (f > plan.STOP or level(clk, f) == 0.5)
    text = DECK.read_text()
    assert re.search(rf"^vclkin clkin 0 pwl\(.*\) td={plan.CLK_LEAD - plan.CLK_GUESS:g}n$", text, re.M)
    assert re.search(rf"^tran 10p {plan.STOP:g}n 0 100p$", text, re.M)


def test_deck_clock_through_the_kit_buffer():
    text = DECK.read_text()
    assert re.search(r"^\.include \$PDK_ROOT/sky130A/libs\.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd\.spice$", text, re.M)
    assert re.search(r"^xclkbuf clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16$", text, re.M)
    assert not re.search(r"^vclk ", text, re.M)
    # the first pass and the move come before the sequence's transient
    lines = deck_lines()
    first = lines.index(f"tran 10p {plan.CAL_STOP:g}n 0 100p")
    assert lines[first:first + len(plan.calibration().splitlines()) - 1] == plan.calibration().splitlines()[1:]
    assert first < lines.index(f"tran 10p {plan.STOP:g}n 0 100p")
    assert plan.EDGES[0] < plan.CAL_STOP < plan.EDGES[0] + 1.0 and plan.EDGES[0] - plan.CLK_LEAD > 0.125


def test_deck_long_high_phase_and_load():
    text = DECK.read_text()
    # the sequence starts where the long high phase's .ic lines put the latches: RA at OP_ROW, REN high
    assert sum(1 << i for i in range(4) if source_points(f"vra{i}")[0][1]) == plan.OP_ROW
    assert source_points("vren")[0][1] == 1
    ic = dict(p.split("=") for l in deck_lines() if l.startswith(".ic ") for p in l.split()[1:])
    for r in range(16):
        for j in range(16):
            assert ic[f"v(xdut.xarr_q{r}_{j})"] == ("{vdd}" if r == plan.OP_ROW else "0")
    # RD follows the latch node that is set low
    assert all(ic[f"v(xdut.rbl{j})"] == "{vdd}" and ic[f"v(xdut.xrdlat{j}_m)"] == "0" for j in range(16))
    # the input latches' m is the inverse of the input they hold
    assert [ic[f"v(xdut.xlra{i}_m)"] == "0" for i in range(4)] == [bool(plan.OP_ROW >> i & 1) for i in range(4)]
    assert ic["v(xdut.xlren_m)"] == "0"
    # CLK is low at t = 0 and the write port open: WEN_q holds no write (its slave node s is Q's inverse)
    assert ic["v(xdut.wen_q)"] == "0" and ic["v(xdut.xdwen_s)"] == "{vdd}"
    assert not re.search(r"^\s*\.nodeset\b", text, re.M | re.I)
    # then CLK, REN and RA held at OP_ROW's read for LONG_S, after the sequence
    held = dict(re.findall(r"^alter @(\w+)\[pwl\] = \[ 0 (\S+) 1 \S+ \]$", text, re.M))
    assert held["vclkin"] == held["vren"] == "$vtop" and held["vwen"] == "0"
    assert [held[f"vra{i}"] == "$vtop" for i in range(4)] == [bool(plan.OP_ROW >> i & 1) for i in range(4)]
    order = [l.split()[0] for l in deck_lines() if re.match(r"(tran|alter|option|wrdata) ", l)]
    assert order.index("alter") > order.index("tran") and order[-2:] == ["tran", "wrdata"]
    assert re.search(rf"^tran 1u {plan.LONG_S:g} 0 10m$", text, re.M)
    xdut = next(l for l in deck_lines() if l.startswith("xdut ")).split()
    assert xdut[1:-1] == stimulus.macro_ports() and xdut[-1] == "mb_rf16x16"
    for j in range(16):
        assert re.search(rf"^crd{j} rd{j} 0 20f$", text, re.M)
    # every word the sequence compares is written through the write port (architecture, section 7)
    reads, stored = plan.model()
    written = {r[1] for r in plan.PLAN[:len(plan.EDGES)] if r[0]}
    assert set(stored) <= written


def test_every_state_of_the_read_path_is_set():
    """The long high phase starts from a state that .ic clamps in the transient's first solution: every
    bistable instance of mb_rf16x16's read path and array needs one node of its loop set there (a cell
    added later too), and no more, since each .ic node slows the operating point. Of the write
    flip-flops only WEN's is set (test_deck_long_high_phase_and_load): WA and WD reach no cell while
    WEN_q is low."""
    sys.path.insert(0, str(ROOT))
    from motif_bank.cells import rf16x16
    ic = {p.split("=")[0] for l in deck_lines() if l.startswith(".ic ") for p in l.split()[1:]}
    body = rf16x16.schematic().split(".subckt mb_rf16x16", 1)[1]
    loop = {"mb_latch": "m", "mb_rdlat": "m", "mb_rbl": None}
    out = {"mb_latch": 3, "mb_rdlat": 4, "mb_rbl": 1}
    seen = 0
    for line in body.splitlines():
        f = line.split()
        if f and f[0].startswith("x") and f[-1] in loop:
            seen += 1
            net = f[out[f[-1]]]
            driven = f"v(xdut.{net})" in ic or f"v({net.lower()})" in ic
            if loop[f[-1]]:
                assert f"v(xdut.{f[0]}_{loop[f[-1]]})" in ic and not driven, (f[0], net)
            else:
                assert driven, (f[0], net)
    assert seen == 5 + 16 + 16
    assert all(f"v(xdut.xarr_q{r}_{j})" in ic and f"v(xdut.xarr_qb{r}_{j})" not in ic
               for r in range(16) for j in range(16))
    assert len(ic) == 256 + 16 + 16 + 5 + 2


def test_deck_saves_only_what_the_post_reads():
    text = DECK.read_text()
    saved = re.search(r"^save (.*)$", text, re.M).group(1).split()
    written = dict(re.findall(r"^wrdata (\S+) (.*)$", text, re.M))
    assert written[post.WAVEFORM].split() == plan.tran_vectors()
    assert written[post.LONG_FILE].split() == plan.long_vectors()
    assert sorted(saved) == sorted(set(plan.tran_vectors()) | set(plan.long_vectors()))


def test_pwl_needs_a_value_past_the_last_edge():
    with pytest.raises(ValueError, match="one more"):
        stimulus.pwl([1, 0], [2.0, 12.0], 20.0, 10.0)


# --- the figures

def test_nominal_by_hand(tmp_path):
    fig, notes = figs(tmp_path)
    assert notes == [] and fig["errors"] == 0
    assert fig["rd_latch_to_rbl_ns"] == pytest.approx(0.34, abs=1e-6)
    assert fig["wwl_fall_to_wbl_ns"] == pytest.approx(0.44, abs=1e-6)
    assert fig["rbl_long_min_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("sample", ["early", "late"])
def test_rd_bit_just_either_side_of_half(tmp_path, sample):
    reads, _ = plan.model()
    k = 4                                         # reads C
    j = next(j for j in range(16) if reads[k] >> j & 1)
    at = plan.EDGES[k] + 3.0 if sample == "early" else plan.EDGES[k + 1] - 0.1
    for lev, wrong in ((HALF + 1e-3, 0), (HALF, 1), (HALF - 1e-3, 1)):
        fig, notes = figs(tmp_path, rd_extra=rd_dip(j, at, lev, True))
        assert (fig["rd_errors"], fig["errors"]) == (wrong, wrong), lev
        assert len(notes) == wrong
    j = next(j for j in range(16) if not reads[k] >> j & 1)
    for lev, wrong in ((HALF - 1e-3, 0), (HALF + 1e-3, 1)):
        fig, _ = figs(tmp_path, rd_extra=rd_dip(j, at, lev, False))
        assert fig["rd_errors"] == wrong, lev


def test_rd_errors_add_up(tmp_path):
    reads, _ = plan.model()
    extra = {}
    for j in (0, 5, 9):
        high = bool(reads[2] >> j & 1)
        extra.update(rd_dip(j, plan.EDGES[2] + 3.0, 0.0 if high else VDD, high))
    fig, notes = figs(tmp_path, rd_extra=extra)
    assert fig["rd_errors"] == 3 and len(notes) == 1 and "edge 2 +3 ns" in notes[0]


def test_stored_bit_wrong(tmp_path):
    stored = plan.final_storage()
    b = stored[5] & 1
    wrong_q = ((1 - b) * VDD, (1 - b) * VDD)
    wrong_qb = (b * VDD, b * VDD)
    both = ((1 - b) * VDD, b * VDD)
    for q_end in ({(5, 0): wrong_q}, {(5, 0): wrong_qb}, {(5, 0): both}):
        fig, notes = figs(tmp_path, q_end=q_end)
        assert fig["stored_errors"] == fig["errors"] == 1 and "row 5" in notes[0]
    c = stored[15] >> 3 & 1
    fig, _ = figs(tmp_path, q_end={(5, 0): both, (15, 3): ((1 - c) * VDD, c * VDD)})
    assert fig["stored_errors"] == 2


def test_every_row_is_compared_with_its_last_word_or_ic_state():
    stored = plan.final_storage()
    _, written = plan.model()
    assert sorted(stored) == list(range(16)) and set(written) < set(stored)
    assert all(stored[r] == written[r] for r in written)
    assert all(stored[r] == (0xFFFF if r == plan.OP_ROW else 0) for r in set(stored) - set(written))
    saved = plan.tran_vectors()
    assert all(f"v(xdut.xarr_{n}{r}_{j})" in saved for n in ("q", "qb") for r in range(16) for j in range(16))


@pytest.mark.parametrize("row", [0, plan.OP_ROW + 1, 15])
def test_stored_level_just_either_side_of_half(tmp_path, row):
    # row 0 and OP_ROW + 1 are never written (their .ic zeros), row 15 is
    b = plan.final_storage()[row] >> 7 & 1
    good, bad = (HALF + 1e-3, HALF - 1e-3) if b else (HALF - 1e-3, HALF + 1e-3)
    other = (1 - b) * VDD
    fig, _ = figs(tmp_path, q_end={(row, 7): (good, other)})
    assert fig["stored_errors"] == 0
    fig, notes = figs(tmp_path, q_end={(row, 7): (bad, other)})
    assert fig["stored_errors"] == 1 and notes == [f"row {row}: " + notes[0].split(": ", 1)[1]]
    fig, _ = figs(tmp_path, q_end={(row, 7): (b * VDD, VDD - good)})
    assert fig["stored_errors"] == 0
    fig, _ = figs(tmp_path, q_end={(row, 7): (b * VDD, VDD - bad)})
    assert fig["stored_errors"] == 1


def test_long_high_phase(tmp_path):
    for lev, wrong in ((HALF + 1e-3, 0), (HALF - 1e-3, 1)):
        fig, notes = figs(tmp_path, long={"end": {"rd7": lev}, "rbl_drift": {7: 0.5e-3}})
        assert fig["long_errors"] == fig["errors"] == wrong and fig["rbl_long_min_v"] == pytest.approx(VDD - 0.5e-3)
        assert len(notes) == wrong
    # a cell that flips during the long high phase is a wrong bit, in either sense
    fig, _ = figs(tmp_path, long={"end": {"xarr_q3_0": VDD, f"xarr_q{plan.OP_ROW}_15": 0.0}})
    assert fig["long_errors"] == 2


def test_long_high_phase_must_start_from_the_ic_state(tmp_path):
    with pytest.raises(CurveError, match="undecided"):
        figs(tmp_path, long={"start": {"xarr_q3_0": VDD}})
    with pytest.raises(CurveError, match="undecided"):
        figs(tmp_path, long={"start": {f"xarr_q{plan.OP_ROW}_15": 0.0}})


def test_long_high_phase_must_have_settled(tmp_path):
    figs(tmp_path, long={"rbl_drift": {4: 0.99e-3}})
    with pytest.raises(CurveError, match="RBL4 moves 1.01 mV"):
        figs(tmp_path, long={"rbl_drift": {4: 1.01e-3}})


def test_errors_sum_the_three_parts(tmp_path):
    reads, _ = plan.model()
    high = bool(reads[1] >> 2 & 1)
    fig, _ = figs(tmp_path, long={"end": {"rd0": 0.0}}, q_end={(6, 1): (HALF, HALF)},
                  rd_extra=rd_dip(2, plan.EDGES[2] - 0.1, 0.0 if high else VDD, high))
    assert (fig["rd_errors"], fig["stored_errors"], fig["long_errors"], fig["errors"]) == (1, 1, 1, 3)


def test_latch_margin_just_either_side_of_zero(tmp_path):
    # PHLB's 90 % point 0.02 ns after its ramp starts; the latch closed at +0.48 (REB)
    for start, margin in ((0.461, 1e-3), (0.459, -1e-3)):
        fig, _ = figs(tmp_path, phlb_start={2: start})
        assert fig["rd_latch_to_rbl_ns"] == pytest.approx(margin, abs=1e-6) and fig["rd_latch_edge"] == 2


def test_latch_closed_is_the_later_of_re_and_reb(tmp_path):
    for re_start, reb_start in (({2: 0.6}, {2: 0.5}), ({2: 0.5}, {2: 0.6})):
        fig, _ = figs(tmp_path, re_start=re_start, reb_start=reb_start)
        # the later one at 0.6 + 0.18 = 0.78; PHLB at 0.82
        assert fig["rd_latch_to_rbl_ns"] == pytest.approx(0.04, abs=1e-6) and fig["rd_latch_edge"] == 2


def test_least_latch_margin_in_both_orders(tmp_path):
    fig, _ = figs(tmp_path, phlb_start={2: 0.7, 4: 0.75})
    assert (fig["rd_latch_edge"], round(fig["rd_latch_to_rbl_ns"], 6)) == (2, 0.24)
    fig, _ = figs(tmp_path, phlb_start={2: 0.75, 4: 0.7})
    assert (fig["rd_latch_edge"], round(fig["rd_latch_to_rbl_ns"], 6)) == (4, 0.24)


def test_hold_margin_just_either_side_of_zero(tmp_path):
    # the bit lines' 10 % point 0.02 ns after their ramp starts; WWL through 10 % at +0.48
    for start, margin in ((0.461, 1e-3), (0.459, -1e-3)):
        fig, _ = figs(tmp_path, bl_start={3: start})
        assert fig["wwl_fall_to_wbl_ns"] == pytest.approx(margin, abs=1e-6) and fig["wwl_fall_edge"] == 3


def test_least_hold_margin_in_both_orders(tmp_path):
    fig, _ = figs(tmp_path, bl_start={2: 0.8, 5: 0.85})
    assert (fig["wwl_fall_edge"], round(fig["wwl_fall_to_wbl_ns"], 6)) == (2, 0.34)
    fig, _ = figs(tmp_path, bl_start={2: 0.85, 5: 0.8})
    assert (fig["wwl_fall_edge"], round(fig["wwl_fall_to_wbl_ns"], 6)) == (5, 0.34)


def test_first_bit_line_in_both_orders(tmp_path):
    old, new = plan.PLAN[0][2], plan.PLAN[1][2]
    j = next(j for j in range(16) if (old ^ new) >> j & 1)
    for net in (f"wbl{j}", f"wblb{j}"):
        fig, _ = figs(tmp_path, line_start={(1, net): 0.6})
        assert (fig["wwl_fall_edge"], round(fig["wwl_fall_to_wbl_ns"], 6)) == (1, 0.14), net


def test_bit_line_that_does_not_move_is_noted(tmp_path):
    old, new = plan.PLAN[0][2], plan.PLAN[1][2]
    j = next(j for j in range(16) if (old ^ new) >> j & 1)
    fig, notes = figs(tmp_path, line_start={(1, f"wbl{j}"): 20.0})
    assert any(f"edge 1: wbl{j} does not" in n for n in notes) and fig["wwl_fall_to_wbl_ns"] == pytest.approx(0.44)


def test_margin_without_a_crossing_fails(tmp_path):
    with pytest.raises(CurveError, match="wwl15 does not fall"):
        figs(tmp_path, wwl_never_falls=15)
    with pytest.raises(CurveError, match="phlb does not fall"):
        figs(tmp_path, phlb_start={3: 3.5})


def test_post_prints_errors_before_a_margin_it_cannot_measure(tmp_path):
    _, stored = plan.model()
    b = stored[15] & 1
    done = run_case(tmp_path, cases.text(cases.waves(wwl_never_falls=15, q_end={(15, 0): ((1 - b) * VDD, b * VDD)})),
                    cases.long_text())
    assert done.returncode == 1 and "wwl15 does not fall" in done.stderr
    assert printed(done.stdout, "errors") == ["errors = 1"] and printed(done.stdout, "wwl_fall_to_wbl_ns") == []


def rd_leave(k, at, j=0):
    """RD bit J leaving the word read at edge k at time AT (ns) and coming back 0.1 ns later."""
    reads, _ = plan.model()
    b = reads[k] >> j & 1
    return {j: [(at - 0.1, b * VDD), (at, HALF), (at + 0.1, (1 - b) * VDD), (at + 0.2, b * VDD)]}


def test_rd_hold_by_hand(tmp_path):
    assert [k for k, _ in plan.hold_reads()] == [1, 2, 3, 4, 6, 7]
    holds = dict(post.rd_holds(*held_waves(tmp_path)))
    # edge 5 is idle, so the word read at 4 holds until edge 6's read; after edge 8 nothing is read
    assert holds == pytest.approx({2: 1.0, 3: 1.0, 4: 1.0, 5: 11.0, 7: 1.0, 8: plan.STOP - plan.EDGES[8]})
    fig, _ = figs(tmp_path)
    assert (fig["rd_hold_edge"], fig["rd_hold_ns"]) == (2, pytest.approx(1.0))


def held_waves(tmp_path, **change):
    (tmp_path / "w.dat").write_text(cases.text(cases.waves(**change)))
    waves = post.read_waves(tmp_path / "w.dat")
    vdd = post.supply(waves)
    return waves, post.clock(waves, vdd)[0], vdd


def test_rd_hold_just_either_side_of_zero(tmp_path):
    for shift, margin in ((1e-3, 1e-3), (-1e-3, -1e-3)):
        fig, _ = figs(tmp_path, rd_extra=rd_leave(3, plan.EDGES[4] + shift))
        assert (fig["rd_hold_edge"], fig["rd_hold_ns"]) == (4, pytest.approx(margin, abs=1e-6))


def test_rd_hold_after_an_idle_edge(tmp_path):
    # REN low at edge 5: RD must still hold the word read at edge 4
    fig, _ = figs(tmp_path, rd_extra=rd_leave(4, plan.EDGES[5] + 0.02))
    assert (fig["rd_hold_edge"], fig["rd_hold_ns"]) == (5, pytest.approx(0.02, abs=1e-6))


def test_least_rd_hold_in_both_orders(tmp_path):
    fig, _ = figs(tmp_path, rd_extra={**rd_leave(1, plan.EDGES[2] + 0.3, 0), **rd_leave(6, plan.EDGES[7] + 0.4, 5)})
    assert (fig["rd_hold_edge"], round(fig["rd_hold_ns"], 6)) == (2, 0.3)
    fig, _ = figs(tmp_path, rd_extra={**rd_leave(1, plan.EDGES[2] + 0.4, 0), **rd_leave(6, plan.EDGES[7] + 0.3, 5)})
    assert (fig["rd_hold_edge"], round(fig["rd_hold_ns"], 6)) == (7, 0.3)


def test_least_breaks_a_tie_by_the_lower_edge():
    assert post.least([(2, 0.3), (7, 0.3)]) == (2, 0.3)
    assert post.least([(7, 0.3), (2, 0.3)]) == (2, 0.3)
    assert post.least([(7, 0.2), (2, 0.3)]) == (7, 0.2)


def test_clock_just_inside_and_past_its_slack(tmp_path):
    with pytest.raises(CurveError, match="CLK does not rise"):
        figs(tmp_path, clk_shift={4: 0.51})


@pytest.mark.parametrize("sense", [1, -1])
def test_pin_crossing_just_inside_and_past_its_edge(tmp_path, sense):
    # the inputs are placed on the plan's edges, so CLK must cross vdd/2 at the pin there
    fig, _ = figs(tmp_path, clk_shift={4: sense * 0.0199})
    assert fig["clk_offset_ns"] == pytest.approx(0.0199, abs=1e-6)
    with pytest.raises(CurveError, match=r"edge 4: the inputs are not at their set-up and hold"):
        figs(tmp_path, clk_shift={4: sense * 0.0201})


def test_clk_offset_is_the_greatest_distance_in_both_orders(tmp_path):
    assert figs(tmp_path)[0]["clk_offset_ns"] == pytest.approx(0.0, abs=1e-6)
    for shift in ({2: 0.012, 6: -0.008}, {2: -0.008, 6: 0.012}, {2: 0.008, 6: -0.012}):
        fig, _ = figs(tmp_path, clk_shift=shift)
        assert fig["clk_offset_ns"] == pytest.approx(0.012, abs=1e-6), shift


def test_clk_rise_by_hand_and_the_greatest_in_both_orders(tmp_path):
    # linear ramps, 10 to 90 % in 0.8 of their length: 0.2 ns for the 0.25 ns ramps of the cases
    fig, _ = figs(tmp_path)
    assert fig["clk_rise_ns"] == pytest.approx(0.2, abs=1e-6)
    fig, _ = figs(tmp_path, clk_ramp={2: 0.5, 6: 0.4})
    assert fig["clk_rise_ns"] == pytest.approx(0.4, abs=1e-6)
    fig, _ = figs(tmp_path, clk_ramp={2: 0.4, 6: 0.5})
    assert fig["clk_rise_ns"] == pytest.approx(0.4, abs=1e-6)
    # a slow edge, its 10 % point 0.6 ns before its crossing: 1.2 ns from 10 to 90 %
    fig, _ = figs(tmp_path, clk_ramp={3: 1.5})
    assert fig["clk_rise_ns"] == pytest.approx(1.2, abs=1e-6)


def test_clk_rise_without_its_90_percent_fails(tmp_path):
    with pytest.raises(CurveError, match="CLK does not rise from 10 to 90 %"):
        figs(tmp_path, clk_top={3: 0.89})
    figs(tmp_path, clk_top={3: 0.91})


# --- the post as signoff runs it

def test_post_prints_the_figures(tmp_path):
    done = run_case(tmp_path, cases.text(cases.waves(bl_start={2: 0.8})), cases.long_text())
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "errors") == ["errors = 0"]
    assert printed(done.stdout, "rd_latch_to_rbl_ns") == ["rd_latch_to_rbl_ns = 0.3400"]
    assert printed(done.stdout, "wwl_fall_to_wbl_ns") == ["wwl_fall_to_wbl_ns = 0.3400"]
    assert printed(done.stdout, "rd_hold_ns") == ["rd_hold_ns = 1.0000"]
    assert printed(done.stdout, "rd_hold_edge") == ["rd_hold_edge = 2"]


def test_post_prints_errors(tmp_path):
    done = run_case(tmp_path, cases.text(cases.waves()), cases.long_text(end={"rd3": 0.0}))
    assert done.returncode == 0 and printed(done.stdout, "errors") == ["errors = 1"]
    assert "cycle_post: long high phase: RD = FFF7 at its end, 1 wrong bits with the storage" in done.stdout


def bad_cases():
    good = cases.text(cases.waves())
    lines = good.splitlines()
    garbled = "\n".join(lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:]) + "\n"
    short = "\n".join(lines[:len(lines) // 2]) + "\n"
    swapped = lines[0].split()
    swapped[2], swapped[3] = swapped[3], swapped[2]
    renamed = "\n".join([" ".join(swapped)] + lines[1:]) + "\n"
    nan = "\n".join(lines[:40] + [re.sub(r"\S+$", "nan", lines[40])] + lines[41:]) + "\n"
    back = "\n".join(lines[:40] + [lines[41], lines[40]] + lines[42:]) + "\n"
    storage = lines[0].split()
    gone = storage.index(f"v(xdut.xarr_qb9_4)")
    no_column = "\n".join(" ".join(l.split()[:gone] + l.split()[gone + 1:]) for l in lines) + "\n"
    q_at = lines[0].split().index("v(xdut.xarr_q3_2)")
    garbled_q = "\n".join(lines[:-1] + [" ".join(f if i != q_at else "1.8e+0x" for i, f in enumerate(lines[-1].split()))]) + "\n"
    long = cases.long_text().splitlines()
    long_short = "\n".join(long[:25]) + "\n"
    return {
        "missing waveform": (None, cases.long_text(), "can't read"),
        "missing long high phase": (good, None, "can't read"),
        "garbled waveform": (garbled, cases.long_text(), "not a number"),
        "short waveform": (short, cases.long_text(), "not 0 to"),
        "columns": (renamed, cases.long_text(), "columns"),
        "nan in the waveform": (nan, cases.long_text(), "not finite"),
        "time going back": (back, cases.long_text(), "time does not rise"),
        "a storage column missing": (no_column, cases.long_text(), "columns"),
        "a storage column garbled": (garbled_q, cases.long_text(), "not a number"),
        "garbled long high phase": (good, "\n".join(long[:3] + [long[3].replace("e", "x", 1)] + long[4:]) + "\n",
                                    "not a number"),
        "short long high phase": (good, long_short, "not 0 to"),
        "long high phase of other vectors": (good, "time v(rd0)\n" + "0 1.8\n" * 30, "columns"),
        "empty long high phase": (good, "", "no header"),
    }


@pytest.mark.parametrize("case", list(bad_cases()))
def test_post_fails_on_a_bad_file(tmp_path, case):
    wave, long, why = bad_cases()[case]
    done = run_case(tmp_path, wave, long)
    assert done.returncode == 1 and why in done.stderr, done.stderr
    assert printed(done.stdout, "errors") == []
