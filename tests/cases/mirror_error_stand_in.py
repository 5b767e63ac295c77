"""Stand-ins of mb_mirror whose current error is known: a diode-connected nfet_01v8 on IN (so IN sits
at a real gate voltage), and OUT fed by an ideal current-controlled source of GAIN times the current
into IN, which no OUT voltage changes: error_pct = |GAIN - 1| x 100 exactly (ideal elements: for
the tests of benches/mirror.sp only).

    python3 tests/cases/mirror_error_stand_in.py   rewrites tests/cases/mirror_error_*.spice
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = {"mirror_error_high3v1": 1.031, "mirror_error_low3v1": 0.969, "mirror_error_high2v9": 1.029}


def text(name, gain):
    return "\n".join([
        f"* {name}: stand-in of mb_mirror, I_OUT = {gain} x I_IN,",
        "* written by tests/cases/mirror_error_stand_in.py; ideal sources, for bench tests only.",
        ".subckt mb_mirror IN OUT VSS",
        "vsense IN INX 0",
        "XD INX INX VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0",
        f"fout OUT VSS vsense {gain}",
        ".ends mb_mirror",
    ]) + "\n"


def write(folder=HERE):
    paths = []
    for name, gain in CASES.items():
        path = Path(folder) / f"{name}.spice"
        path.write_text(text(name, gain))
        paths.append(path)
    return paths


if __name__ == "__main__":
    for p in write():
        print(p)
