"""The access bench: benches/access.sp (its stimulus, read here) and benches/access_post.py (its figures).

No simulation: the waveforms are the synthetic ones of tests/cases/access_cases.py (piecewise linear, so
every crossing and charge is known by hand). The bench itself runs with `signoff sim CONFIG access`
(doc/access.md).
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "access.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "tests"))

import access_cases as cases  # noqa: E402
import access_post as post  # noqa: E402
from bench_post import figures as printed, run_post  # noqa: E402
from deck_sources import window_errors  # noqa: E402
from wrdata import CurveError  # noqa: E402

VDD = cases.VDD
ROW_A, ROW_B = 5, 10


def waves_of(tmp_path, case, name="case"):
    path = tmp_path / f"{name}.dat"
    path.write_text(cases.text(case))
    return post.read_waves(path)


def figs(tmp_path, **change):
    return post.figures(waves_of(tmp_path, cases.waves(**change)))


def run_case(tmp_path, text):
    (tmp_path / post.WAVEFORM).write_text(text)
    return run_post("access_post.py", tmp_path)


def test_cases_are_what_their_generator_writes(tmp_path):
    for path in cases.write(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


# --- the deck's stimulus against the post's expectations and the interface (architecture, section 3)

def deck_lines():
    return DECK.read_text().splitlines()


def pwl(source):
    """[(t ns, level in vdd)] of the deck's source SOURCE."""
    line = next(l for l in deck_lines() if l.split()[:1] == [source])
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    pts = [(float(t.rstrip("n")), 1.0 if v == "{vdd}" else float(v)) for t, v in zip(body[::2], body[1::2])]
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:])), source
    return pts


def level(pts, t):
    ts, vs = zip(*pts)
    return float(np.interp(t, ts, vs))


def moves(pts, start, stop):
    """[(t_start, t_end, up)] of the source's ramps that start inside [start, stop)."""
    return [(a[0], b[0], b[1] > a[1]) for a, b in zip(pts, pts[1:]) if a[1] != b[1] and start <= a[0] < stop]


def word_at(prefix, bits, t):
    return sum((1 << i) for i in range(bits) if level(pwl(f"v{prefix}{i}"), t) > 0.5)


def test_deck_clock_is_the_post_s():
    pts = pwl("vclk")
    for e, f in zip(post.EDGES_NS, post.FALLS_NS):
        rises = [a + (b - a) * 0.5 for a, b, up in moves(pts, e - 1, e + 1) if up]
        falls = [a + (b - a) * 0.5 for a, b, up in moves(pts, f - 1, f + 1) if not up]
        assert rises == [pytest.approx(e)] and falls == [pytest.approx(f)]
    for a, b, _ in moves(pts, 0, 100):
        assert b - a == pytest.approx(0.25)          # 0.2 ns from 10 to 90 %
    # the measured high phases are 10 ns or longer (design review, L3)
    for k in (2, 4):
        assert post.FALLS_NS[k] - post.EDGES_NS[k] >= 10


def test_deck_inputs_are_valid_only_from_setup_to_hold():
    sources = [l.split()[0] for l in deck_lines() if re.match(r"v(wen|wa\d|wd\d+|ren|ra\d) ", l)]
    assert len(sources) == 1 + 4 + 16 + 1 + 4
    for source in sources:
        pts = pwl(source)
        for a, b, _ in moves(pts, 0, 100):
            assert b - a == pytest.approx(0.25), source
        # each input passes vdd/2 into its value 1.0 ns before the edge and out of it 0.3 ns after
        assert window_errors(pts, post.EDGES_NS, 1.0, 0.3, 100.0) == [], source


def test_deck_sequence_is_the_post_s():
    e = post.EDGES_NS
    wen = [level(pwl("vwen"), t) for t in e]
    ren = [level(pwl("vren"), t) for t in e]
    assert wen == [1, 1, 0, 0, 0] and ren == [0, 1, 1, 0, 1]
    assert [word_at("wa", 4, t) for t in e[:2]] == [ROW_A, ROW_B]
    assert [word_at("wd", 16, t) for t in e[:2]] == [post.WORD, post.NOTW]
    assert [word_at("ra", 4, t) for t in (e[1], e[2], e[4])] == [ROW_A, ROW_B, ROW_A]
    assert ROW_A ^ ROW_B == 0xF and post.WORD ^ post.NOTW == 0xFFFF
    # the measured reads: edge 3 reads row B's word after row A's, edge 5 row A's after the idle cycle
    assert post.READS == (("read_after_read_ns", 2, post.NOTW, post.WORD), ("read_after_idle_ns", 4, post.WORD, post.NOTW))
    # the write port is still from edge 3 on: the same WA and WD as edge 2's, WEN low
    for t in e[2:]:
        assert word_at("wa", 4, t) == ROW_B and word_at("wd", 16, t) == post.NOTW


def test_energy_windows_differ_only_by_the_read():
    (i0, i1), (r0, r1) = post.IDLE_WINDOW, post.READ_WINDOW
    assert i1 - i0 == r1 - r0 == 15 and i1 == r0
    assert i0 < post.EDGES_NS[3] - 1.25 and r0 < post.EDGES_NS[4] - 1.25      # each holds its set-up move
    assert level(pwl("vren"), post.EDGES_NS[3]) == 0 and level(pwl("vren"), post.EDGES_NS[4]) == 1
    stop = float(re.search(r"^tran \S+ ([0-9.]+)n", DECK.read_text(), re.M).group(1))
    assert stop >= r1
    def counts(sources, start):
        found = [up for source in sources for _, _, up in moves(pwl(source), start, start + 15)]
        return (found.count(True), found.count(False))

    # the same number of rising and of falling moves in each window: each write-port input and CLK alone,
    # the RA bus as a whole (each window moves two of its bits towards the next edge's inverse)
    for line in deck_lines():
        if re.match(r"v(clk|wen|wa\d|wd\d+) ", line):
            source = line.split()[0]
            assert counts([source], i0) == counts([source], r0), source
    ra = [f"vra{i}" for i in range(4)]
    assert counts(ra, i0) == counts(ra, r0)
    # REN: one rising move in each window, so REN_l (which follows REN in the low phase) rises once in each
    assert counts(["vren"], i0)[0] == counts(["vren"], r0)[0] == 1


def test_deck_port_order_load_saves_and_no_storage_set():
    text = DECK.read_text()
    xdut = next(l for l in deck_lines() if l.startswith("xdut ")).split()
    ports = (["vdd", "0", "clk", "wen"] + [f"wa{i}" for i in (3, 2, 1, 0)] + [f"wd{j}" for j in range(15, -1, -1)]
             + ["ren"] + [f"ra{i}" for i in (3, 2, 1, 0)] + [f"rd{j}" for j in range(15, -1, -1)])
    assert xdut[1:-1] == ports and xdut[-1] == "mb_rf16x16"
    for j in range(16):
        assert re.search(rf"^crd{j} rd{j} 0 20f$", text, re.M)
    assert not re.search(r"^\s*\.(ic|nodeset)\b", text, re.M | re.I)
    written = re.search(r"^wrdata (\S+) (.*)$", text, re.M)
    assert written.group(1) == post.WAVEFORM and written.group(2).split() == post.COLUMNS[1:]
    saved = re.search(r"^save (.*)$", text, re.M).group(1).split()
    assert saved == post.COLUMNS[1:]


# --- read access

def test_nominal_by_hand(tmp_path):
    fig, problems = figs(tmp_path)
    assert problems == []
    assert fig["read_after_read_ns"] == pytest.approx(0.9, abs=1e-9) and fig["read_after_read_bit"] == 7
    assert fig["read_after_idle_ns"] == pytest.approx(0.7, abs=1e-9) and fig["read_after_idle_bit"] == 12
    assert fig["read_ns"] == pytest.approx(0.9, abs=1e-9)


def test_read_ns_is_the_larger_in_both_orders(tmp_path):
    fig, _ = figs(tmp_path, delay5={3: 1.1})
    assert fig["read_ns"] == pytest.approx(1.1) and fig["read_after_idle_bit"] == 3
    fig, _ = figs(tmp_path, delay3={2: 1.3}, delay5={3: 1.1})
    assert fig["read_ns"] == pytest.approx(1.3) and fig["read_after_read_bit"] == 2


def test_last_bit_in_both_orders(tmp_path):
    fig, _ = figs(tmp_path, delay3={3: 1.0, 12: 0.95})
    assert fig["read_after_read_bit"] == 3 and fig["read_after_read_ns"] == pytest.approx(1.0)
    fig, _ = figs(tmp_path, delay3={3: 0.95, 12: 1.0})
    assert fig["read_after_read_bit"] == 12 and fig["read_after_read_ns"] == pytest.approx(1.0)


def test_crossing_just_inside_the_high_phase(tmp_path):
    # RD5 through vdd/2 9.9 ns after the edge, its ramp ending as CLK falls: a figure, not the window.
    # (A crossing in a segment that straddles CLK's fall counts as none: the window's length, which fails
    # the row as the crossing would.)
    fig, problems = figs(tmp_path, delay5={5: 9.9})
    assert problems == [] and fig["read_after_idle_ns"] == pytest.approx(9.9)
    # 0.05 ns after CLK falls: no crossing in the high phase
    fig, problems = figs(tmp_path, delay5={5: 10.05})
    assert fig["read_after_idle_ns"] == pytest.approx(10.0) and fig["read_ns"] == pytest.approx(10.0)
    assert any("RD5 does not" in p for p in problems)


def test_stuck_bit_gives_the_window_length(tmp_path):
    fig, problems = post.figures(post.read_waves(CASES / "access_stuck.dat"))
    assert fig["read_after_idle_ns"] == pytest.approx(10.0) and fig["read_ns"] == pytest.approx(10.0)
    assert fig["read_after_idle_bit"] == -1 and len(problems) == 1 and "RD9" in problems[0]


def test_end_level_just_either_side_of_half(tmp_path):
    # RD4 reads 1 at edge 3... in ~WORD, bit 4 of 0xA5C3 is 0, so ~WORD's is 1: it rises at 22.5 ns,
    # then sags to just above or just below vdd/2 before CLK falls
    w4 = 1 - ((post.WORD >> 4) & 1)
    assert w4 == 1
    for end, ok in ((0.51 * VDD, True), (0.49 * VDD, False)):
        extra = {4: [(30.0, VDD), (31.0, end), (66.0, end)]}
        # after edge 5 RD4 must fall to WORD's 0: leave it at its sagged level and move it from there
        case = cases.waves(extra=extra, delay5={4: None})
        fig, problems = post.figures(waves_of(tmp_path, case))
        assert (fig["read_after_read_ns"] < 10) == ok, end
        assert any("RD4 ends" in p for p in problems) != ok


def test_bit_that_returns_is_a_wrong_read(tmp_path):
    fig, problems = post.figures(post.read_waves(CASES / "access_returns.dat"))
    assert fig["read_after_read_ns"] == pytest.approx(10.0) and any("RD4 ends" in p for p in problems)


def test_wrong_word_before_the_edge(tmp_path):
    # RD0 already at ~WORD's value before edge 3: then it does not change in edge 3's read
    w0 = (post.WORD >> 0) & 1
    extra = {0: [(21.0, w0 * VDD), (21.2, (1 - w0) * VDD)]}
    fig, problems = post.figures(waves_of(tmp_path, cases.waves(extra=extra, delay3={0: None})))
    assert fig["read_after_read_ns"] == pytest.approx(10.0)
    assert any("before the edge" in p for p in problems)


def test_clock_just_inside_and_past_its_slack(tmp_path):
    edges = list(cases.EDGES)
    edges[2] += 0.49
    post.figures(waves_of(tmp_path, cases.waves(clk=(tuple(edges), cases.FALLS))))
    edges[2] = cases.EDGES[2] + 0.51
    with pytest.raises(CurveError, match="CLK does not rise"):
        post.figures(waves_of(tmp_path, cases.waves(clk=(tuple(edges), cases.FALLS))))


# --- read energy

def test_energy_by_hand(tmp_path):
    fig, _ = figs(tmp_path)
    # idle window: 100 uA x 15 ns + a 2 mA pulse of 0.2 ns (its ramps 0.01 ns) = 1.5 + 0.4 pC
    assert fig["q_idle_pc"] == pytest.approx(1.9, abs=1e-9)
    # read window: the same and 1 mA for 0.5 ns
    assert fig["q_read_pc"] == pytest.approx(2.4, abs=1e-9)
    assert fig["energy_pj"] == pytest.approx(1.8 * 0.5, abs=1e-9)


def test_charge_window_ends_are_interpolated(tmp_path):
    w = waves_of(tmp_path, cases.waves())
    # 1 mA from 53.01 to 53.5 plus its ramps: half of it between 53.0 and 53.255
    base = 100e-6 * 0.255e-9
    assert post.charge(w, 53.0, 53.255) - base == pytest.approx(1e-3 * (0.255 - 0.005) * 1e-9, rel=1e-6)
    with pytest.raises(CurveError):
        post.charge(w, 60.0, 70.0)


def test_energy_in_both_orders(tmp_path):
    # the extra charge in the idle window instead: the read costs less than idle, which is no read
    with pytest.raises(ValueError, match="no more than the idle"):
        figs(tmp_path, read_pulse=(38.0, 38.5, -1e-3))
    # just positive: 1 uA more for 0.5 ns in the read window
    fig, _ = figs(tmp_path, read_pulse=(53.0, 53.5, -1e-6))
    assert fig["energy_pj"] == pytest.approx(1.8 * 1e-6 * 0.5e-9 * 1e12, rel=1e-3)
    # none at all
    with pytest.raises(ValueError):
        figs(tmp_path, read_pulse=None)


# --- the post as signoff runs it

def test_post_prints_the_figures(tmp_path):
    done = run_case(tmp_path, (CASES / "access_nominal.dat").read_text())
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "read_ns") == ["read_ns = 0.9000"]
    assert printed(done.stdout, "energy_pj") == ["energy_pj = 0.9000"]


def test_post_prints_a_failing_figure_for_a_wrong_read(tmp_path):
    done = run_case(tmp_path, (CASES / "access_stuck.dat").read_text())
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "read_ns") == ["read_ns = 10.0000"]
    assert "access_post: read_after_idle_ns: RD9 does not fall" in done.stdout


@pytest.mark.parametrize("name,why", [("garbled", "not a number"), ("short", "not 0 to 65"),
                                      ("swapped", "columns")])
def test_post_fails_on_a_bad_waveform(tmp_path, name, why):
    done = run_case(tmp_path, (CASES / f"access_{name}.dat").read_text())
    assert done.returncode == 1 and why in done.stderr
    assert printed(done.stdout, "read_ns") == [] and printed(done.stdout, "energy_pj") == []


def test_post_fails_without_a_waveform(tmp_path):
    done = run_post("access_post.py", tmp_path)
    assert done.returncode == 1 and "can't read" in done.stderr and "read_ns" not in done.stdout


def test_time_must_rise(tmp_path):
    lines = cases.text(cases.waves()).splitlines()
    lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(CurveError, match="time does not rise"):
        (tmp_path / "x.dat").write_text("\n".join(lines) + "\n")
        post.read_waves(tmp_path / "x.dat")


def test_supply_must_be_steady(tmp_path):
    case = cases.waves()
    case["cols"]["v(vdd)"] = [(0.0, VDD), (30.0, VDD), (30.1, VDD - 0.01), (66.0, VDD - 0.01)]
    with pytest.raises(CurveError, match="steady"):
        post.figures(waves_of(tmp_path, case))


def test_committed_deck_is_what_its_generator_writes(tmp_path):
    """benches/access.sp is generated by benches/access_gen.py: the two agree line for line."""
    out = tmp_path / "access.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "access_gen.py"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == DECK.read_text()
