"""benches/char/pulldown_sweep.py: its square search and its reading of the plain butterfly."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pulldown_sweep", ROOT / "benches" / "char" / "pulldown_sweep.py")
sweep_mod = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_mod)

VDD = 1.8


def steep(x, at):
    """An inverter that switches at AT over 2 mV: vdd below, 0 above."""
    return np.clip((at + 0.001 - x) / 0.002, 0.0, 1.0) * VDD


def plain_file(path, a, b, rows=None):
    """The plain butterfly as the deck writes it: f switches at a, g at b."""
    x = np.linspace(0.0, VDD, 1801)
    columns = [x, x, steep(x, a), x, steep(x, b)]
    lines = ["v-sweep v(qc) v(qbc) v(qbd) v(qd)"] + [" ".join(f"{v:.6e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(lines[:rows] if rows else lines) + "\n")
    return path


@pytest.mark.parametrize("a, b", [(0.6, 0.8), (0.8, 0.6)])
def test_square_search_finds_each_lobe_in_both_orders(tmp_path, a, b):
    # step inverters: lobe Q = 0 has side min(a, vdd - b), lobe Q = 1 min(b, vdd - a)
    q0, q1 = sweep_mod.square_lobes_mv(*sweep_mod.read_plain(plain_file(tmp_path / "p.dat", a, b), VDD), VDD)
    assert q0 == pytest.approx(1000 * min(a, VDD - b), abs=3)
    assert q1 == pytest.approx(1000 * min(b, VDD - a), abs=3)


def test_missing_garbled_and_short_files_fail(tmp_path):
    with pytest.raises(sweep_mod.SweepError):
        sweep_mod.read_plain(tmp_path / "none.dat", VDD)
    garbled = plain_file(tmp_path / "g.dat", 0.6, 0.8)
    garbled.write_text(garbled.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(sweep_mod.SweepError):
        sweep_mod.read_plain(garbled, VDD)
    with pytest.raises(sweep_mod.SweepError):
        sweep_mod.read_plain(plain_file(tmp_path / "s.dat", 0.6, 0.8, rows=50), VDD)


def test_a_width_under_the_model_bins_is_refused(tmp_path):
    with pytest.raises(sweep_mod.SweepError):
        sweep_mod.run_one(tmp_path, "unused", ("narrow", 0.41, 0.55), ("tt", "tt", 1.8, 27))


def test_printed_figure_must_be_there_and_finite():
    assert sweep_mod.printed("hold_mv = 590.5\n", "hold_mv") == 590.5
    for text in ("", "hold_mv = nan\n"):
        with pytest.raises(sweep_mod.SweepError):
            sweep_mod.printed(text, "hold_mv")
