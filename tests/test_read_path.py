"""The read path's breakdown (benches/char/read_path.py) on synthetic piecewise-linear waves, whose
crossings are known by hand. No simulation."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import read_path as rp  # noqa: E402
from wrdata import CurveError  # noqa: E402

VDD = 1.8
T = np.round(np.arange(0.0, 40.0, 0.01), 6)
OLD, NEW = rp.gen.ROW_A, rp.gen.ROW_B           # the read after a read: RA from row 5 to row 10
WORD = rp.gen.NOTW


def step(start, at, end=None):
    """A level from START (0 or 1) through vdd/2 at AT with a 0.2 ns ramp, to END (default the other)."""
    end = 1 - start if end is None else end
    return np.interp(T, [0.0, at - 0.1, at + 0.1, 40.0], [start * VDD, start * VDD, end * VDD, end * VDD])


def waves(ra_at=None, sel=(21.5, 21.6), rd0=None, ren_l=21.3, rwl=22.3):
    """The read at access edge 2 (22 ns): RA through vdd/2 at 21.0, row 5's select falling at sel[0] and row
    10's rising at sel[1], REN_l at 21.3, RWL10 at 22.3; every bit reading 0 has its RBL fall 0.5 ns and its
    RD 0.6 ns + 0.01 j after RWL; RA_l bit i follows its RA bit 0.2 + 0.01 i ns later; rd0 {bit: t} moves a 0-bit's RD; bits reading 1 rise at 23.1."""
    w = {"time": T, "vdd": np.full_like(T, VDD), "clk": step(0, 22.0)}
    for i in range(4):
        w[f"ra{i}"] = step(OLD >> i & 1, (ra_at or {}).get(i, 21.0))
        w[f"ra_l{i}"] = step(OLD >> i & 1, (ra_at or {}).get(i, 21.0) + 0.2 + 0.01 * i)
    w["ren_l"] = step(0, ren_l)
    w[f"rdec{OLD}"], w[f"rdec{NEW}"] = step(1, sel[0]), step(0, sel[1])
    w[f"rwl{NEW}"] = step(0, rwl)
    for j in range(16):
        one = WORD >> j & 1
        w[f"rbl{j}"] = np.full_like(T, VDD) if one else step(1, rwl + 0.5)
        w[f"rd{j}"] = step(0, 23.1) if one else step(1, (rd0 or {}).get(j, rwl + 0.6 + 0.01 * j))
    return w


def test_breakdown_by_hand():
    fig = rp.breakdown(waves(), 2, WORD, OLD, NEW)
    zeros = [j for j in range(16) if not WORD >> j & 1]
    assert fig["slow0_bit"] == zeros[-1]
    assert fig == pytest.approx({"ra_to_select_ns": 0.6, "ra_to_latch_ns": 0.23, "select_margin_ns": 0.4, "clk_to_rwl_ns": 0.3,
                                 "slow0_bit": zeros[-1], "rwl_to_rbl_ns": 0.5, "rbl_to_rd_ns": 0.1 + 0.01 * zeros[-1],
                                 "clk_to_rd0_ns": 0.9 + 0.01 * zeros[-1], "read_ns": 1.1}, abs=1e-6)


def test_select_settles_at_the_later_of_its_two_moves():
    for sel in ((21.5, 21.7), (21.7, 21.5)):
        fig = rp.breakdown(waves(sel=sel), 2, WORD, OLD, NEW)
        assert fig["ra_to_select_ns"] == pytest.approx(0.7) and fig["select_margin_ns"] == pytest.approx(0.3)


def test_enable_is_the_later_of_clk_and_ren_l():
    assert rp.breakdown(waves(ren_l=22.2), 2, WORD, OLD, NEW)["select_margin_ns"] == pytest.approx(0.6)
    assert rp.breakdown(waves(ren_l=21.8), 2, WORD, OLD, NEW)["select_margin_ns"] == pytest.approx(0.4)


def test_ra_is_its_last_bit_and_the_slowest_zero_in_both_orders():
    assert rp.breakdown(waves(ra_at={2: 21.1}), 2, WORD, OLD, NEW)["ra_to_select_ns"] == pytest.approx(0.5)
    a, b = [j for j in range(16) if not WORD >> j & 1][:2]
    for slow, other in ((a, b), (b, a)):
        fig = rp.breakdown(waves(rd0={slow: 23.6, other: 23.5}), 2, WORD, OLD, NEW)
        assert fig["slow0_bit"] == slow and fig["clk_to_rd0_ns"] == pytest.approx(1.6)
        assert fig["read_ns"] == pytest.approx(1.6)


def test_a_missing_crossing_fails():
    w = waves()
    w[f"rwl{NEW}"] = np.zeros_like(T)
    with pytest.raises(CurveError, match="rwl10 does not rise"):
        rp.breakdown(w, 2, WORD, OLD, NEW)


def test_deck_saves_the_read_path(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("* access\n.control\nsave v(vdd) v(clk)\ntran 10p 66n 0 100p\nwrdata access.dat v(vdd) v(clk)\n.endc\n.end\n")
    text = rp.deck(run)
    assert "save v(vdd) v(clk) " + " ".join(rp.INNER) in text
    assert "wrdata access.dat v(vdd) v(clk)\nwrdata read_path.dat v(clk) v(vdd)" in text
    run.write_text("* not an access run\n.control\ntran 10p 66n\n.endc\n.end\n")
    with pytest.raises(CurveError, match="not an access run"):
        rp.deck(run)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(CurveError, match="can't read"):
        rp.waves_of(tmp_path / "none.dat")
    cols = ["time", "v(clk)", "v(vdd)"] + [f"v(rd{j})" for j in range(16)] + rp.INNER
    rows = [" ".join(["0"] * len(cols))] * 60
    rows[30] = rows[30].replace("0", "x", 1)
    (tmp_path / "g.dat").write_text(" ".join(cols) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(CurveError, match="not a number"):
        rp.waves_of(tmp_path / "g.dat")
