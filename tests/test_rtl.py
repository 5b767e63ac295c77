"""The controller's RTL (rtl/), its default pattern and the workload harness, in Icarus (tests/rtl/), and
the pieces of bench workload that need no simulation of the macro: the deck's generator, the harness's
pin order as Verilator built it, and benches/workload_post.py."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim"
RTL = [ROOT / "rtl" / "rf_ctrl.v", ROOT / "rtl" / "rf_model.v"]
HARNESS = ROOT / "benches" / "workload.v"
PATTERN = ROOT / "tests" / "cases" / "default_pattern.hex"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import workload_gen as plan  # noqa: E402
from bench_post import figures as printed, run_post  # noqa: E402


def pattern_vh(src, out):
    return subprocess.run([sys.executable, str(ROOT / "rtl" / "pattern_vh.py"), str(src), str(out)],
                          capture_output=True, text=True)


def icarus(tmp_path, top, sources, include=COSIM, defines=()):
    """Compile and run TOP in Icarus; returns its output. The include folder holds default_pattern.vh."""
    assert (include / "default_pattern.vh").is_file(), f"{include}/default_pattern.vh is missing: run make"
    out = tmp_path / f"{top}.vvp"
    args = ["iverilog", "-g2005", "-Wall", "-I", str(include), "-s", top, "-o", str(out)]
    args += [f"-D{d}" for d in defines] + [str(s) for s in sources]
    done = subprocess.run(args, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


# --- the default pattern (architecture, section 6; design review O3)

def test_committed_pattern_is_the_architecture_s():
    words = [int(l, 16) for l in PATTERN.read_text().split()]
    assert words == [(a << 12) | ((a ^ 0xF) << 8) | (a << 4) | (a ^ 0xF) for a in range(16)]
    assert len(set(words)) == 16


def test_make_s_include_is_the_pattern(tmp_path):
    assert pattern_vh(PATTERN, tmp_path / "p.vh").returncode == 0
    assert (COSIM / "default_pattern.vh").read_text() == (tmp_path / "p.vh").read_text()
    assert "localparam [15:0] MB_PATTERN_5 = 16'h5A5A;" in (tmp_path / "p.vh").read_text()


@pytest.mark.parametrize("case,text,where", [
    ("garbled", "0F0F\n1E1E\n2D2D\n3C3C\n4B4G\n" + "5A5A\n" * 11, ":5:"),
    ("five digits", "0F0F\n" * 3 + "01E1E\n" + "2D2D\n" * 12, ":4:"),
    ("blank line", "0F0F\n" * 8 + "\n" + "1E1E\n" * 8, ":9:"),
    ("15 lines", "0F0F\n" * 15, ":15: 15 words"),
    ("17 lines", "0F0F\n" * 17, ":17: 17 words"),
])
def test_bad_pattern_stops_the_build(tmp_path, case, text, where):
    src = tmp_path / "bad.hex"
    src.write_text(text)
    done = pattern_vh(src, tmp_path / "p.vh")
    assert done.returncode == 1 and f"{src}{where}" in done.stderr, done.stderr
    assert not (tmp_path / "p.vh").exists()


def test_missing_pattern_stops_the_build(tmp_path):
    done = pattern_vh(tmp_path / "none.hex", tmp_path / "p.vh")
    assert done.returncode == 1 and f"{tmp_path / 'none.hex'}: can't read" in done.stderr


# --- Icarus

@pytest.mark.parametrize("top", ["tb_rf_model", "tb_rf_ctrl"])
def test_rtl_bench(tmp_path, top):
    code, out = icarus(tmp_path, top, [ROOT / "tests" / "rtl" / f"{top}.v"] + RTL)
    assert code == 0 and f"PASS {top}" in out, out


STANDINS = ["standin_rdw_drop", "standin_no_load", "standin_no_word5", "standin_write_through"]


def harness_run(tmp_path, include=COSIM, defines=()):
    """(errors, done, bad_pattern, edges, unread, loads_read, hot_swaps) of tb_workload."""
    extra = [ROOT / "tests" / "rtl" / f"{m}.v" for m in STANDINS]
    code, out = icarus(tmp_path, "tb_workload", [ROOT / "tests" / "rtl" / "tb_workload.v", HARNESS] + RTL + extra,
                       include, defines)
    assert code == 0, out
    found = re.search(r"errors = (\d+) done = (\d) bad_pattern = (\d) edges = (\d+) unread = (\d) "
                      r"loads_read = (\d+) hot_swaps = (\d+)", out)
    assert found, out
    return tuple(int(x) for x in found.groups())


def test_harness_with_the_model_as_macro(tmp_path):
    # every archive word read since its last write when done rises
    assert harness_run(tmp_path)[:5] == (0, 1, 0, plan.EDGES - 1, 0)


def test_harness_reads_every_loaded_word_back(tmp_path):
    assert harness_run(tmp_path)[5] == 16


def test_harness_makes_four_hot_swaps_or_more(tmp_path):
    # a write of word 0 at a poll of word 0, then a poll that returns the new word (design review, K5)
    assert harness_run(tmp_path)[6] >= 4


def test_harness_counts_a_swapped_write_address(tmp_path):
    errors, done, bad = harness_run(tmp_path, defines=["SWAP_WA"])[:3]
    assert errors > 0 and done == 1 and bad == 0


@pytest.mark.parametrize("standin", STANDINS)
def test_harness_counts_a_wrong_stand_in(tmp_path, standin):
    errors, done, bad = harness_run(tmp_path, defines=[f"MACRO={standin}"])[:3]
    assert errors > 0 and done == 1 and bad == 0


def test_a_dropped_hot_swap_is_not_counted_as_one(tmp_path):
    assert harness_run(tmp_path, defines=["MACRO=standin_rdw_drop"])[6] == 0


def test_harness_raises_its_error_output_on_equal_words(tmp_path):
    words = PATTERN.read_text().split()
    words[11] = words[3]
    (tmp_path / "dup.hex").write_text("\n".join(words) + "\n")
    assert pattern_vh(tmp_path / "dup.hex", tmp_path / "default_pattern.vh").returncode == 0
    assert harness_run(tmp_path, include=tmp_path)[2] == 1


# --- bench workload: its deck and the harness as built

def test_committed_deck_is_what_its_generator_writes(tmp_path):
    out = tmp_path / "workload.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "workload_gen.py"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / "benches" / "workload.sp").read_text()


def built_pins(header):
    """Pin names of the harness as the built library takes them, MSB first (vlnggen's inputs.h, outputs.h)."""
    pins = []
    for name, msb, lsb in re.findall(r"VL_DATA\(\d+,(\w+),(\d+),(\d+)\)", header.read_text()):
        pins += [name] if msb == lsb == "0" else [f"{name}[{i}]" for i in range(int(msb), int(lsb) - 1, -1)]
    return pins


def test_deck_pins_follow_the_built_harness():
    obj = COSIM / "workload_obj_dir"
    assert (COSIM / "workload.so").is_file(), "build/cosim/workload.so is missing: run make"
    line = next(l for l in (ROOT / "benches" / "workload.sp").read_text().splitlines() if l.startswith("aharness "))
    ins, outs = [g.split() for g in re.findall(r"\[([^\]]*)\]", line)]
    expect_in = ["d_clk"] + [f"d_rd{j}" for j in range(15, -1, -1)]
    expect_out = [f"d_{n}" for n in plan.OUTPUTS + plan.FLAGS + [plan.TAKE]]
    assert ins == expect_in and outs == expect_out
    def deck_name(pin):
        m = re.fullmatch(r"(\w+?)(_hi|_lo)?\[(\d+)\]", pin)
        if not m:
            return f"d_{pin}"
        name, half, i = m.group(1), m.group(2), int(m.group(3))
        i += 8 if half == "_hi" else 0
        return f"d_{name}{i}" if name != "errors" else f"d_err{i}"
    assert [deck_name(p) for p in built_pins(obj / "inputs.h")] == ins
    assert [deck_name(p) for p in built_pins(obj / "outputs.h")] == outs


# --- benches/workload_post.py

def wave_text(err=0, done=1, bad=0, vdd=1.8, stop=None, mid=None, rd=None, points=None):
    """A workload.dat: CLK at the plan's edges, take high from edge 20 on, RD bits at the rails and the flags
    set at the end; rd = (bit, fraction of vdd, edge) parks one RD bit there for 1 ns around that edge."""
    cols = ["time"] + plan.vectors()
    stop = plan.STOP if stop is None else stop
    grid = sorted({round(x * 0.5, 4) for x in range(int(stop / 0.5) + 1)} | {stop} |
                  {e + d for e in plan.edges() for d in (-0.125, 0.125)})
    grid = [x for x in grid if x <= stop]
    if points is not None:
        grid = grid[:points]
    corners = []
    for e in plan.edges():
        corners += [(e - 0.125, 0.0), (e + 0.125, vdd), (e + 4.875, vdd), (e + 5.125, 0.0)]
    lines = [" ".join(cols)]
    for t in grid:
        end = t >= stop - 1.0
        clk = 0.0
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                clk = v0 + (v1 - v0) * (t - t0) / (t1 - t0)
                break
        vals = {"vdd": vdd, "clk": clk, "done": done * vdd if end else 0.0, "bad_pattern": bad * vdd,
                "take": vdd if t > plan.edges()[19] + 1.5 else 0.0}
        for b in range(8):
            vals[f"err{b}"] = ((err >> b) & 1) * vdd if end else 0.0
        for j in range(16):
            vals[f"rd{j}"] = vdd * (j % 2)
        if rd and abs(t - plan.edges()[rd[2]]) <= 0.5:
            vals[f"rd{rd[0]}"] = rd[1] * vdd
        if end and mid:
            vals[mid] = vdd / 2
        lines.append(" ".join([f"{t * 1e-9:.12e}"] + [f"{vals[c[2:-1]]:.6e}" for c in cols[1:]]))
    return "\n".join(lines) + "\n"


def post(tmp_path, text):
    if text is not None:
        (tmp_path / "workload.dat").write_text(text)
    return run_post("workload_post.py", tmp_path)


@pytest.mark.parametrize("err", [0, 1, 5, 128, 255])
def test_post_decodes_the_error_count(tmp_path, err):
    done = post(tmp_path, wave_text(err=err))
    assert done.returncode == 0 and printed(done.stdout, "errors") == [f"errors = {err}"]
    assert printed(done.stdout, "rd_checks") == [f"rd_checks = {plan.EDGES - 20}"]


@pytest.mark.parametrize("level,ok", [(0.09, True), (0.11, False), (0.91, True), (0.89, False)])
def test_post_holds_rd_within_a_tenth_of_vdd_of_a_rail(tmp_path, level, ok):
    done = post(tmp_path, wave_text(rd=(3, level, 40)))
    if ok:
        assert done.returncode == 0, done.stderr
    else:
        assert done.returncode == 1 and "rd3 is" in done.stderr and "at edge 40" in done.stderr
        assert printed(done.stdout, "errors") == []


def test_post_leaves_rd_unjudged_where_it_is_not_taken(tmp_path):
    assert post(tmp_path, wave_text(rd=(3, 0.5, 10))).returncode == 0


@pytest.mark.parametrize("change,why", [
    ({"done": 0}, "did not finish"),
    ({"bad": 1}, "pairwise distinct"),
    ({"mid": "err3"}, "between the rails"),
    ({"stop": plan.STOP - 5}, "not 0 to"),
    ({"stop": plan.STOP - 0.002}, "not 0 to"),
    ({"vdd": 0.0}, "not a steady supply"),
    ({"points": 49}, "49 points"),
])
def test_post_fails_where_the_run_can_t_give_a_count(tmp_path, change, why):
    done = post(tmp_path, wave_text(**change))
    assert done.returncode == 1 and why in done.stderr and printed(done.stdout, "errors") == []


def test_post_fails_on_a_missing_or_garbled_file(tmp_path):
    done = post(tmp_path, None)
    assert done.returncode == 1 and "can't read" in done.stderr
    lines = wave_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    done = post(tmp_path, "\n".join(lines) + "\n")
    assert done.returncode == 1 and "not a number" in done.stderr


def test_post_fails_on_a_clock_that_is_not_the_deck_s(tmp_path):
    lines = wave_text().splitlines()
    head, rows = lines[0], [l.split() for l in lines[1:]]
    for r in rows:
        r[2] = "0.000000e+00"
    done = post(tmp_path, "\n".join([head] + [" ".join(r) for r in rows]) + "\n")
    assert done.returncode == 1 and "CLK does not rise" in done.stderr


def test_controller_synthesizes_without_latches():
    """rf_ctrl is synthesizable Verilog-2005: Yosys maps it with no latch and no problem that check finds."""
    script = (f"read_verilog -I {COSIM} {RTL[0]}; synth -top rf_ctrl; check -assert; "
              "select -assert-none t:$_DLATCH*; stat")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
