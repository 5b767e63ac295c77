"""The write port's cells do their logic at transistor level (tt, 1.8 V, 27 C, the schematics rendered
by the build): the decoder's 16 codes, the word-line driver's 8, the write driver, the flip-flop with
its inputs valid only inside set-up and hold (architecture, section 3), and the clock cell's order of
edges (CLKD after CLK; PHL high only while CLK and CLKD are both low). The decks are in tests/cases/;
signoff's lvs ties each layout to the schematic simulated here."""
import pytest

from logic_decks import at, built_cells, level, printed, simulate


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    return built_cells(tmp_path_factory, "mb_dec4x16", "mb_wldrv", "mb_wrdrv", "mb_dff", "mb_clkd")


def test_decoder_selects_one_line_per_code(spice, tmp_path):
    data, _ = simulate("dec4x16", spice, tmp_path)
    for code in range(16):
        row = at(data, code * 2e-9 + 1.9e-9)
        address = sum(level(row[1 + k]) << k for k in range(4))
        assert address == code
        assert [level(v) for v in row[5:21]] == [int(i == code) for i in range(16)], f"code {code}"


def test_word_line_driver_is_and3(spice, tmp_path):
    data, _ = simulate("wldrv", spice, tmp_path)
    for code in range(8):
        row = at(data, code * 2e-9 + 1.9e-9)
        sel, en1, en2, wl = (level(v) for v in row[1:5])
        assert (sel, en1, en2) == (code & 1, code >> 1 & 1, code >> 2 & 1)
        assert wl == (sel & en1 & en2), f"code {code}"


def test_write_driver_drives_both_bit_lines(spice, tmp_path):
    data, _ = simulate("wrdrv", spice, tmp_path)
    for step in range(4):
        d, wbl, wblb = (level(v) for v in at(data, step * 2e-9 + 1.9e-9)[1:4])
        assert (d, wbl, wblb) == (step % 2, step % 2, 1 - step % 2)


def test_flip_flop_takes_d_at_the_rising_edge_only(spice, tmp_path):
    data, _ = simulate("dff", spice, tmp_path)
    expected = [1, 0, 1, 1, 0]  # D inside each edge's window; outside it D is the opposite
    for k, bit in enumerate(expected):
        edge = (k + 1) * 10e-9
        # just before the next edge (D has been the opposite for 9 ns), Q still holds the sampled bit
        assert level(at(data, edge + 9.8e-9)[3]) == bit, f"edge {k + 1}"
        assert level(at(data, edge + 2e-9)[3]) == bit, f"edge {k + 1}"


def test_clock_cell_orders_the_falling_edge(spice, tmp_path):
    data, output = simulate("clkd", spice, tmp_path)
    fall, rise = printed(output, "clkd_fall_ns"), printed(output, "clkd_rise_ns")
    phl_rise, phl_fall = printed(output, "phl_rise_ns"), printed(output, "phl_fall_ns")
    assert 0.2 < fall < 2.0 and 0.2 < rise < 2.0
    # PHL rises only after CLKD has fallen, and falls within a few gate delays of CLK rising
    assert phl_rise > fall
    assert 0 < phl_fall < 0.3
    # CLK rises at 2 ns and every 10 ns: PHL is low through the high phase, still low just after CLK
    # falls (CLKD not yet fallen), high once CLKD has fallen, and low again after the next rise
    rise = 2e-9 + 0.1e-9
    fall = rise + 5e-9
    phl = lambda t: level(at(data, t)[3])  # noqa: E731
    assert phl(rise + 2.5e-9) == 0
    assert phl(fall + 0.05e-9) == 0
    assert phl(fall + (phl_rise + 0.3) * 1e-9) == 1
    assert phl(rise + 10e-9 + (phl_fall + 0.3) * 1e-9) == 0
