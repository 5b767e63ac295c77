"""The read port's cells do their logic at transistor level (tt, 1.8 V, 27 C, the schematics rendered
by the build): the RA/REN latch (open while CLK and CLKD are both low, closed by either), the column
controls (PHLB = CLK | CLKD, RE = CLK & REN_L, REB = !RE), the word-line pair's 16 codes, and one read
column (precharge, sense, RD latch) through a read of 0, a read of 1 and an idle cycle (architecture,
section 3; design review, S1). The decks are in tests/cases/; signoff's lvs ties each layout to the
schematic simulated here. The read column bench (benches/char/) times them; these only check function."""
import pytest

from logic_decks import at, built_cells, level, simulate


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    return built_cells(tmp_path_factory, "mb_latch", "mb_rdctl", "mb_wldrv2", "mb_rbl", "mb_rdlat")


def test_latch_opens_on_clkd_and_closes_on_clk(spice, tmp_path):
    data, _ = simulate("latch", spice, tmp_path)
    q = lambda t: level(at(data, t * 1e-9)[4])  # noqa: E731
    assert q(1.9) == 1   # open: D = 1
    assert q(4.5) == 1   # closed by CLK at 2 ns with 1, CLKD still low; D fell 0.3 ns after CLK
    assert q(5.9) == 1   # CLK low again, CLKD high: still closed
    assert q(7.5) == 0   # open from CLKD's fall at 6 ns: D = 0
    assert q(10.5) == 0  # closed at 8 ns with 0; D rose 0.3 ns after CLK
    assert q(11.9) == 0  # CLK low, CLKD high: still closed
    assert q(13.5) == 1  # open from 12 ns: D = 1


def test_column_controls(spice, tmp_path):
    data, _ = simulate("rdctl", spice, tmp_path)
    for code in range(8):
        clk, clkd, ren, phlb, re, reb = (level(v) for v in at(data, code * 2e-9 + 1.9e-9)[1:7])
        assert (clk, clkd, ren) == (code & 1, code >> 1 & 1, code >> 2 & 1)
        assert phlb == (clk | clkd), f"code {code}"
        assert re == (clk & ren) and reb == 1 - re, f"code {code}"


def test_word_line_pair_is_two_and3(spice, tmp_path):
    data, _ = simulate("wldrv2", spice, tmp_path)
    for code in range(16):
        sel0, sel1, en1, en2, wl0, wl1 = (level(v) for v in at(data, code * 2e-9 + 1.9e-9)[1:7])
        assert (sel0, sel1, en1, en2) == (code & 1, code >> 1 & 1, code >> 2 & 1, code >> 3 & 1)
        assert (wl0, wl1) == (sel0 & en1 & en2, sel1 & en1 & en2), f"code {code}"


def test_read_column_reads_zero_then_one_and_holds_through_idle(spice, tmp_path):
    both = tmp_path / "column.spice"
    both.write_text((spice / "mb_rbl.spice").read_text() + (spice / "mb_rdlat.spice").read_text())
    data, _ = simulate("column", spice, tmp_path / "run", cell=both)
    rd = lambda t: level(at(data, t * 1e-9)[3])  # noqa: E731
    assert level(at(data, 1.9e-9)[1]) == 1  # RBL precharged
    assert rd(6.9) == 0    # read of 0: the stack pulls RBL down, RD follows
    assert rd(11.9) == 0   # held while CLK is low and RBL precharges again
    assert rd(16.9) == 1   # read of 1: RBL stays high
    assert rd(21.9) == 1   # held
    assert rd(26.9) == 1   # idle cycle (RE low): RD holds (S1)
