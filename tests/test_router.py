"""The grid router (motif_bank/primitives/router.py): its wires keep the kit's met3/met4 spacing, width,
area and via3 spacing, join every terminal, and a net that can't be routed fails.

The rule check here is KLayout's own region checks on what the router drew (a second reading of the
geometry, apart from the router's node blocking); mb_rf16x16's whole routing is checked by signoff's drc.
"""
import klayout.db as db
import pytest

from motif_bank import tech
from motif_bank.draw import Drawing
from motif_bank.primitives import router as rt


def region(d, name):
    return db.Region(d.cell.begin_shapes_rec(d.layer(name))).merged()


def rule_violations(d):
    """Counts of m3.2 / m4.2 spacing, m3.1 / m4.1 width, m3.6 / m4.4 area and via3.2 breaks in D."""
    found = {}
    for metal in ("met3", "met4"):
        reg = region(d, metal)
        found[f"{metal} space"] = reg.space_check(300).count()
        found[f"{metal} width"] = reg.width_check(300).count()
        found[f"{metal} area"] = sum(1 for p in reg.each() if p.area() < 0.24e6)
    found["via3 space"] = region(d, "via3").space_check(200).count()
    return found


def connected(d, net_shapes):
    """True when the met3, met4 and via3 shapes of one net form one piece (via3 joins met3 and met4)."""
    m3 = db.Region([db.Box(*[round(v * 1000) for v in b]) for n, b in net_shapes if n == "met3"]).merged()
    m4 = db.Region([db.Box(*[round(v * 1000) for v in b]) for n, b in net_shapes if n == "met4"]).merged()
    vias = [db.Box(*[round(v * 1000) for v in b]) for n, b in net_shapes if n == "via3"]
    pieces = [("3", p) for p in m3.each()] + [("4", p) for p in m4.each()]
    parent = list(range(len(pieces)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k
    for v in vias:
        hit = [k for k, (_, p) in enumerate(pieces) if db.Region(p).interacting(db.Region(v)).count()]
        for k in hit[1:]:
            parent[find(k)] = find(hit[0])
    return len({find(k) for k in range(len(pieces))}) == 1


def track_pin(d, name, x0, y):
    """A horizontal met2 track, as a gate row's port (0.26 um tall)."""
    return d.rect("met2", x0, y, round(x0 + 2.0, 3), round(y + 0.26, 3))


def test_two_pins_join_and_keep_the_rules():
    d = Drawing("route_two")
    router = rt.Router(d, (0.0, 0.0, 20.0, 20.0))
    a = track_pin(d, "a", 1.0, 2.0)
    b = track_pin(d, "b", 15.0, 16.0)
    router.route("n1", [router.track_accesses(a), router.track_accesses(b)])
    router.draw()
    assert connected(d, router.routed["n1"])
    assert not any(rule_violations(d).values()), rule_violations(d)


def test_many_nets_among_obstacles_keep_the_rules():
    d = Drawing("route_many")
    router = rt.Router(d, (0.0, 0.0, 30.0, 30.0))
    router.obstacle("met3", (10.0, 5.0, 10.5, 25.0))
    d.rect("met3", 10.0, 5.0, 10.5, 25.0)
    pins = {}
    for k in range(8):
        pins[f"n{k}"] = [track_pin(d, "p", 1.0 + 0.7 * (k % 2), 2.0 + 3.0 * k),
                         track_pin(d, "q", 20.0 + 0.7 * (k % 3), 27.0 - 3.0 * k),
                         track_pin(d, "r", 14.0, 1.0 + 3.5 * k)]
    nets = [(net, [router.track_accesses(b) for b in boxes]) for net, boxes in pins.items()]
    for net, ways in router.assign(nets, few=200):   # as mb_rf16x16 does: the pins' ways in first
        router.route(net, ways)
    router.draw()
    for net in pins:
        assert connected(d, router.routed[net]), net
    assert not any(rule_violations(d).values()), rule_violations(d)


def test_node_near_another_net_is_closed_just_past_keep():
    d = Drawing("route_keep")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    x = router.x(10)
    # a shape whose edge stands just inside KEEP of node 10's centre closes it; just outside leaves it open
    router.add_shape(3, (round(x + rt.KEEP - 0.005, 3), 1.0, round(x + rt.KEEP + 0.5, 3), 9.0), "other")
    assert not router.free(3, 10, router.near_j(5.0), "mine")
    d2 = Drawing("route_keep2")
    router2 = rt.Router(d2, (0.0, 0.0, 10.0, 10.0))
    router2.add_shape(3, (round(x + rt.KEEP, 3), 1.0, round(x + rt.KEEP + 0.5, 3), 9.0), "other")
    assert router2.free(3, 10, router2.near_j(5.0), "mine")
    # the net's own shape never closes its nodes
    assert router.free(3, 11, router.near_j(5.0), "other")


def test_two_nodes_apart_keep_the_spacing_one_does_not():
    # the grid's premise: pads two nodes apart are SPACE apart or more, one node apart they are not
    assert 2 * rt.STEP - 2 * rt.PAD_HALF >= rt.SPACE
    assert rt.STEP - 2 * rt.PAD_HALF < rt.SPACE
    assert rt.WIRE >= tech.rule("m3.1") and rt.WIRE >= tech.rule("m4.1")


def test_one_step_jog_is_drawn_without_vias():
    d = Drawing("route_jog")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    path = [(3, 5, 5), (3, 5, 6), (4, 5, 6), (4, 6, 6), (3, 6, 6), (3, 6, 7), (3, 6, 8)]
    shapes, cuts = router._wires(path)
    assert cuts == []
    assert {n for n, _ in shapes} == {"met3"}
    path = [(3, 5, 5), (3, 5, 6), (4, 5, 6), (4, 6, 6), (4, 7, 6), (3, 7, 6), (3, 7, 7)]
    shapes, cuts = router._wires(path)
    assert cuts == [(5, 6), (7, 6)]


def test_same_net_wires_side_by_side_are_filled():
    d = Drawing("route_notch")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    shapes = [("met3", (1.0, 1.0, 1.34, 5.0)), ("met3", (1.35, 3.0, 1.69, 8.0))]
    for name, box in shapes:
        d.rect(name, *box)
    fills = router._close_notches("n", shapes)
    assert fills == [("met3", (1.34, 3.0, 1.35, 5.0))]
    for name, box in fills:
        d.rect(name, *box)
    assert rule_violations(d)["met3 space"] == 0


def test_terminal_with_no_way_in_fails():
    d = Drawing("route_closed")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    a = track_pin(d, "a", 1.0, 2.0)
    b = track_pin(d, "b", 6.0, 7.0)
    router.obstacle("met3", (0.0, 0.0, 4.0, 4.0))
    with pytest.raises(rt.RouteError, match="terminal .* no open way in"):
        router.route("n", [router.track_accesses(a), router.track_accesses(b)])


def test_terminal_walled_in_fails():
    d = Drawing("route_walled")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    a = track_pin(d, "a", 1.0, 2.0)
    b = track_pin(d, "b", 6.0, 7.0)
    # a ring of another net around pin b on both layers
    for layer in (3, 4):
        for box in ((4.0, 5.0, 9.5, 5.3), (4.0, 9.0, 9.5, 9.3), (4.0, 5.0, 4.3, 9.3), (9.2, 5.0, 9.5, 9.3)):
            router.add_shape(layer, box, "wall")
    with pytest.raises(rt.RouteError, match="no path"):
        router.route("n", [router.track_accesses(a), router.track_accesses(b)])


def test_a_net_of_one_terminal_fails():
    d = Drawing("route_one")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    with pytest.raises(rt.RouteError, match="1 terminal"):
        router.route("n", [router.track_accesses(track_pin(d, "a", 1.0, 2.0))])


def test_track_access_wire_starts_a_step_away():
    d = Drawing("route_access")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    box = track_pin(d, "a", 1.0, 2.03)
    yc = round((box[1] + box[3]) / 2, 4)
    for access in router.track_accesses(box):
        assert abs(router.y(access.node[2]) - yc) >= rt.STEP - 1e-9
        m3 = db.Region([db.Box(*[round(v * 1000) for v in b]) for n, b in access.shapes if n == "met3"]).merged()
        assert m3.count() == 1 and m3.area() >= tech.rule("m3.6") * 1e6 - 1e-6


def test_pins_on_a_short_track_sit_at_its_centre():
    d = Drawing("route_short")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    box = d.rect("met2", 3.02, 2.0, 3.42, 2.26)
    ways = router.track_accesses(box)
    assert ways
    for access in ways:
        (cut,) = [b for n, b in access.shapes if n == "via2"]
        assert round((cut[0] + cut[2]) / 2, 3) == 3.22


def test_pin_access_choice_keeps_neighbouring_pins_apart():
    # two short tracks side by side on one line and a longer one just below, as in mb_phlr: every pin
    # gets a way in, and the chosen ways keep the spacing
    d = Drawing("route_assign")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    a = d.rect("met2", 3.02, 5.0, 3.42, 5.26)
    b = d.rect("met2", 4.38, 5.0, 4.78, 5.26)
    c = d.rect("met2", 2.72, 4.54, 5.08, 4.8)
    nets = [("na", [router.track_accesses(a), router.track_accesses(d.rect("met2", 1.0, 9.0, 3.0, 9.26))]),
            ("nb", [router.track_accesses(b), router.track_accesses(d.rect("met2", 6.0, 9.0, 8.0, 9.26))]),
            ("nc", [router.track_accesses(c), router.track_accesses(d.rect("met2", 6.0, 1.0, 8.0, 1.26))])]
    for net, ways in router.assign(nets, few=200):
        router.route(net, ways)
    router.draw()
    assert not any(rule_violations(d).values()), rule_violations(d)


def test_pin_access_with_no_choice_fails():
    d = Drawing("route_assign_none")
    router = rt.Router(d, (0.0, 0.0, 10.0, 10.0))
    # two short tracks of different nets 0.1 um apart on one line: no two vias keep the spacing
    a = d.rect("met2", 3.0, 5.0, 3.4, 5.26)
    b = d.rect("met2", 3.5, 5.0, 3.9, 5.26)
    far = d.rect("met2", 7.0, 9.0, 9.0, 9.26)
    nets = [("na", [router.track_accesses(a), router.track_accesses(far)]),
            ("nb", [router.track_accesses(b), router.track_accesses(far)])]
    with pytest.raises(rt.RouteError, match="pin access"):
        router.assign(nets, few=200)
