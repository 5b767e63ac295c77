"""Stand-ins of mb_pair whose input offset is known: the kit's nfet_01v8 fingers of mb_pair, without
mismatch, and an ideal source of OFFSET_MV in series with the gate of B, so the drain currents are
equal at GB - GA = OFFSET_MV exactly (ideal elements: for the tests of benches/pair.sp only).

    python3 tests/cases/pair_offset_stand_in.py   rewrites tests/cases/pair_offset_*.spice
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = {"pair_offset_p5v1": 5.1, "pair_offset_m5v1": -5.1, "pair_offset_p80": 80.0}


def text(name, offset_mv):
    lines = [f"* {name}: stand-in of mb_pair with a built-in input offset of {offset_mv} mV (GB - GA),",
             "* written by tests/cases/pair_offset_stand_in.py; an ideal source, for bench tests only.",
             ".subckt mb_pair DA DB GA GB S VSS",
             f"voffset GB GBI {offset_mv}m"]
    for i in range(8):
        lines.append(f"XA{i} DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0")
        lines.append(f"XB{i} DB GBI S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0")
    lines.append(".ends mb_pair")
    return "\n".join(lines) + "\n"


def write(folder=HERE):
    paths = []
    for name, offset_mv in CASES.items():
        path = Path(folder) / f"{name}.spice"
        path.write_text(text(name, offset_mv))
        paths.append(path)
    return paths


if __name__ == "__main__":
    for p in write():
        print(p)
