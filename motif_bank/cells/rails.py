"""Supply rails of the project's row cells: met1 centred on the cell's lower (VSS) and upper (VDD)
edges, so that rows mirrored in Y share them, and li1 straps from a contact down or up to an mcon
on the rail (also centred on the edge, so that it meets its mirrored twin exactly)."""
from motif_bank import tech


def r(v):
    return round(v, 4)


def rail_half():
    """Half the rail's width: an mcon and its met1 enclosure (m1.4)."""
    return tech.snap(tech.rule("ct.1") / 2 + tech.rule("m1.4"))


def draw_rails(d, width, height):
    """VSS and VDD rails over the cell's width; returns their boxes (vss, vdd)."""
    half = rail_half()
    return (d.rect("met1", 0, -half, width, half),
            d.rect("met1", 0, r(height - half), width, r(height + half)))


def tie(d, x0, y_licon, height, to_top):
    """A li1 strap from the licon at (x0, y_licon) to an mcon on the VDD (to_top) or VSS rail."""
    ct, lic, li_enc = tech.rule("ct.1"), tech.rule("licon.1"), tech.rule("li.5")
    if to_top:
        d.rect("li1", x0, r(y_licon - li_enc), r(x0 + lic), r(height + ct / 2))
        d.rect("mcon", x0, r(height - ct / 2), r(x0 + ct), r(height + ct / 2))
    else:
        d.rect("li1", x0, r(-ct / 2), r(x0 + lic), r(y_licon + lic + li_enc))
        d.rect("mcon", x0, r(-ct / 2), r(x0 + ct), r(ct / 2))
