"""The march, pattern and cycle sequences replayed through a behavioural mb_rf16x16 whose write port takes
its address through a map: the identity, the planted swap of WA[0] and WA[1] (swapped_address_lines), and
a decoder that ignores WA[0] and so writes two rows (design review, K1). The words read and stored go
through each bench's own post by the synthetic waveforms of tests/cases; which checks see each map is the
table below. No simulation."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import cycle_cases  # noqa: E402
import cycle_gen  # noqa: E402
import cycle_post  # noqa: E402
import march_gen  # noqa: E402
import pattern_cases  # noqa: E402
import pattern_gen  # noqa: E402
import pattern_post  # noqa: E402

MAPS = {
    "identity": lambda a: [a],
    "swapped_address_lines": lambda a: [(a & ~3) | (a >> 1 & 1) | (a << 1 & 2)],
    "wa0_ignored": lambda a: [a & ~1, a | 1],
}
# wrong bits > 0 in: the pattern's reads, the March's reads, the cycle bench's storage check
SEEN = {
    "identity": (False, False, False),
    "swapped_address_lines": (True, True, True),
    "wa0_ignored": (False, True, True),
}


def replay(rows, wmap, initial):
    """({edge: word RD shows}, {row: word stored}) after the plan's edges: a read returns the row's word from
    before the same edge's write, REN low leaves RD alone, a write lands in every row of wmap(wa)."""
    mem, shown = dict(initial), {}
    for k, (wen, wa, wd, ren, ra) in enumerate(rows):
        if ren:
            shown[k] = mem[ra]
        if wen:
            for row in wmap(wa):
                mem[row] = wd
    return shown, mem


def port_errors(tmp_path, bench, wmap):
    shown, _ = replay(bench.plan()[:len(bench.EDGES)], wmap, {r: 0 for r in range(16)})
    path = tmp_path / "w.dat"
    path.write_text(pattern_cases.text(pattern_cases.waves(shown=shown, bench=bench), bench=bench))
    return pattern_post.errors(pattern_post.read_waves(path, bench), bench)[0]


def cycle_errors(tmp_path, wmap):
    rows = cycle_gen.PLAN[:len(cycle_gen.EDGES)]
    shown, mem = replay(rows, wmap, {r: cycle_gen.initial_word(r) for r in range(16)})
    (tmp_path / "w.dat").write_text(cycle_cases.text(cycle_cases.waves(shown=shown, stored=mem)))
    (tmp_path / "long.dat").write_text(cycle_cases.long_text())
    fig, _ = cycle_post.figures(cycle_post.read_waves(tmp_path / "w.dat"), cycle_post.read_long(tmp_path / "long.dat"))
    return fig


def test_identity_replays_the_plans():
    for bench in (pattern_gen, march_gen):
        shown, _ = replay(bench.plan()[:len(bench.EDGES)], MAPS["identity"], {r: 0 for r in range(16)})
        assert shown == dict(bench.reads())
    reads, _ = cycle_gen.model()
    shown, mem = replay(cycle_gen.PLAN[:len(cycle_gen.EDGES)], MAPS["identity"],
                        {r: cycle_gen.initial_word(r) for r in range(16)})
    assert shown == {k: reads[k] for k in shown} and mem == cycle_gen.final_storage()


def test_maps():
    assert [MAPS["swapped_address_lines"](a)[0] for a in range(16)] == [0, 2, 1, 3, 4, 6, 5, 7, 8, 10, 9, 11, 12, 14, 13, 15]
    assert MAPS["wa0_ignored"](5) == [4, 5] and MAPS["wa0_ignored"](4) == [4, 5]


@pytest.mark.parametrize("name", list(MAPS))
def test_which_checks_see_each_map(tmp_path, name):
    pattern = port_errors(tmp_path, pattern_gen, MAPS[name])
    march = port_errors(tmp_path, march_gen, MAPS[name])
    fig = cycle_errors(tmp_path, MAPS[name])
    assert (pattern > 0, march > 0, fig["stored_errors"] > 0) == SEEN[name], (pattern, march, fig)
    if name == "identity":
        assert fig["errors"] == 0
