"""The read column bench's own code: benches/char/read_column_calc.py and read_column.py.

No simulation: the waveforms are the synthetic ones of tests/cases/read_column_cases.py (piecewise
linear, so every crossing is known by hand), the netlist snippets are written here. The bench itself
runs with `python3 benches/char/read_column.py` (doc/read_column.md).
"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "char"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import read_column  # noqa: E402
import read_column_calc as rc  # noqa: E402
import read_column_cases as cases  # noqa: E402
from wrdata import CurveError  # noqa: E402

VDD = 1.8
HALF = VDD / 2


def figures(case, **change):
    return rc.read_figures(cases.as_arrays(cases.waves(case, **change)), case, VDD)


def test_cases_are_what_their_generator_writes(tmp_path):
    for path in cases.write(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


def test_deck_clock_is_the_calculation_s():
    """The deck's CLK crosses vdd/2 at the times read_column_calc.py looks for."""
    line = next(l for l in (ROOT / "benches/char/read_column.sp").read_text().splitlines() if l.startswith("vclk "))
    pts = re.findall(r"([0-9.]+)n \{([01])\*vdd\}", line)
    t = [float(a) for a, _ in pts]
    v = [int(b) for _, b in pts]
    rises = [(t[k] + t[k + 1]) / 2 for k in range(len(t) - 1) if v[k] == 0 and v[k + 1] == 1]
    falls = [(t[k] + t[k + 1]) / 2 for k in range(len(t) - 1) if v[k] == 1 and v[k + 1] == 0]
    assert rises == list(rc.EDGES_NS) and falls == list(rc.FALLS_NS)


# --- crossings


def test_crossing_by_hand():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert rc.crossing(t, v, 1.5, "rise", 0, 4) == pytest.approx(1.5)
    assert rc.crossing(t, v, 1.5, "fall", 0, 4) == pytest.approx(2.5)
    assert rc.crossing(t, v, 0.5, "rise", 0, 4, "last") == pytest.approx(0.5)
    assert rc.crossing(t, v, 0.5, "fall", 0, 4, "last") == pytest.approx(3.5)
    assert rc.crossing(t, v, 1.5, "fall", 0, 2) is None          # the fall lies outside the window
    assert rc.crossing(t, v, 2.5, "rise", 0, 4) is None          # never reached
    with pytest.raises(ValueError):
        rc.crossing(t, v, 1.0, "up", 0, 4)


def test_first_and_last_of_several_crossings():
    t = np.arange(6.0)
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0, 2.0])
    assert rc.crossing(t, v, 1.0, "rise", 0, 5, "first") == pytest.approx(0.5)
    assert rc.crossing(t, v, 1.0, "rise", 0, 5, "last") == pytest.approx(4.5)


def test_nominal_read_of_0_split_by_hand():
    figs, problems = figures(0)
    assert problems == []
    want = {"read0_ns": 1.0, "rwl_ns": 0.3, "rbl_ns": 0.3, "sense_ns": 0.2, "out0_ns": 0.2, "rbl_half_ns": 0.6,
            "read1_idle_ns": 0.5, "rbl_min_v": 0.0, "rd_hold_v": 0.0}
    for key, value in want.items():
        assert figs[key] == pytest.approx(value, abs=1e-9), key
    assert figs["rwl_ns"] + figs["rbl_ns"] + figs["sense_ns"] + figs["out0_ns"] == pytest.approx(figs["read0_ns"])


def test_nominal_read_of_1_by_hand():
    figs, problems = figures(1)
    assert problems == []
    for key, value in {"read1_ns": 0.5, "re_ns": 0.2, "out1_ns": 0.3, "rwl1_ns": 0.3, "read0_idle_ns": 1.0,
                       "rbl1_min_v": VDD, "sb1_max_v": 0.0}.items():
        assert figs[key] == pytest.approx(value, abs=1e-9), key


def test_sense_before_the_bit_line_gives_a_negative_segment():
    """Crossings in the other order: SB (a skewed inverter) through vdd/2 before RBL is; the sum holds."""
    figs, problems = figures(0, sb0=cases.steps(0.0, [(12.5, VDD), (23.45, 0.0)], width=0.1))
    assert problems == []
    assert figs["sense_ns"] == pytest.approx(-0.1)
    assert figs["out0_ns"] == pytest.approx(0.5)
    assert figs["rwl_ns"] + figs["rbl_ns"] + figs["sense_ns"] + figs["out0_ns"] == pytest.approx(figs["read0_ns"])


def test_rd_that_moves_first_is_timed_at_its_last_crossing():
    """Architecture, section 3: RD may move before it settles; the read ends at the last crossing."""
    rd = cases.steps(0.0, [(2.5, VDD), (12.6, 0.0), (12.8, VDD), (13.4, 0.0), (37.5, VDD)])
    figs, problems = figures(0, rd0=rd)
    assert problems == [] and figs["read0_ns"] == pytest.approx(1.4)


def test_rd_that_never_crosses_prints_the_high_phase():
    """A stuck read is the window's length, flagged, never a void figure (architecture, section 2)."""
    figs, problems = figures(0, rd0=cases.steps(0.0, [(2.5, VDD), (37.5 - 20, VDD)]))
    assert figs["read0_ns"] == pytest.approx(10.0) and figs["rd_crossed0"] == 0.0
    assert any("RD does not fall" in p for p in problems)
    assert "rwl_ns" not in figs and "out0_ns" not in figs


def test_rd_that_crosses_and_returns_is_not_a_read():
    rd = cases.steps(0.0, [(2.5, VDD), (13.0, 0.0), (20.0, VDD), (37.5 + 5, VDD)])
    figs, problems = figures(0, rd0=rd)
    assert figs["rd_crossed0"] == 0.0 and figs["read0_ns"] == pytest.approx(10.0)
    assert any("ends the high phase" in p for p in problems)


def test_wrong_first_read_is_a_problem():
    figs, problems = figures(0, rd0=cases.steps(0.0, [(13.0 - 0.0, 0.0), (37.5, VDD)]))
    assert any("the first read" in p for p in problems)


@pytest.mark.parametrize("level, bad", [(0.179, False), (0.181, True)])
def test_second_word_line_just_past_ten_percent(level, bad):
    figs, problems = figures(0, rwl10=cases.pulse(2.3, 7.2) + cases.pulse(14.0, 16.0, high=level) + cases.pulse(37.3, 42.2))
    assert figs["rwl_other_max_v"] == pytest.approx(level)
    assert any("second read word line" in p for p in problems) == bad


@pytest.mark.parametrize("level, bad", [(0.179, False), (0.181, True)])
def test_idle_word_line_just_past_ten_percent(level, bad):
    figs, problems = figures(1, rwl3=cases.pulse(28.0, 29.0, high=level))
    assert figs["rwl_idle_max_v"] == pytest.approx(level)
    assert any("idle cycle" in p for p in problems) == bad


@pytest.mark.parametrize("case", [0, 1])
@pytest.mark.parametrize("move, bad", [(0.899, False), (0.901, True)])
def test_rd_held_through_the_idle_cycle_just_past_half(case, move, bad):
    nominal = cases.waves(case)["rd0"]
    level = move if case == 0 else VDD - move
    rd = [p for p in nominal if p[0] < 25.0] + [(29.9, VDD * case), (30.0, level), (30.1, VDD * case)] \
        + [p for p in nominal if p[0] > 35.0]
    figs, problems = figures(case, rd0=rd)
    assert figs["rd_hold_v"] == pytest.approx(move)
    assert any("idle cycle" in p for p in problems) == bad


@pytest.mark.parametrize("level, bad", [(0.899, False), (0.901, True)])
def test_sense_output_while_reading_1_just_past_half(level, bad):
    figs, problems = figures(1, sb0=cases.steps(0.0, [(2.8, VDD), (8.45, 0.0), (14.0, level), (14.5, 0.0),
                                                      (37.8, VDD), (43.45, 0.0)], width=0.1))
    assert figs["sb1_max_v"] == pytest.approx(level)
    assert any("SB reaches" in p for p in problems) == bad


# --- waveform files


@pytest.mark.parametrize("case", [0, 1])
def test_files_give_the_same_figures_as_the_waves(case):
    from_file, problems = rc.read_figures(rc.read_waves(CASES / f"read_column_case{case}.dat"), case, VDD)
    direct, _ = figures(case)
    assert problems == [] and from_file.keys() == direct.keys()
    for key in direct:
        assert from_file[key] == pytest.approx(direct[key], abs=1e-9), key


@pytest.mark.parametrize("name, message", [
    ("missing", "can't read"), ("garbled", "not a number"), ("short", "before the high phase of edge 4"),
    ("swapped", "columns")])
def test_bad_waveform_file_fails(name, message):
    with pytest.raises(CurveError, match=message):
        rc.read_waves(CASES / f"read_column_{name}.dat")


def test_short_file_is_enough_for_the_sweep():
    waves = rc.read_waves(CASES / "read_column_short.dat", edges=rc.SHORT_EDGES)
    figs, problems = rc.read_figures(waves, 0, VDD, edges=rc.SHORT_EDGES)
    assert problems == [] and figs["read0_ns"] == pytest.approx(1.0) and "read1_idle_ns" not in figs


def test_file_without_clock_edge_fails():
    with pytest.raises(CurveError, match="CLK does not rise"):
        rc.read_figures(rc.read_waves(CASES / "read_column_noclk.dat"), 0, VDD)


# --- the deck's meas lines against the waveform


def deck_output(case, **shift):
    """ngspice's lines for the nominal waves, each crossing moved by shift[name] ns."""
    w = cases.as_arrays(cases.waves(case))
    lines = []
    for name, (wave, sense, which, lo, hi) in rc.DECK_CROSSINGS.items():
        at = rc.any_crossing(w["time"], w[wave], HALF, sense, lo, hi, which)
        if at is None:
            lines.append(f"Error: measure  {name}  when(WHEN) : out of interval")
        else:
            lines.append(f"{name}                =  {(at + shift.get(name, 0.0)) * 1e-9:.6e}")
    low = rc.extreme(w["time"], w["rbl0"], 12.0, 22.0, "min")
    lines.append(f"rbl2_min_v          =  {low + shift.get('rbl2_min_v', 0.0):.6e} at= 1.3e-08")
    return w, "\n".join(lines) + "\n"


@pytest.mark.parametrize("case", [0, 1])
def test_deck_and_waveform_agree(case):
    w, out = deck_output(case)
    assert rc.compare_with_deck(w, out, VDD) == []
    if case == 1:
        assert "Error: measure  rbl2_s" in out   # no fall when a 1 is read: accepted


@pytest.mark.parametrize("shift, bad", [(0.0019, False), (0.0021, True), (-0.0021, True)])
def test_deck_crossing_just_past_two_picoseconds(shift, bad):
    w, out = deck_output(0, rd2_s=shift)
    assert bool(rc.compare_with_deck(w, out, VDD)) == bad


def test_deck_meas_failed_where_the_waveform_crosses():
    w, out = deck_output(0)
    out = re.sub(r"^sb2_s .*$", "Error: measure  sb2_s  when(WHEN) : out of interval", out, flags=re.M)
    assert any("sb2_s" in x for x in rc.compare_with_deck(w, out, VDD))


def test_deck_figure_missing_or_other_meas_failed():
    w, out = deck_output(0)
    assert any("not printed" in x for x in rc.compare_with_deck(w, re.sub(r"^re2_s .*\n", "", out, flags=re.M), VDD))
    assert any("rbl2_min_v" in x for x in rc.compare_with_deck(w, re.sub(r"^rbl2_min_v .*\n", "", out, flags=re.M), VDD))
    extra = out + "Error: measure  other_s  when(WHEN) : out of interval\n"
    assert any("other_s" in x for x in rc.compare_with_deck(w, extra, VDD))


# --- the operating point and the corner's verdict

OP_OUT = """rbl_op_v = 1.800000e+00
sb_op_v = 7.6e-07
ren_l_op_v = 1.8e+00
rwl_op_v = 1.8e+00
re_op_v = 1.8e+00
phlb_op_v = 1.8e+00
rd_op_v = {rd}
rbl_late_v          =  {late}
"""


def test_op_figures_and_suffix():
    figs, problems = rc.op_figures(OP_OUT.format(rd="1.79e+00", late="1.8"), VDD, "_nokeeper")
    assert figs == {"rbl_op_nokeeper_v": 1.8, "rd_op_nokeeper_v": 1.79} and problems == []


def test_op_missing_line_fails():
    with pytest.raises(CurveError, match="rd_op_v"):
        rc.op_figures(OP_OUT.format(rd="1.8", late="1.8").replace("rd_op_v = 1.8\n", ""), VDD)


@pytest.mark.parametrize("level, bad", [(1.619, True), (1.621, False)])
def test_op_not_in_the_high_phase_just_past_ninety_percent(level, bad):
    _, problems = rc.op_figures(OP_OUT.format(rd="1.8", late="1.8").replace("ren_l_op_v = 1.8e+00", f"ren_l_op_v = {level}"), VDD)
    assert bool(problems) == bad


@pytest.mark.parametrize("late, bad", [(1.7991, False), (1.7989, True), (1.8011, True)])
def test_rbl_not_settled_just_past_a_millivolt(late, bad):
    _, problems = rc.op_figures(OP_OUT.format(rd="1.8", late=late), VDD)
    assert any("still moves" in p for p in problems) == bad


@pytest.mark.parametrize("read, bad", [(2.999, False), (3.001, True)])
def test_read_just_past_the_access_limit(read, bad):
    figs = {"read_ns": read, "rd_op_v": VDD}
    assert bool(rc.corner_problems(figs, VDD, 3.0)) == bad


@pytest.mark.parametrize("rd, bad", [(0.899, True), (0.901, False)])
def test_rd_at_the_operating_point_just_past_half(rd, bad):
    assert bool(rc.corner_problems({"read_ns": 1.0, "rd_op_v": rd}, VDD, 3.0)) == bad


@pytest.mark.parametrize("order", [("read0_ns", "read1_idle_ns"), ("read1_idle_ns", "read0_ns")])
def test_slowest_read_either_order(order):
    figs = {"read0_ns": 1.0, "read1_ns": 0.5, "read0_idle_ns": 0.7, "read1_idle_ns": 0.6}
    figs[order[0]], figs[order[1]] = 1.2, 1.1
    assert rc.slowest_read(figs) == order[0]
    with pytest.raises(KeyError):
        rc.slowest_read({"read0_ns": 1.0})


# --- worst over corners


@pytest.mark.parametrize("name, values, want", [
    ("read_ns", {"a": 1.0, "b": 2.0}, ("b", 2.0)), ("read_ns", {"b": 2.0, "a": 1.0}, ("b", 2.0)),
    ("rd_op_v", {"a": 1.7, "b": 1.6}, ("b", 1.6)), ("rd_op_v", {"b": 1.6, "a": 1.7}, ("b", 1.6)),
    ("rbl_min_v", {"a": 0.01, "b": 0.02}, ("b", 0.02)), ("rbl1_min_v", {"a": 1.5, "b": 1.4}, ("b", 1.4)),
    ("read_ns", {"a": 1.0, "b": 1.0}, ("a", 1.0)),
])
def test_worst_in_both_orders(name, values, want):
    assert rc.worst({c: {name: v} for c, v in values.items()}, name) == want


def test_worst_refuses_a_missing_or_nan_figure():
    with pytest.raises(KeyError):
        rc.worst({"a": {"read_ns": 1.0}, "b": {}}, "read_ns")
    with pytest.raises(ValueError):
        rc.worst({"a": {"read_ns": float("nan")}}, "read_ns")


def test_merge_keeps_the_worse_of_two_cases():
    figs, source = {}, {}
    read_column.merge(figs, source, {"rd_hold_v": 0.01, "rwl_other_max_v": 0.002}, "case0")
    read_column.merge(figs, source, {"rd_hold_v": 0.005, "rwl_other_max_v": 0.003}, "case1")
    assert figs == {"rd_hold_v": 0.01, "rwl_other_max_v": 0.003}
    assert source == {"rd_hold_v": "case0", "rwl_other_max_v": "case1"}


# --- the sweep's verdict


@pytest.mark.parametrize("flip", [False, True])
def test_sweep_verdict(flip):
    table = {
        1.0: {"ss": (1.5, True), "sf": (1.4, True)},
        2.0: {"ss": (2.9, True), "sf": (3.2, False)},    # over, but RD never crossed there
        3.0: {"ss": (3.1, True), "sf": (10.0, False)},
        4.0: {"ss": (10.0, False), "sf": (10.0, False)},
    }
    if flip:
        table = {k: dict(reversed(list(v.items()))) for k, v in reversed(list(table.items()))}
    assert read_column.sweep_verdict(table, 3.0) == (3.0, 2.0)
    assert read_column.sweep_verdict({1.0: {"ss": (2.0, True)}}, 3.0) == (None, None)


# --- netlist variants

RBL_EXTRACTED = """* mb_rbl, as Magic writes it
.subckt mb_rbl RBL PHLB SB VDD VSS
X0 SB RBL VDD VDD sky130_fd_pr__pfet_01v8 ad=0.34 pd=2.5 as=0.17 ps=1.2 w=0.84 l=0.15
X1 VDD SB RBL VDD sky130_fd_pr__pfet_01v8 ad=0.17 pd=1.2 as=0.17 ps=1.2 w=0.84 l=1
X2 RBL PHLB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.17 pd=1.2 as=0.34 ps=2.5 w=0.84 l=0.15
X3 SB RBL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.27 pd=2.1 as=0.27 ps=2.1 w=0.42 l=0.15
C0 RBL VSS 1.1e-15
.ends mb_rbl
"""


def test_without_keeper_moves_only_the_keeper_off_rbl():
    text = rc.without_keeper(RBL_EXTRACTED, 1.0)
    before, after = RBL_EXTRACTED.splitlines(), text.splitlines()
    changed = [(b, a) for b, a in zip(before, after) if b != a]
    assert changed == [("X1 VDD SB RBL VDD sky130_fd_pr__pfet_01v8 ad=0.17 pd=1.2 as=0.17 ps=1.2 w=0.84 l=1",
                        "X1 VDD SB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.17 pd=1.2 as=0.17 ps=1.2 w=0.84 l=1")]


def test_without_keeper_the_schematic_too():
    text = "\n".join([".subckt mb_rbl RBL PHLB SB VDD VSS",
                      "XKEEP RBL SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 m=1", ".ends mb_rbl"])
    assert "XKEEP VDD SB VDD VDD" in rc.without_keeper(text, 1.0)


@pytest.mark.parametrize("text", [RBL_EXTRACTED.replace("l=1\n", "l=2\n"),                       # no keeper of that length
                                  RBL_EXTRACTED.replace("X2 RBL PHLB", "X2 RBL SB").replace("w=0.84 l=0.15\nX3", "w=0.84 l=1\nX3"),
                                  RBL_EXTRACTED.replace("mb_rbl", "mb_other")])
def test_without_keeper_refuses_none_or_two(text):
    with pytest.raises(ValueError):
        rc.without_keeper(text, 1.0)


ARRAY = """.subckt mb_array16x16 RBL0 VDD VSS
X7 x5_0_rx RWL5 RBL0 VSS sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.69 as=0.11 ps=1.41 w=0.42 l=0.15
X8 VSS qb5_0 x5_0_rx VSS sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.41 as=0.05 ps=0.69 w=0.42 l=0.15
X9 VSS qb5_1 x5_1_rx VSS sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.41 as=0.05 ps=0.69 w=0.42 l=0.15
X10 qb5_0 q5_0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.08 as=0.09 ps=0.88 w=0.55 l=0.15
.ends mb_array16x16
"""


def test_lengthen_read_stack_changes_one_device():
    text = rc.lengthen_read_stack(ARRAY, 5, 0, 2.5)
    changed = [(b, a) for b, a in zip(ARRAY.splitlines(), text.splitlines()) if b != a]
    assert changed == [(ARRAY.splitlines()[2], ARRAY.splitlines()[2].replace("l=0.15", "l=2.5"))]
    with pytest.raises(ValueError):
        rc.lengthen_read_stack(ARRAY, 6, 0, 2.5)


# --- the second simulation's calculations


def test_discharge_integral_by_hand():
    """Constant C and i: t = C (vdd/2) / i; 20 fF, 100 uA, 0.9 V: 0.18 ns."""
    v = np.linspace(0, VDD, 50)
    t = rc.discharge_ns(v, np.full(50, 100e-6), np.array([0.0, VDD]), np.array([20e-15, 20e-15]), VDD)
    assert t == pytest.approx(0.18, rel=1e-6)
    # i falling linearly from 100 uA at vdd to 50 uA at vdd/2: t = C dV/(i1 - i0) ln(i1/i0)
    v = np.linspace(HALF, VDD, 50)
    i = np.interp(v, [HALF, VDD], [50e-6, 100e-6])
    t = rc.discharge_ns(v, i, np.array([0.0, VDD]), np.array([20e-15, 20e-15]), VDD, points=4000)
    assert t == pytest.approx(20e-15 * HALF / 50e-6 * np.log(2) * 1e9, rel=1e-4)
    with pytest.raises(ValueError):
        rc.discharge_ns(v, i - 60e-6, np.array([0.0, VDD]), np.array([20e-15, 20e-15]), VDD)


def test_zero_level_is_the_highest_turn():
    v = np.array([0.0, 0.5, 1.0, 1.5, 1.8])
    assert rc.zero_level(v, np.array([-1.0, 1.0, -1.0, -1.0, 1.0])) == pytest.approx(1.65)
    with pytest.raises(ValueError):
        rc.zero_level(v, np.ones(5))


def test_hand_capacitance_lines():
    out = "\n".join(f"hand_c {0.9 + k * 0.075:g} {20e-15 + k * 1e-16:.5E}" for k in range(13)) + "\n"
    levels, caps = rc.hand_capacitance(out)
    assert len(levels) == 13 and caps[0] == pytest.approx(20e-15)
    with pytest.raises(CurveError):
        rc.hand_capacitance(out.replace("hand_c 0.9 ", "hand_c 0.9 -"))
    with pytest.raises(CurveError):
        rc.hand_capacitance("\n".join(out.splitlines()[:12]))


def write_sweep(path, levels, rows_of):
    lines = [" ".join(rc.HAND_COLUMNS)]
    for level in levels:
        lines += [f"{v:.6f} {i:.6e} 0 {qb5} {qb6} {level}" for v, i, qb5, qb6 in rows_of(level)]
    path.write_text("\n".join(lines) + "\n")


def test_hand_sweep_two_levels(tmp_path):
    path = tmp_path / "iv.dat"
    vs = np.linspace(VDD, 0, 30)
    write_sweep(path, [0.0, VDD], lambda level: [(v, level * 1e-4 * v, VDD, 0) for v in vs])
    levels, v, i = rc.hand_iv(path, 0, VDD)
    assert list(levels) == [0.0, VDD] and v[0] == 0.0 and v[-1] == pytest.approx(VDD)
    assert i.shape == (2, 30) and i[1, -1] == pytest.approx(VDD * VDD * 1e-4)
    assert rc.current_at(levels, v, i, HALF, 1.0) == pytest.approx(HALF * 1e-4 * 1.0)


def test_hand_sweep_refuses_lost_data(tmp_path):
    path = tmp_path / "iv.dat"
    vs = np.linspace(VDD, 0, 60)
    write_sweep(path, [VDD], lambda level: [(v, 1e-4, VDD, 0) for v in vs[:-1]] + [(0.0, 1e-4, HALF, 0)])
    with pytest.raises(CurveError, match="did not hold"):
        rc.hand_iv(path, 0, VDD)
    write_sweep(path, [0.0, VDD], lambda level: [(v, 1e-4, VDD, 0) for v in (vs if level else vs[:-1])])
    with pytest.raises(CurveError, match="sweeps"):
        rc.hand_iv(path, 0, VDD)


def test_stepped_discharge_by_hand():
    """RWL high from the start, 100 uA, 20 fF: RBL falls 0.9 V in C dV / i = 0.18 ns; with RWL at half,
    the current (1e-4 / vdd per volt of RWL) halves and the time doubles."""
    levels = np.array([0.0, VDD])
    v = np.linspace(0, VDD, 10)
    i = np.array([np.zeros(10), np.full(10, 100e-6)])
    cv, cc = np.array([0.0, VDD]), np.array([20e-15, 20e-15])
    t = np.array([0.0, 100.0])
    full = rc.discharge_along(levels, v, i, cv, cc, t, np.full(2, VDD), np.full(2, VDD), VDD, 1.0, 10.0, step=0.0001)
    assert full - 1.0 == pytest.approx(0.18, abs=2e-4)
    half = rc.discharge_along(levels, v, i, cv, cc, t, np.full(2, HALF), np.full(2, VDD), VDD, 1.0, 10.0, step=0.0001)
    assert half - 1.0 == pytest.approx(0.36, abs=2e-4)
    assert rc.discharge_along(levels, v, i, cv, cc, t, np.zeros(2), np.full(2, VDD), VDD, 1.0, 10.0) is None


# --- corners and the limit come from the limits file


def test_corners_and_limit_from_the_limits_file(tmp_path):
    found = read_column.corners()
    assert len(found) == 21 and found[0] == ("tt", "tt", 1.8, 27.0)
    assert ("ss_1v62_m20", "ss", 1.62, -20.0) in found
    assert read_column.read_limit() == 3.0
    empty = tmp_path / "none.toml"
    empty.write_text('kit = "nokit"\n')
    with pytest.raises(ValueError):
        read_column.corners(empty)
    with pytest.raises(ValueError):
        read_column.read_limit(empty)
