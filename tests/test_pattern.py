"""The pattern bench: benches/pattern_gen.py (the plan and the deck it writes) and benches/pattern_post.py
(its error count), on the synthetic waveforms of tests/cases/pattern_cases.py. No simulation."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pattern.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "tests"))

import pattern_cases as cases  # noqa: E402
import pattern_gen as plan  # noqa: E402
import pattern_post as post  # noqa: E402
from bench_post import figures as printed, run_post  # noqa: E402
from deck_sources import window_errors  # noqa: E402
from wrdata import CurveError  # noqa: E402

VDD = cases.VDD
HALF = VDD / 2


def count(tmp_path, **change):
    (tmp_path / "w.dat").write_text(cases.text(cases.waves(**change)))
    return post.errors(post.read_waves(tmp_path / "w.dat"))


def run_case(tmp_path, wave):
    if wave is not None:
        (tmp_path / post.WAVEFORM).write_text(wave)
    return run_post("pattern_post.py", tmp_path)


def deck_lines():
    return DECK.read_text().splitlines()


def source_points(name):
    line = next(l for l in deck_lines() if l.startswith(name + " "))
    vals = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(t[:-1]), 1.0 if v == "{vdd}" else 0.0) for t, v in zip(vals[::2], vals[1::2])]


def level(pts, t):
    return float(np.interp(t, *zip(*pts)))


# --- the plan (architecture, section 8: the address check)

def test_plan_writes_and_reads_back_every_row():
    p = plan.plan()[:len(plan.EDGES)]
    assert len(plan.EDGES) == 17 and all(b - a == 10 for a, b in zip(plan.EDGES, plan.EDGES[1:]))
    written = [r[1] for r in p if r[0]]
    assert written == list(range(16))
    words = [plan.word(a) for a in range(16)]
    assert len(set(words)) == 16 and plan.word(5) == 0x5A5A
    # both ports in every cycle but the first and the last: write row k while reading row k - 1
    for k in range(1, 16):
        assert p[k][0] and p[k][3] and (p[k][1], p[k][4]) == (k, k - 1)
    assert not p[0][3] and not p[16][0] and p[16][3]
    assert plan.reads() == [(k, plan.word(k - 1)) for k in range(1, 17)]


def test_committed_deck_is_what_its_generator_writes(tmp_path):
    out = tmp_path / "pattern.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pattern_gen.py"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == DECK.read_text()


def test_deck_sequence_is_the_plan():
    def word(prefix, bits, t):
        return sum(1 << i for i in range(bits) if level(source_points(f"v{prefix}{i}"), t) > 0.5)

    for k, e in enumerate(plan.EDGES):
        wen, wa, wd, ren, ra = plan.plan()[k]
        assert level(source_points("vwen"), e) == wen and level(source_points("vren"), e) == ren
        assert (word("wa", 4, e), word("wd", 16, e), word("ra", 4, e)) == (wa, wd, ra)
    assert re.search(rf"^tran 10p {plan.STOP:g}n 0 1n$", DECK.read_text(), re.M)
    assert re.search(r"^\.option reltol=3e-3$", DECK.read_text(), re.M)
    assert sum(1 for l in deck_lines() if re.match(r"crd\d+ rd\d+ 0 20f$", l)) == 16
    assert not any(l.startswith((".ic", ".nodeset")) for l in deck_lines())


def test_deck_inputs_pass_half_vdd_at_the_interface_limits():
    sources = [l.split()[0] for l in deck_lines() if re.match(r"v(wen|wa\d|wd\d+|ren|ra\d) ", l)]
    assert len(sources) == 26
    for source in sources:
        assert window_errors(source_points(source), plan.EDGES, 1.0, 0.3, plan.STOP) == [], source


def test_deck_saves_only_what_the_post_reads():
    text = DECK.read_text()
    assert re.search(r"^save (.*)$", text, re.M).group(1).split() == plan.vectors()
    assert re.search(rf"^wrdata {post.WAVEFORM} (.*)$", text, re.M).group(1).split() == plan.vectors()


# --- the error count

def test_right_words(tmp_path):
    assert count(tmp_path) == (0, 0, [])


@pytest.mark.parametrize("sample", ["early", "late"])
def test_one_bit_just_either_side_of_half(tmp_path, sample):
    k, w = plan.reads()[4]
    at = plan.EDGES[k] + 3.0 if sample == "early" else plan.EDGES[k + 1] - 0.1
    j = next(j for j in range(16) if w >> j & 1)
    for lev, wrong in ((HALF + 1e-3, 0), (HALF - 1e-3, 1)):
        extra = {j: [(at - 0.05, VDD), (at, lev), (at + 0.05, VDD)]}
        wrong_bits, reads, notes = count(tmp_path, rd_extra=extra)
        assert (wrong_bits, reads, len(notes)) == (wrong, wrong, wrong), lev
    j = next(j for j in range(16) if not w >> j & 1)
    for lev, wrong in ((HALF - 1e-3, 0), (HALF + 1e-3, 1)):
        extra = {j: [(at - 0.05, 0.0), (at, lev), (at + 0.05, 0.0)]}
        assert count(tmp_path, rd_extra=extra)[0] == wrong, lev


def test_the_last_read_is_sampled_before_an_edge_that_never_comes(tmp_path):
    k, w = plan.reads()[-1]
    assert k == 16
    at = plan.STOP - 0.1
    extra = {0: [(at - 0.05, VDD * (w & 1)), (at, VDD * (1 - (w & 1))), (at + 0.05, VDD * (w & 1))]}
    wrong, reads, notes = count(tmp_path, rd_extra=extra)
    assert (wrong, reads) == (1, 1) and notes[0].startswith("edge 16 next -0.1 ns")


def test_rows_one_and_two_swapped(tmp_path):
    # a write decoder with WA[0] and WA[1] swapped: rows 1 and 2 show each other's word at both samples
    k1 = next(i for i, (k, _) in enumerate(plan.reads()) if k == 2)
    shown = {2: plan.word(2), 3: plan.word(1)}
    wrong, reads, notes = count(tmp_path, shown=shown)
    assert wrong == 2 * 2 * bin(plan.word(1) ^ plan.word(2)).count("1") and reads == 4
    assert notes[0] == f"edge 2 +3 ns: RD = {plan.word(2):04X}, not {plan.word(1):04X} (row 1)"
    assert k1 == 1


def test_clock_just_inside_and_past_its_slack(tmp_path):
    count(tmp_path, clk_shift={7: 0.49})
    with pytest.raises(CurveError, match="CLK does not rise"):
        count(tmp_path, clk_shift={7: 0.51})


# --- the post as signoff runs it

def test_post_prints_the_count(tmp_path):
    done = run_case(tmp_path, cases.text(cases.waves(shown={5: plan.word(4) ^ 1})))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "errors") == ["errors = 2"]
    assert printed(done.stdout, "wrong_reads") == ["wrong_reads = 2"]


def bad_cases():
    good = cases.text(cases.waves())
    lines = good.splitlines()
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
