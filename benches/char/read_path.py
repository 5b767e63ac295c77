"""Breakdown of mb_rf16x16's read path from RA's vdd/2 crossing, on signoff's own access run at one corner
(own characterisation, not a signoff bench; doc/access.md, read path).

    python3 benches/char/read_path.py RUN OUT

RUN is the folder of one access run that `signoff sim signoff/rf16x16.toml access --out DIR` leaves
(DIR/spec/access/CORNER: run.sp and cells.spice). Its deck is re-run in OUT with the same stimulus and
models and, beside access.dat, the internal nets of the read path saved. For each measured read (access_post's
READS) it prints, from RA crossing vdd/2 (SETUP before the edge): the row select settled (the new row's
decode output risen and the old one's fallen through vdd/2) and, within that, the RA latches' outputs
through vdd/2; the margin of that to CLK & REN_l (the later
of CLK and REN_l through vdd/2), CLK to RWL, RWL to RBL through vdd/2 and RBL to RD for the slowest bit
that reads 0, and CLK to the last RD bit (read_ns's definition). access_post.py runs on the new access.dat:
the two must give the same read figures as the signoff run.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import access_gen as gen  # noqa: E402
import access_post as post  # noqa: E402
from read_column_calc import crossing  # noqa: E402
from wrdata import CurveError, blocks  # noqa: E402

WAVEFORM = "read_path.dat"
SETUP = 1.0
INNER = (["v(ren)"] + [f"v(ra{i})" for i in range(4)] + ["v(xdut.ren_l)"] + [f"v(xdut.ra_l{i})" for i in range(4)]
         + [f"v(xdut.rdec{r})" for r in (gen.ROW_A, gen.ROW_B)] + [f"v(xdut.rwl{r})" for r in (gen.ROW_A, gen.ROW_B)]
         + [f"v(xdut.rbl{j})" for j in range(16)])


def deck(run_sp):
    """The run's deck with the read path's nets saved and written to WAVEFORM as well."""
    text = run_sp.read_text()
    save = re.search(r"^save (.*)$", text, re.M)
    if not save or not re.search(r"^wrdata access\.dat ", text, re.M):
        raise CurveError(f"{run_sp}: no save or wrdata access.dat line; not an access run")
    vecs = save.group(1).split() + INNER
    text = text.replace(save.group(0), "save " + " ".join(vecs))
    return re.sub(r"^(wrdata access\.dat .*)$", lambda m: m.group(1) + "\nwrdata " + WAVEFORM + " " + " ".join(
        ["v(clk)", "v(vdd)"] + [f"v(rd{j})" for j in range(16)] + INNER), text, flags=re.M)


def run(src, out):
    out.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice",):
        shutil.copy(src / name, out / name)
    (out / "run.sp").write_text(deck(src / "run.sp"))
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out), OMP_NUM_THREADS="1")
    with open(out / "run.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise CurveError(f"ngspice exits {os.waitstatus_to_exitcode(status)} (see {out / 'run.log'})")
    return usage.ru_utime + usage.ru_stime


def waves_of(path):
    columns = ["time", "v(clk)", "v(vdd)"] + [f"v(rd{j})" for j in range(16)] + INNER
    (data,) = blocks(path, [columns], min_points=50)
    t = data[:, 0] * 1e9
    if np.any(np.diff(t) <= 0):
        raise CurveError(f"{path}: time does not rise from row to row")
    waves = {"time": t}
    for k, vec in enumerate(columns[1:], 1):
        inner = vec[2:-1]
        waves[inner.split(".", 1)[1] if "." in inner else inner] = data[:, k]
    return waves


def cross(waves, net, vdd, sense, start, stop, which="first"):
    hit = crossing(waves["time"], waves[net], vdd / 2, sense, start, stop, which)
    if hit is None:
        raise CurveError(f"{net} does not {sense} through vdd/2 between {start:.3f} and {stop:.3f} ns")
    return hit


def breakdown(waves, k, word, old_row, new_row):
    """{figure: ns} of the read at access edge k (RA from old_row to new_row, WORD on RD)."""
    vdd = float(waves["vdd"].mean())
    e, f = post.EDGES_NS[k], post.FALLS_NS[k]
    lo = e - SETUP - 0.5
    ra_bits = [i for i in range(4) if (old_row ^ new_row) >> i & 1]
    t_ra = max(cross(waves, f"ra{i}", vdd, "rise" if new_row >> i & 1 else "fall", lo, e) for i in ra_bits)
    t_ral = max(cross(waves, f"ra_l{i}", vdd, "rise" if new_row >> i & 1 else "fall", lo, e + 2) for i in ra_bits)
    t_sel = max(cross(waves, f"rdec{new_row}", vdd, "rise", lo, e + 2), cross(waves, f"rdec{old_row}", vdd, "fall", lo, e + 2))
    t_clk = cross(waves, "clk", vdd, "rise", e - 0.5, e + 0.5)
    ren_l = crossing(waves["time"], waves["ren_l"], vdd / 2, "rise", lo, e + 2)
    t_en = max(t_clk, ren_l if ren_l is not None else t_clk)
    t_rwl = cross(waves, f"rwl{new_row}", vdd, "rise", lo, f)
    fig = {"ra_to_select_ns": t_sel - t_ra, "ra_to_latch_ns": t_ral - t_ra, "select_margin_ns": t_en - t_sel, "clk_to_rwl_ns": t_rwl - t_clk}
    zeros = [j for j in range(16) if not word >> j & 1]
    rd = {j: cross(waves, f"rd{j}", vdd, "fall", e, f, "last") for j in zeros}
    j = max(rd, key=rd.get)
    t_rbl = cross(waves, f"rbl{j}", vdd, "fall", t_rwl - 0.5, f)
    fig.update({"slow0_bit": j, "rwl_to_rbl_ns": t_rbl - t_rwl, "rbl_to_rd_ns": rd[j] - t_rbl,
                "clk_to_rd0_ns": rd[j] - t_clk})
    last = max(cross(waves, f"rd{b}", vdd, "rise" if word >> b & 1 else "fall", e, f, "last") for b in range(16))
    fig["read_ns"] = last - t_clk
    return fig


def main(argv):
    if len(argv) != 3:
        print("usage: python3 benches/char/read_path.py RUN OUT", file=sys.stderr)
        return 2
    src, out = Path(argv[1]), Path(argv[2])
    try:
        cpu = run(src, out)
        waves = waves_of(out / WAVEFORM)
        reads = {"read_after_read": (2, gen.ROW_A, gen.ROW_B, gen.NOTW), "read_after_idle": (4, gen.ROW_B, gen.ROW_A, gen.WORD)}
        for name, (k, old, new, word) in reads.items():
            for key, value in breakdown(waves, k, word, old, new).items():
                print(f"{name}_{key} = {value:d}" if isinstance(value, int) else f"{name}_{key} = {value:.4f}")
    except CurveError as exc:
        print(f"read_path: {exc}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
