"""Tests of the leakage bench (benches/leakage.sp) and of its hand sum (benches/leakage_hand.py).

The deck's own checks (the checkerboard stored and read, the current positive, finite and settled
within 1 % between 5 and 10 us) run on stand-ins of mb_rf16x16 whose current and storage nets are
known (tests/cases/leakage_stand_in.py): a case just inside and just past each limit, a settle in
both directions, a missing array and a garbled netlist. The hand sum's parsing and comparison are
tested on written outputs. The comparison itself (doc/leakage.md): the bench on the schematic at
tt against the hand sum at tt.
"""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))
import leakage_hand  # noqa: E402
import leakage_stand_in  # noqa: E402
import run_deck  # noqa: E402

DECK = ROOT / "benches" / "leakage.sp"


def bench(cell, folder, **kw):
    """Run the deck with netlist CELL; its array_ua lines' values."""
    output = run_deck.run(DECK, folder, cell=cell, **kw)
    return [float(line.split("=")[1]) for line in output.splitlines() if line.split("=")[0].strip() == "array_ua"]


def test_stand_ins_are_what_their_generator_writes(tmp_path):
    for path in leakage_stand_in.write(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


def test_good_stand_in_prints_its_current_once(tmp_path):
    assert bench(CASES / "leakage_good.spice", tmp_path) == [pytest.approx(0.05, rel=1e-4)]


@pytest.mark.parametrize("case", ["rise_0v99", "fall_0v99"])
def test_settle_within_1_percent_passes_either_way(tmp_path, case):
    assert bench(CASES / f"leakage_{case}.spice", tmp_path) == [pytest.approx(0.05, rel=1e-4)]


@pytest.mark.parametrize("case", ["rise_1v01", "fall_1v01"])
def test_settle_past_1_percent_fails_either_way(tmp_path, case):
    with pytest.raises(RuntimeError, match="exited 1"):
        bench(CASES / f"leakage_{case}.spice", tmp_path)


def test_a_pa_out_of_vdd_passes(tmp_path):
    assert bench(CASES / "leakage_plus_1pa.spice", tmp_path) == [pytest.approx(1e-6, rel=1e-3)]


def test_a_pa_into_vdd_fails(tmp_path):
    with pytest.raises(RuntimeError, match="exited 1"):
        bench(CASES / "leakage_minus_1pa.spice", tmp_path)


@pytest.mark.parametrize("case", ["q1_in", "q0_in"])
def test_storage_within_10_percent_of_its_rail_passes(tmp_path, case):
    assert bench(CASES / f"leakage_{case}.spice", tmp_path) == [pytest.approx(0.05, rel=1e-4)]


@pytest.mark.parametrize("case", ["q1_out", "q0_out", "qb1_out", "qb0_out", "flipped", "rd1_out", "rd0_out"])
def test_storage_or_rd_past_10_percent_of_its_rail_fails(tmp_path, case):
    with pytest.raises(RuntimeError, match="exited 1"):
        bench(CASES / f"leakage_{case}.spice", tmp_path)


def test_netlist_without_the_array_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench(CASES / "leakage_noarray.spice", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench(CASES / "leakage_garbled.spice", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        bench(tmp_path / "nowhere.spice", tmp_path)


# The hand sum

KINDS = leakage_hand.kinds()


def printed(values):
    return "\n".join(f"ioff_{leakage_hand.key(k)} = {v}" for k, v in zip(KINDS, values)) + "\n"


def test_an_unknown_arrangement_is_an_error():
    with pytest.raises(leakage_hand.HandError, match="arrangement"):
        leakage_hand.key(("nfet", 0.42, 0.15, "stacked"))


def test_parse_reads_every_kind():
    values = [1e-12 * (i + 1) for i in range(len(KINDS))]
    found = leakage_hand.parse("noise line\n" + printed(values))
    assert [found[k] for k in KINDS] == values


def test_parse_fails_on_a_missing_kind():
    text = printed([1e-12] * len(KINDS)).splitlines()
    with pytest.raises(leakage_hand.HandError, match="0 lines"):
        leakage_hand.parse("\n".join(text[1:]))


def test_parse_fails_on_a_kind_printed_twice():
    text = printed([1e-12] * len(KINDS))
    with pytest.raises(leakage_hand.HandError, match="2 lines"):
        leakage_hand.parse(text + text.splitlines()[0] + "\n")


@pytest.mark.parametrize("value", ["1.2e-1x", "nan", "inf", "-3e-12", "0"])
def test_parse_fails_on_a_garbled_or_not_positive_current(value):
    text = printed([1e-12] * len(KINDS)).replace("= 1e-12", f"= {value}", 1)
    with pytest.raises(leakage_hand.HandError):
        leakage_hand.parse(text)


def test_hand_sum_multiplies_instances_fingers_and_current():
    a, b = ("nfet", 0.42, 0.15, "single"), ("pfet", 1.0, 0.15, "pass")
    table = [("x", 3, "d", a, 2), ("y", 5, "e", b, 1)]
    total, rows = leakage_hand.hand_sum({a: 1e-12, b: 10e-12}, table)
    assert total == pytest.approx(3 * 2 * 1e-12 + 5 * 10e-12)
    assert [r[5] for r in rows] == [pytest.approx(6e-12), pytest.approx(50e-12)]


def test_hand_sum_fails_without_a_current_for_a_kind():
    a, b = ("nfet", 0.42, 0.15, "single"), ("pfet", 1.0, 0.15, "single")
    with pytest.raises(leakage_hand.HandError, match="no off current"):
        leakage_hand.hand_sum({a: 1e-12}, [("x", 1, "d", a, 1), ("y", 1, "e", b, 1)])


@pytest.mark.parametrize("bench_ua, hand_ua", [(1.099, 1.0), (1.0, 1.099)])
def test_agreement_just_inside_the_band_passes_either_way(bench_ua, hand_ua):
    assert leakage_hand.agrees(bench_ua, hand_ua)


@pytest.mark.parametrize("bench_ua, hand_ua", [(1.101, 1.0), (1.0, 1.101), (2.0, 1.0), (1.0, 2.0)])
def test_agreement_just_past_the_band_or_by_2_fails_either_way(bench_ua, hand_ua):
    assert not leakage_hand.agrees(bench_ua, hand_ua)


@pytest.mark.parametrize("bench_ua", [None, float("nan"), -0.07, 0.0, "0.07"])
def test_agreement_of_a_missing_or_garbled_figure_is_an_error(bench_ua):
    with pytest.raises(leakage_hand.HandError):
        leakage_hand.agrees(bench_ua, 0.077)


def test_off_currents_at_tt_are_measured_for_every_kind(tmp_path):
    currents = leakage_hand.measure("tt", 27, 1.8, tmp_path)
    assert set(currents) == set(KINDS)
    # a stack leaks less than one device of its size, and so does a pfet behind a pass device
    for fet, w, l, arrangement in KINDS:
        if arrangement.startswith("stack") or (fet, arrangement) == ("pfet", "pass"):
            assert currents[(fet, w, l, arrangement)] < currents[(fet, w, l, "single")]
    total, _ = leakage_hand.hand_sum(currents)
    assert 0 < total < 1e-6


def test_hand_table_names_devices_of_the_schematic():
    """Every kind of the table is a device size that the macro's schematic holds."""
    import re
    from motif_bank.cells import module
    text = module("mb_rf16x16").schematic()
    sizes = {(fet, float(w), float(l)) for fet, w, l in
             re.findall(r"sky130_fd_pr__(nfet|pfet)_01v8 w=(\S+) l=(\S+)", text)}
    assert sizes
    for fet, w, l, _ in KINDS:
        assert (fet, w, l) in sizes, (fet, w, l)


def test_bench_on_the_schematic_agrees_with_the_hand_sum_at_tt(tmp_path):
    """The comparison of doc/leakage.md: the whole macro's schematic, tt, 1.8 V, 27 C (about 100 s
    of ngspice and 2.8 GB)."""
    from motif_bank.cells import module
    cell = tmp_path / "mb_rf16x16.spice"
    cell.write_text(module("mb_rf16x16").schematic())
    figures = bench(cell, tmp_path / "bench", corner="tt", temp=27, vdd=1.8, timeout=900)
    assert len(figures) == 1 and math.isfinite(figures[0])
    total, _ = leakage_hand.hand_sum(leakage_hand.measure("tt", 27, 1.8, tmp_path / "hand"))
    assert leakage_hand.agrees(figures[0], total * 1e6), (figures[0], total * 1e6)
