"""The CLK pin's capacitance (benches/char/clk_pin.py) on synthetic source currents whose charge is known by
hand, and its deck on the committed access deck. No simulation."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import clk_pin  # noqa: E402
from wrdata import CurveError  # noqa: E402

VDD = 1.8


def pulse(t, start, width, amps):
    """A rectangle of AMPS (A) from START for WIDTH ns."""
    return np.where((t >= start) & (t < start + width), amps, 0.0)


def write(path, current, stop=clk_pin.STOP_NS):
    t = np.round(np.arange(0.0, stop + 1e-9, 0.001), 6)
    i = current(t)
    lines = ["time v(vdd) v(clk) i(vclk)"] + [f"{a * 1e-9:.9e} {VDD:.6e} 0 {b:.9e}" for a, b in zip(t, i)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_capacitance_by_hand(tmp_path):
    # 360 uA for 0.5 ns into the pin at the rise is 180 fC, 100 fF at 1.8 V; 180 uA out at the fall, 50 fF
    rise, fall = clk_pin.RISE_NS - 0.125, clk_pin.FALL_NS - 0.125
    f = write(tmp_path / "a.dat", lambda t: pulse(t, rise, 0.5, -360e-6) + pulse(t, fall, 0.5, 180e-6))
    assert clk_pin.capacitance(f) == pytest.approx({"clk_rise_ff": 100.0, "clk_fall_ff": 50.0}, abs=0.5)


def test_charge_just_inside_and_past_the_window(tmp_path):
    end = clk_pin.RISE_NS + clk_pin.RAMP_NS / 2 + clk_pin.SETTLE_NS
    inside = write(tmp_path / "in.dat", lambda t: pulse(t, end - 0.101, 0.1, -1.8e-3))
    outside = write(tmp_path / "out.dat", lambda t: pulse(t, end + 0.002, 0.1, -1.8e-3))
    assert clk_pin.capacitance(inside)["clk_rise_ff"] == pytest.approx(100.0, abs=1.0)
    assert clk_pin.capacitance(outside)["clk_rise_ff"] == pytest.approx(0.0, abs=1e-6)
    start = clk_pin.RISE_NS - clk_pin.RAMP_NS / 2
    before = write(tmp_path / "before.dat", lambda t: pulse(t, start - 0.102, 0.1, -1.8e-3))
    assert clk_pin.capacitance(before)["clk_rise_ff"] == pytest.approx(0.0, abs=1e-6)


def test_bad_files_fail(tmp_path):
    with pytest.raises(CurveError, match="can't read"):
        clk_pin.capacitance(tmp_path / "none.dat")
    good = write(tmp_path / "g.dat", lambda t: pulse(t, 2.0, 0.1, -1e-4)).read_text().splitlines()
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(good[:100] + [good[100].replace("e", "x", 1)] + good[101:]) + "\n")
    with pytest.raises(CurveError, match="not a number"):
        clk_pin.capacitance(garbled)
    short = write(tmp_path / "s.dat", lambda t: 0 * t, stop=clk_pin.FALL_NS)
    with pytest.raises(CurveError, match="before the fall has settled"):
        clk_pin.capacitance(short)


def test_deck_holds_the_inputs_and_ramps_clk(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text((ROOT / "benches" / "access.sp").read_text())
    text = clk_pin.deck(run)
    inputs = re.findall(r"^v(?:wen|wa\d|wd\d+|ren|ra\d) \S+ 0 (.*)$", text, re.M)
    assert len(inputs) == 26 and set(inputs) == {"0"}
    assert re.search(r"^vclk clk 0 pwl\(0n 0 1\.875n 0 2\.125n \{vdd\} 6\.875n \{vdd\} 7\.125n 0\)$", text, re.M)
    assert re.search(rf"^wrdata {clk_pin.WAVEFORM} v\(vdd\) v\(clk\) i\(vclk\)$", text, re.M)
    assert re.search(r"^set wr_vecnames$", text, re.M) and re.search(r"^set wr_singlescale$", text, re.M)
    assert text.count(".control") == 1 and "access.dat" not in text
    run.write_text(re.sub(r"^vclk .*$", "", run.read_text(), flags=re.M))
    with pytest.raises(CurveError, match="not an access run"):
        clk_pin.deck(run)
