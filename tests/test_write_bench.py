"""The write bench's driver benches/char/write_corners.py: parsing, the per-corner figures and their
failures, the worst-picking and the netlist bundle. No simulation: inputs are ngspice output in tests/cases
(write_ok.txt is the figure lines of benches/char/write.sp on the extracted netlists at tt; every other case
is that printout with the lines named in the test changed)."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("write_corners", ROOT / "benches" / "char" / "write_corners.py")
wc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wc)


def case(**changes):
    """write_ok.txt with the figure NAME's line set to VALUE (None: the line dropped, a list: printed twice)."""
    lines = []
    for line in (CASES / "write_ok.txt").read_text().splitlines():
        name = line.split("=")[0].strip()
        if name not in changes:
            lines.append(line)
        elif isinstance(changes[name], list):
            lines += [line] + [f"{name} = {value}" for value in changes[name]]
        elif changes[name] is not None:
            lines.append(f"{name} = {changes[name]}")
    return "\n".join(lines) + "\n"


# a slow corner: writes 1 to 4 slower, less time left, a wider R5 margin
SLOW = dict(write1_ns="2.000000e-01", left1_ns="2.900000e+00", wwl_fall_to_wbl1_ns="7.000000e-01",
            write2_ns="2.000000e-01", left2_ns="2.800000e+00", wwl_fall_to_wbl2_ns="7.000000e-01",
            write3_ns="2.500000e-01", left3_ns="2.900000e+00", wwl_fall_to_wbl3_ns="7.000000e-01",
            write4_ns="2.000000e-01", left4_ns="2.900000e+00", wwl_fall_to_wbl4_ns="7.000000e-01")


def test_parse_reads_every_figure():
    values = wc.parse(case())
    assert len(values) == 4 * 5 + 1
    assert values["write1_ns"] == pytest.approx(0.118535)
    assert values["left4_ns"] == pytest.approx(3.49894)
    assert values["wwl_new_row_mv"] == pytest.approx(4.050258)
    assert wc.problems(values) == []


def test_summary_takes_the_largest_write_and_least_left():
    slow = wc.summary(wc.parse(case(**SLOW)))
    assert slow["write_ns"] == pytest.approx(0.25)  # write 3
    assert slow["left_ns"] == pytest.approx(2.8)    # write 2
    assert slow["wwl_fall_to_wbl_ns"] == pytest.approx(0.7)


@pytest.mark.parametrize("changes, message", [
    ({"left3_ns": None}, "left3_ns"),
    ({"write2_ns": "1.18560e-0l"}, "not a number"),
    ({"left1_ns": "nan"}, "left1_ns"),
    ({"write4_ns": ["1.185600e-01"]}, "found 2"),
])
def test_a_missing_garbled_or_doubled_figure_fails(changes, message):
    with pytest.raises(ValueError, match=message):
        wc.parse(case(**changes))


@pytest.mark.parametrize("changes, failing", [
    ({"left4_ns": "-1.000000e-03"}, "left4_ns"),
    ({"wwl_fall_to_wbl2_ns": "-1.000000e-03"}, "wwl_fall_to_wbl2_ns"),
    ({"write1_ns": "-2.000000e-03"}, "write1_ns"),
])
def test_just_past_zero_fails(changes, failing):
    found = wc.problems(wc.parse(case(**changes)))
    assert len(found) == 1 and found[0].startswith(failing)


@pytest.mark.parametrize("changes", [{"left4_ns": "1.000000e-03"}, {"wwl_fall_to_wbl2_ns": "1.000000e-03"}])
def test_just_above_zero_passes(changes):
    assert wc.problems(wc.parse(case(**changes))) == []


@pytest.mark.parametrize("order", [("tt", "ss_1v62_m20"), ("ss_1v62_m20", "tt")])
def test_worst_is_picked_in_either_order(order):
    figures = {"tt": wc.summary(wc.parse(case())),
               "ss_1v62_m20": wc.summary(wc.parse(case(**SLOW)))}
    picks = wc.worst({name: figures[name] for name in order})
    assert picks["write_ns"] == (pytest.approx(0.25), "ss_1v62_m20")
    assert picks["left_ns"] == (pytest.approx(2.8), "ss_1v62_m20")
    # the R5 margin is least at the other corner
    assert picks["wwl_fall_to_wbl_ns"] == (pytest.approx(0.557), "tt")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        wc.worst({})


def test_corners_come_from_the_limits_file():
    names = [c["name"] for c in wc.corners()]
    assert len(names) == 21 and names[0] == "tt" and "ff_1v98_m20" in names and "ss_1v62_m20" in names


def test_bundle_needs_each_cell_once(tmp_path):
    stub = CASES / "write_stub_cells.spice"
    assert wc.bundle([stub], tmp_path / "one").is_file()
    with pytest.raises(ValueError, match="mb_dff is defined 2 times"):
        wc.bundle([stub, CASES / "write_stub_dff.spice"], tmp_path / "two")
    with pytest.raises(ValueError, match="mb_array16x16 is defined 0 times"):
        wc.bundle([CASES / "write_stub_dff.spice"], tmp_path / "three")
    with pytest.raises(ValueError, match="missing"):
        wc.bundle([CASES / "nokit_write.spice"], tmp_path / "four")


def test_a_missing_netlist_or_corner_fails_before_any_run(tmp_path, capsys):
    assert wc.main(["--netlist", str(CASES / "nokit_write.spice"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out
    assert wc.main(["--corner", "nokit", "--netlist", str(CASES / "write_stub_cells.spice"),
                    "--out", str(tmp_path)]) == 1
    assert "no such corner" in capsys.readouterr().out


def test_the_deck_prints_every_figure_that_the_driver_reads():
    printed = []
    for line in (ROOT / "benches" / "char" / "write.sp").read_text().splitlines():
        if line.startswith("print "):
            printed += line.split()[1:]
    assert sorted(printed) == sorted(wc.FIGURES)


def test_committed_deck_is_what_its_generator_writes(tmp_path):
    """benches/char/write.sp is generated by benches/char/write_gen.py: the two agree line for line."""
    out = tmp_path / "write.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "char" / "write_gen.py"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / "benches" / "char" / "write.sp").read_text()
