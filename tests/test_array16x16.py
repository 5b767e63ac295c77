"""mb_array16x16 (motif_bank/cells/array16x16.py): its ports, its 256 bitcells with their own storage nets,
its strap columns, the farthest device from a tap worked out by hand and measured on the GDS, and the own
strap check on the built GDS."""
import re
import subprocess
import sys

import gdstk
import pytest

from motif_bank.cells import array16x16, bit8t_array
from motif_bank.checks import straps

CELL = "mb_array16x16"
DIFF, TAP, LICON, NWELL = (65, 20), (65, 44), (66, 44), (64, 20)

# Hand sums (mb_bit8t 4.25 x 2.455 um, mb_tapstrap 0.85 um wide; straps before columns 0, 6, 12, after 15)
CELL_W, CELL_H, STRAP_W = 4.25, 2.455, 0.85
STRAP_X = [0.0, 26.35, 52.7, 70.55]  # 0; 0.85 + 6 x 4.25; 26.35 + 0.85 + 6 x 4.25; 52.7 + 0.85 + 4 x 4.25
WIDTH, HEIGHT = 71.4, 39.28  # 16 x 4.25 + 4 x 0.85; 16 x 2.455

# Magic's tap reach: the grow steps of ptap_reach and ntap_reach in sky130A.tech add up to 14.915 um,
# measured from the tap's licon (LU.2, LU.3).
REACH = 14.915
# Farthest device from a strap's tap licon, by hand. A strap's licon is 0.17 um, centred in its 0.85 um:
# x 0.34 .. 0.51 in the strap. In mb_bit8t the n-diffusion's read island ends at 4.105 um (0.145 um from
# the cell's right edge) and the p-diffusion spans 0.69 .. 2.14 um.
# every 6: straps' licons at 0.51 and 26.35 + 0.34 = 26.69, mid-way 13.6 = the edge of columns 2 and 3;
#   n: column 2's read island ends at 9.35 + 4.105 = 13.455: 13.455 - 0.51 = 12.945 um
#   p: column 2's p-diffusion ends at 9.35 + 2.14 = 11.49: 11.49 - 0.51 = 10.98 um (column 3 mirrors it)
# every 7: mid-way 0.85 + 3.5 x 4.25 = 15.725, inside column 3's n- and p-diffusion: 15.215 um for both
# every 8: mid-way 17.85, edge of columns 3 and 4; column 3 mirrored: n-chain ends 0.135 um before it,
#   17.715 - 0.51 = 17.205 um; its p-diffusion ends at 13.6 + 4.25 - 0.69 = 17.16: 16.65 um
FARTHEST = {6: (12.945, 10.98), 7: (15.215, 15.215), 8: (17.205, 16.65)}


def expected_ports():
    rows = [f"{kind}{r}" for r in range(16) for kind in ("WWL", "RWL")]
    cols = [f"{kind}{c}" for c in range(16) for kind in ("WBL", "WBLB", "RBL")]
    return rows + cols + ["VDD", "VSS"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "motif_bank", "build", "--out", str(out), CELL],
                   check=True, capture_output=True)
    return out


@pytest.fixture(scope="module")
def top(built):
    library = gdstk.read_gds(str(built / "gds" / f"{CELL}.gds"))
    return [c for c in library.cells if c.name == CELL][0]


def test_ports_in_order():
    ports = array16x16.ports()
    assert len(ports) == 82
    assert ports[:4] == ["WWL0", "RWL0", "WWL1", "RWL1"] and ports[30:35] == ["WWL15", "RWL15", "WBL0", "WBLB0", "RBL0"]
    assert ports[-5:] == ["WBL15", "WBLB15", "RBL15", "VDD", "VSS"]
    assert ports == expected_ports()


def test_every_port_labelled_in_the_top_cell(top):
    assert sorted(label.text for label in top.labels) == sorted(expected_ports())


def test_schematic_has_256_cells_with_their_own_storage_nets():
    text = array16x16.schematic()
    body = text[text.index(f".subckt {CELL} "):]
    header = body.splitlines()[0].split()
    assert header[2:] == expected_ports()
    cells = [line.split() for line in body.splitlines() if line.startswith("X")]
    assert len(cells) == 256
    seen = set()
    for fields in cells:
        row, col = map(int, re.fullmatch(r"X(\d+)_(\d+)", fields[0]).groups())
        assert fields[1:] == [f"WWL{row}", f"RWL{row}", f"WBL{col}", f"WBLB{col}", f"RBL{col}",
                              "VDD", "VSS", "VDD", "VSS", f"q{row}_{col}", f"qb{row}_{col}", "mb_bit8t"]
        seen.add((row, col))
    assert seen == {(r, c) for r in range(16) for c in range(16)}


def test_strap_columns_where_worked_out(built):
    d = array16x16.layout()
    assert (d.width, d.height) == (WIDTH, HEIGHT)
    straps_placed = sorted({p[3] for p in d.placed if p[0] == "strap"})
    assert straps_placed == STRAP_X
    declared = straps.declared(built / "checks" / f"{CELL}.json")[1]
    assert len(declared) == 4 * 16
    assert sorted({box[0] for _, box in declared}) == STRAP_X
    # column c sits after the straps before it: 0.85 x (1 + c // 6) + 4.25 c
    cell_x = {p[2]: p[3] for p in d.placed if p[0] == "cell"}
    assert cell_x == {c: round(STRAP_W * (1 + c // 6) + CELL_W * c, 4) for c in range(16)}


def boxes(flat, layer):
    return [tuple(v for corner in p.bounding_box() for v in corner) for p in flat.polygons
            if (p.layer, p.datatype) == layer]


def farthest(flat):
    """(farthest n-diffusion from a p-tap licon, farthest p-diffusion from an n-tap licon), um, measured on
    the flattened GDS as Magic's square grow measures it: the larger of the x and y distances."""
    wells = boxes(flat, NWELL)

    def in_well(b):
        return any(w[0] <= b[0] and b[2] <= w[2] and w[1] <= b[1] and b[3] <= w[3] for w in wells)

    taps = boxes(flat, TAP)
    licons = {True: [], False: []}
    for lic in boxes(flat, LICON):
        if any(t[0] <= lic[0] and lic[2] <= t[2] and t[1] <= lic[1] and lic[3] <= t[3] for t in taps):
            licons[in_well(lic)].append(lic)
    worst = {True: 0.0, False: 0.0}
    for diff in boxes(flat, DIFF):
        kind = in_well(diff)
        near = licons[kind]
        # the farthest point of the diffusion box: its ends, and mid-way between licons inside it
        xs = {diff[0], diff[2]} | {(a[2] + b[0]) / 2 for a in near for b in near
                                   if a[2] < b[0] and diff[0] < (a[2] + b[0]) / 2 < diff[2]}
        for x in xs:
            for y in (diff[1], diff[3]):
                d = min(max(max(lic[0] - x, x - lic[2], 0), max(lic[1] - y, y - lic[3], 0)) for lic in near)
                worst[kind] = max(worst[kind], d)
    return round(worst[False], 4), round(worst[True], 4)


@pytest.mark.parametrize("every", [6, 7, 8])
def test_farthest_device_from_a_tap_by_hand(tmp_path, every):
    """The hand estimate against the GDS. 6 is the block's own; 7 and 8 lie past Magic's reach, and fail its
    LU.2 and LU.3 in signoff's drc (design review, finding P2)."""
    d = bit8t_array.layout(16, 16, every, f"array_every{every}")
    d.write(tmp_path / "a.gds")
    cell = [c for c in gdstk.read_gds(str(tmp_path / "a.gds")).cells if c.name == f"array_every{every}"][0]
    found = farthest(cell.copy("flat").flatten())
    assert found == pytest.approx(FARTHEST[every], abs=0.0051)
    assert (max(found) < REACH) == (every == 6)


def test_own_strap_check_passes_on_the_built_gds(built):
    problems = straps.check(built / "gds" / f"{CELL}.gds", built / "checks" / f"{CELL}.json")
    assert problems == []
    done = subprocess.run([sys.executable, "-m", "motif_bank.checks.straps", str(built / "gds" / f"{CELL}.gds"),
                           str(built / "checks" / f"{CELL}.json")], capture_output=True, text=True)
    assert done.returncode == 0 and "every strap drawn and tied" in done.stdout, done.stdout
