"""The march bench: benches/march_gen.py (the plan and the deck it writes) and benches/march_post.py (its
error count), on the synthetic waveforms of tests/cases/pattern_cases.py with the March's plan. No
simulation."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "march.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "tests"))

import march_gen as plan  # noqa: E402
import march_post as post  # noqa: E402
import pattern_cases as cases  # noqa: E402
from bench_post import figures as printed, run_post  # noqa: E402
from deck_sources import level, source_points, window_errors  # noqa: E402
from wrdata import CurveError  # noqa: E402

VDD = cases.VDD
HALF = VDD / 2


def wave_text(**change):
    return cases.text(cases.waves(bench=plan, **change), bench=plan)


def count(tmp_path, **change):
    (tmp_path / "w.dat").write_text(wave_text(**change))
    return post.errors(post.read_waves(tmp_path / "w.dat"))


def run_case(tmp_path, wave):
    if wave is not None:
        (tmp_path / post.WAVEFORM).write_text(wave)
    return run_post("march_post.py", tmp_path)


def deck_lines():
    return DECK.read_text().splitlines()


# --- the plan (architecture, section 7: march)

def test_words_and_complements_are_distinct():
    words = [plan.word(r) for r in range(16)]
    assert len(set(words) | {w ^ 0xFFFF for w in words}) == 32
    assert not {0, 0xFFFF} & set(words)


def test_plan_is_the_three_elements():
    p = plan.plan()[:len(plan.EDGES)]
    assert len(plan.EDGES) == 48 and all(b - a == 10 for a, b in zip(plan.EDGES, plan.EDGES[1:]))
    # word(r) written ascending, each edge also reading the row written one edge before
    assert [r[:3] for r in p[:16]] == [(1, k, plan.word(k)) for k in range(16)]
    assert not p[0][3] and [(r[3], r[4]) for r in p[1:16]] == [(1, k - 1) for k in range(1, 16)]
    # one edge a row, ascending: read word(r) and write its complement to the same row
    assert p[16:32] == [(1, r, plan.word(r) ^ 0xFFFF, 1, r) for r in range(16)]
    # every row read descending, WEN low
    assert [(r[0], r[3], r[4]) for r in p[32:]] == [(0, 1, r) for r in range(15, -1, -1)]
    expected = dict(plan.reads())
    assert [expected[16 + r] for r in range(16)] == [plan.word(r) for r in range(16)]
    assert [expected[47 - r] for r in range(16)] == [plan.word(r) ^ 0xFFFF for r in range(16)]


def test_every_cell_holds_and_returns_both_values():
    for r in range(16):
        written = [wd for wen, wa, wd, _, _ in plan.plan()[:len(plan.EDGES)] if wen and wa == r]
        returned = [w for k, w in plan.reads() if plan.plan()[k][4] == r]
        for j in range(16):
            assert {w >> j & 1 for w in written} == {0, 1} == {w >> j & 1 for w in returned}, (r, j)


def test_a_write_with_wen_low_would_show():
    # in the third element WA names the row read and WD its first word, not the complement it holds
    for wen, wa, wd, ren, ra in plan.plan()[32:48]:
        assert not wen and wa == ra and wd == plan.word(ra)


def test_committed_deck_is_what_its_generator_writes(tmp_path):
    out = tmp_path / "march.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "march_gen.py"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == DECK.read_text()


def test_deck_sequence_is_the_plan():
    lines = deck_lines()

    def word(prefix, bits, t):
        return sum(1 << i for i in range(bits) if level(source_points(lines, f"v{prefix}{i}"), t) > 0.5)

    for k, e in enumerate(plan.EDGES):
        wen, wa, wd, ren, ra = plan.plan()[k]
        assert level(source_points(lines, "vwen"), e) == wen and level(source_points(lines, "vren"), e) == ren
        assert (word("wa", 4, e), word("wd", 16, e), word("ra", 4, e)) == (wa, wd, ra), k
    assert re.search(rf"^tran 10p {plan.STOP:g}n 0 100p$", DECK.read_text(), re.M)
    assert sum(1 for l in lines if re.match(r"crd\d+ rd\d+ 0 20f$", l)) == 16
    assert not any(l.startswith((".ic", ".nodeset")) for l in lines)


def test_deck_inputs_pass_half_vdd_at_the_interface_limits():
    lines = deck_lines()
    sources = [l.split()[0] for l in lines if re.match(r"v(wen|wa\d|wd\d+|ren|ra\d) ", l)]
    assert len(sources) == 26
    for source in sources:
        assert window_errors(source_points(lines, source), plan.EDGES, 1.0, 0.3, plan.STOP) == [], source


def test_deck_saves_only_the_ports():
    text = DECK.read_text()
    assert re.search(r"^save (.*)$", text, re.M).group(1).split() == plan.vectors()
    assert re.search(rf"^wrdata {post.WAVEFORM} (.*)$", text, re.M).group(1).split() == plan.vectors()
    assert "xdut." not in text


# --- the error count

def test_right_words(tmp_path):
    assert count(tmp_path) == (0, 0, [])


@pytest.mark.parametrize("sample", ["early", "late"])
def test_one_bit_just_either_side_of_half(tmp_path, sample):
    k, w = plan.reads()[40]
    at = plan.EDGES[k] + 3.0 if sample == "early" else plan.EDGES[k + 1] - 0.1
    j = next(j for j in range(16) if w >> j & 1)
    for lev, wrong in ((HALF + 1e-3, 0), (HALF - 1e-3, 1)):
        extra = {j: [(at - 0.05, VDD), (at, lev), (at + 0.05, VDD)]}
        assert count(tmp_path, rd_extra=extra)[:2] == (wrong, wrong), lev
    j = next(j for j in range(16) if not w >> j & 1)
    for lev, wrong in ((HALF - 1e-3, 0), (HALF + 1e-3, 1)):
        extra = {j: [(at - 0.05, 0.0), (at, lev), (at + 0.05, 0.0)]}
        assert count(tmp_path, rd_extra=extra)[0] == wrong, lev


def test_the_last_read_is_sampled_before_an_edge_that_never_comes(tmp_path):
    k, w = plan.reads()[-1]
    assert k == 47 and w == plan.word(0) ^ 0xFFFF
    at = plan.STOP - 0.1
    extra = {0: [(at - 0.05, VDD * (w & 1)), (at, VDD * (1 - (w & 1))), (at + 0.05, VDD * (w & 1))]}
    wrong, reads, notes = count(tmp_path, rd_extra=extra)
    assert (wrong, reads) == (1, 1) and notes[0].startswith("edge 47 next -0.1 ns")


def test_a_complement_not_written_is_counted(tmp_path):
    # row 3 keeps word(3) through the second element: its descending read shows word(3)
    wrong, reads, notes = count(tmp_path, shown={44: plan.word(3)})
    assert (wrong, reads) == (32, 2)
    assert notes[0] == f"edge 44 +3 ns: RD = {plan.word(3):04X}, not {plan.word(3) ^ 0xFFFF:04X} (row 3)"


def test_clock_just_inside_and_past_its_slack(tmp_path):
    count(tmp_path, clk_shift={30: 0.49})
    with pytest.raises(CurveError, match="CLK does not rise"):
        count(tmp_path, clk_shift={30: 0.51})


# --- the post as signoff runs it

def test_post_prints_the_count(tmp_path):
    done = run_case(tmp_path, wave_text(shown={20: plan.word(4) ^ 0x0101}))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "errors") == ["errors = 4"]
    assert printed(done.stdout, "wrong_reads") == ["wrong_reads = 2"]
    assert "march_post: edge 20 +3 ns" in done.stdout


def bad_cases():
    lines = wave_text().splitlines()
    garbled = "\n".join(lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:]) + "\n"
    nan = "\n".join(lines[:40] + [re.sub(r"\S+$", "nan", lines[40])] + lines[41:]) + "\n"
    back = "\n".join(lines[:40] + [lines[41], lines[40]] + lines[42:]) + "\n"
    short = "\n".join(lines[:len(lines) // 2]) + "\n"
    swapped = lines[0].split()
    swapped[3], swapped[4] = swapped[4], swapped[3]
    renamed = "\n".join([" ".join(swapped)] + lines[1:]) + "\n"
    return {
        "missing": (None, "can't read"),
        "garbled": (garbled, "not a number"),
        "nan": (nan, "not finite"),
        "time going back": (back, "time does not rise"),
        "short": (short, "not 0 to"),
        "columns": (renamed, "columns"),
        "empty": ("", "no header"),
    }


@pytest.mark.parametrize("case", list(bad_cases()))
def test_post_fails_on_a_bad_file(tmp_path, case):
    wave, why = bad_cases()[case]
    done = run_case(tmp_path, wave)
    assert done.returncode == 1 and why in done.stderr, done.stderr
    assert printed(done.stdout, "errors") == []
