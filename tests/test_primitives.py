# ------------------------------------------------------------------------------------------------
# test_primitives.py: pair, mirror, switched source, rings, MIM array, columns
# ------------------------------------------------------------------------------------------------
import klayout.db as db
import pytest

from blueprint_cells import layout as lo
from blueprint_cells import groups, netlist, placement, standalone, tech
from blueprint_cells.primitives import cc_pair, mim_array, mirror, switched_source

from helpers import label_on_metal, labels, region, ring_holes


def devices(built, name):
    return netlist.read_subckt(built.netlist, name)[1]


# ---------------------------------------------------------------- common-centroid pair

def test_cc_pair_ports_netlist_and_ring():
    built = standalone.cc_pair("pfet", 2.0, 4.0, 4, "INP", "INN", "DL", "DR", "TAIL")
    found = labels(built.cell)
    assert set(found) == {"INP", "INN", "DL", "DR", "TAIL"}
    assert all(label_on_metal(built.cell, text) for text in found)
    devs = devices(built, "cc_pair")
    total = netlist.totals(devs)
    model = "sky130_fd_pr__pfet_g5v0d10v5"
    assert total == {(model, 4.0, "INP", "TAIL", ("DL", "TAIL")): 8.0, (model, 4.0, "INN", "TAIL", ("DR", "TAIL")): 8.0,
                     (model, 4.0, "TAIL", "TAIL", ("TAIL", "TAIL")): 8.0}  # four dummies, tied off to the source
    (ring, holes), = ring_holes(built.cell)
    assert len(holes) == 1
    assert region(built.cell, "diff").bbox().inside(holes[0])
    assert not region(built.cell, "nwell").is_empty() and not region(built.cell, "nsdm").is_empty()


def test_cc_pair_is_common_centroid():
    rows = cc_pair.pair_rows("x", "nfet", 1.0, 1.0, 4, "A", "B", "DA", "DB", "S", "VSS", dummies=False)
    for side in ("A", "B"):
        places = [(r, k) for r, row in enumerate(rows) for k, u in enumerate(row) if u.gate == side]
        assert len(places) == 4
        assert sum(r for r, _ in places) / 4 == 0.5 and sum(k for _, k in places) / 4 == 1.5


@pytest.mark.parametrize("m", [0, 1, 3, 18, 2.0])
def test_cc_pair_refuses_unit_counts(no_magic, m):
    with pytest.raises(ValueError):
        standalone.cc_pair("pfet", 2.0, 4.0, m)


@pytest.mark.parametrize("kw", [dict(w=0.415), dict(l=0.495), dict(w=20.005), dict(gate_b="GA"), dict(drain_b="DA"), dict(source="")])
def test_cc_pair_refuses_bad_parameters(no_magic, kw):
    with pytest.raises(ValueError):
        standalone.cc_pair(**({"kind": "pfet"} | kw))


# ---------------------------------------------------------------- cascoded mirror

def test_mirror_ports_netlist_dummies():
    built = standalone.mirror_casc("nfet", 2.0, 4.0, 2.0, 2.0, [("IN", 1), ("OUT", 3)], gate="IN", cascode_gate="VC")
    assert set(labels(built.cell)) == {"IN", "VC", "VSS", "OUT"}
    devs = devices(built, "mirror_casc")
    total = netlist.totals(devs)
    n = "sky130_fd_pr__nfet_g5v0d10v5"
    assert total[(n, 4.0, "IN", "VSS", ("VSS", "x_xOUT"))] == 6.0     # 3 mirror units of 2 um
    assert total[(n, 2.0, "VC", "VSS", ("OUT", "x_xOUT"))] == 6.0     # their cascodes
    assert total[(n, 2.0, "VC", "VSS", ("IN", "x_xIN"))] == 2.0       # the diode's cascode
    assert total[(n, 4.0, "VSS", "VSS", ("VSS", "VSS"))] == 4.0       # the mirror row's two dummies
    assert total[(n, 2.0, "VSS", "VSS", ("VSS", "VSS"))] == 4.0       # the cascode row's two
    assert sum(total.values()) == 24.0
    dummies = [u for u in built.units if u.dummy]
    assert len(dummies) == 4 and all({u.left, u.gate, u.right} == {"VSS"} for u in dummies)
    (ring, holes), = ring_holes(built.cell)
    assert len(holes) == 1 and region(built.cell, "diff").bbox().inside(holes[0])


def test_mirror_spreads_branches_about_the_centre():
    order = mirror.spread([("A", 2), ("B", 6)])
    assert order.count("A") == 2 and order.count("B") == 6
    centre = (len(order) - 1) / 2
    assert sum(k for k, n in enumerate(order) if n == "A") / 2 == pytest.approx(centre, abs=0.5)


@pytest.mark.parametrize("branches", [[], [("A", 0)], [("A", 33)], [("A", 30), ("B", 19)], [("A", 1), ("A", 1)], [("", 1)]])
def test_mirror_refuses_bad_branches(no_magic, branches):
    with pytest.raises(ValueError):
        standalone.mirror_casc("nfet", branches=branches)


@pytest.mark.parametrize("kw", [dict(w=0.415), dict(lc=0.495), dict(wc=20.005), dict(kind="nokit"), dict(cascode_gate="")])
def test_mirror_refuses_bad_parameters(no_magic, kw):
    with pytest.raises(ValueError):
        standalone.mirror_casc(**kw)


# ---------------------------------------------------------------- switched source

def chain_of(devs, rail, top):
    """The nets from rail to top along the l=20 segments, each step one segment."""
    steps = {frozenset((nets[0], nets[2])) for _, nets, _, p in devs if p["l"] == 20.0}
    path, here = [rail], rail
    while here != top:
        (step,) = [s for s in steps if here in s]
        steps.remove(step)
        (here,) = step - {here}
        path.append(here)
    return path, steps


def test_ss_cell_ports_netlist_and_ring():
    built = standalone.ss_cell()
    found = labels(built.cell)
    assert set(found) == {"G", "VSS", "OUT", "DB", "VCM", "D"}
    assert all(label_on_metal(built.cell, text) for text in found)
    devs = devices(built, "ss_cell")
    total = netlist.totals(devs)
    n = "sky130_fd_pr__nfet_g5v0d10v5"
    assert sum(v for k, v in total.items() if k[:2] == (n, 20.0) and k[2] == "G") == pytest.approx(12 * 0.84)
    assert total[(n, 0.5, "DB", "VSS", ("OUT", "X"))] == pytest.approx(0.84)
    assert total[(n, 0.5, "D", "VSS", ("VCM", "X"))] == pytest.approx(0.84)
    assert total[(n, 1.0, "VSS", "VSS", ("VSS", "VSS"))] == pytest.approx(4 * 0.84)  # chain rows' end dummies
    assert total[(n, 0.5, "VSS", "VSS", ("VSS", "VSS"))] == pytest.approx(2 * 0.84)  # switch row's
    path, left = chain_of(devs, "VSS", "X")
    assert len(path) == 13 and not left
    (ring, holes), = ring_holes(built.cell)
    assert len(holes) == 1
    assert region(built.cell, "diff").bbox().inside(holes[0])


def test_ss_cell_pfet_replica_in_an_nwell():
    built = standalone.ss_cell("pfet", 1.26, 20.0, segments=24, switches=[("sw", "G", "VSS")])
    assert set(labels(built.cell)) == {"G", "VDD", "VSS"}
    devs = devices(built, "ss_cell")
    assert chain_of(devs, "VDD", "X")[0][-1] == "X"
    p = "sky130_fd_pr__pfet_g5v0d10v5"
    assert netlist.totals(devs)[(p, 0.5, "VSS", "VDD", ("G", "X"))] == pytest.approx(1.26)  # the diode's switch
    (ring, holes), = ring_holes(built.cell)
    assert len(holes) == 1 and region(built.cell, "diff").bbox().inside(holes[0])
    assert region(built.cell, "nwell").bbox().contains(ring.bbox().p1)


def test_ss_series_nodes_and_end_dummies_take_no_track():
    rows = switched_source.unit_rows("u", "nfet", 0.84, 20.0, 18, 6, "G", "VSS", "X", [("out", "OUT", "DB"), ("dump", "VCM", "D")])
    group = lo.Group("ss", "nfet", rows, "VSS", joined=tuple(switched_source.series_nodes("u", 18)), tie_dummies=True)
    places = lo.joins(group)
    assert sorted(where[0] for where in places.values()) == ["above"] * 2 + ["beside"] * 15
    layout, cell = lo.new_cell("ss")
    groups.draw_group(cell, group, 0, 0)
    assert {t.net for t in group.tracks} == {"VSS", "G", "X", "OUT", "VCM", "DB", "D"}


def test_ss_chain_turns_back_on_each_row():
    rows = switched_source.chain_rows("u", "pfet", 1.0, 2.0, 12, 4, "G", "VDD", "X", "VDD", dummies=False)
    assert [[u.name for u in row] for row in rows] == [["xu_1", "xu_2", "xu_3", "xu_4"], ["xu_8", "xu_7", "xu_6", "xu_5"],
                                                        ["xu_9", "xu_10", "xu_11", "xu_12"]]
    assert rows[0][0].left == "VDD" and rows[2][-1].right == "X"
    assert rows[1][-1].right == rows[0][-1].right == "u_4" and rows[1][0].left == rows[2][0].left == "u_8"


@pytest.mark.parametrize("kw", [dict(segments=0), dict(segments=49), dict(segments=12.0), dict(segments=True), dict(per_row=0),
                                dict(per_row=17), dict(per_row=5), dict(w=0.415), dict(l=30.005), dict(l=20.0001),
                                dict(switch_l=0.495), dict(dummy_l=0.4), dict(gate=""), dict(top=""), dict(gate="VSS"),
                                dict(top="G"), dict(gate="u_3"), dict(top="u_11")])
def test_ss_cell_refuses_bad_parameters(no_magic, kw):
    with pytest.raises(ValueError):
        standalone.ss_cell(**kw)


@pytest.mark.parametrize("switches", [[], [("a", "A", "D"), ("b", "B", "D"), ("c", "C", "D")], [("out", "X", "DB")],
                                      [("out", "VSS", "DB")], [("out", "OUT", "DB"), ("dump", "OUT", "D")],
                                      [("out", "OUT", "DB"), ("out", "VCM", "D")], [("out", "OUT", "u_2")], [("", "OUT", "DB")]])
def test_ss_cell_refuses_bad_switches(no_magic, switches):
    with pytest.raises(ValueError):
        standalone.ss_cell(switches=switches)


def joined_group(rows, joined, tie=False):
    unit = lambda name, left, gate, right, dummy=False: lo.Unit(name, "nfet", 1.0, 1.0, left, gate, right, "VSS", dummy)
    return lo.Group("g", "nfet", [[unit(*u) for u in row] for row in rows], "VSS", joined=joined, tie_dummies=tie)


@pytest.mark.parametrize("case,says", [("three strips", "exactly two"), ("gate", "exactly two"), ("apart", "no neighbours"),
                                       ("rows unalike", "no neighbours"), ("dummy inside", "inside its row")])
def test_joins_refuse_what_cannot_join_in_place(no_magic, case, says):
    rows, joined = [[("a", "S", "G", "n"), ("b", "n", "G", "m"), ("c", "m", "G", "D")]], ("n",)
    if case == "three strips":
        rows[0][2] = ("c", "n", "G", "D")
    if case == "gate":
        rows[0][2] = ("c", "m", "n", "D")
    if case == "apart":
        rows = [[("a", "S", "G", "n"), ("b", "x", "G", "m"), ("c", "n", "G", "D")]]
    if case == "rows unalike":
        rows = [[("a", "S", "G", "n")], [("b", "D", "G", "n"), ("c", "D", "G", "E")]]
    if case == "dummy inside":
        rows[0].insert(1, ("d", "VSS", "VSS", "VSS", True))
    with pytest.raises(lo.LayoutError, match=says):
        lo.check_group(joined_group(rows, joined, tie=True))


def test_joins_found_beside_and_above(no_magic):
    group = joined_group([[("a", "S", "G", "n"), ("b", "n", "G", "m")], [("c", "D", "G", "k"), ("d", "k", "G", "m")]], ("n", "m", "k"))
    assert lo.joins(group) == {"n": ("beside", 0, 0), "m": ("above", 0, 1, "right"), "k": ("beside", 1, 0)}


# ---------------------------------------------------------------- guard rings

@pytest.mark.parametrize("kind,implant,well", [("n", "nsdm", True), ("p", "psdm", False)])
def test_ring_is_closed_and_typed(kind, implant, well):
    built = standalone.guard_ring(kind, 8.0, 6.0)
    (ring, holes), = ring_holes(built.cell)
    assert len(holes) == 1
    assert (region(built.cell, implant) & region(built.cell, "tap")).area() == region(built.cell, "tap").area()
    assert (not region(built.cell, "nwell").is_empty()) == well
    assert label_on_metal(built.cell, "VDD" if kind == "n" else "VSS")


@pytest.mark.parametrize("kw", [dict(kind="x"), dict(width=1.575), dict(height=500.005), dict(width=8.0001)])
def test_ring_refuses_bad_parameters(kw):
    with pytest.raises(ValueError):
        standalone.guard_ring(**({"kind": "p"} | kw))


# ---------------------------------------------------------------- MIM unit array

def test_mim_array_ports_netlist_dummy_ring():
    built = standalone.mim_array(4.0, [("BOT", 1), ("B0", 1), ("B1", 2)], "TOP", "VSS", cols=2)
    assert set(labels(built.cell)) == {"TOP", "BOT", "B0", "B1", "VSS"}
    assert all(label_on_metal(built.cell, t) for t in ("TOP", "BOT", "B0", "B1", "VSS"))
    devs = devices(built, "mim_array")
    assert all(model == "sky130_fd_pr__cap_mim_m3_1" for _, _, model, _ in devs)
    assert all(nets[0] in ("TOP", "VSS") for _, nets, _, _ in devs)  # top plate first
    total = netlist.totals(devs)
    cap = "sky130_fd_pr__cap_mim_m3_1"
    assert total[(cap, 4.0, "", "", ("TOP", "B1"))] == 8.0              # two units of w 4
    assert total[(cap, 4.0, "", "", ("VSS", "VSS"))] == 12 * 4.0        # a 2 x 2 core in a 4 x 4 ring
    assert region(built.cell, "capm").count() == 16


def test_mim_assignment_is_centred_and_point_symmetric():
    where = mim_array.assign([("base", 1), ("b0", 1), ("b1", 2), ("b2", 4)], 2, 4)
    assert sorted(p for p, n in where.items() if n == "b2") == [(0, 1), (0, 2), (1, 1), (1, 2)]
    (p, q) = [p for p, n in where.items() if n == "b1"]
    assert (p[0] + q[0], p[1] + q[1]) == (1, 3)


@pytest.mark.parametrize("kw", [dict(w=1.995), dict(w=30.005), dict(w=4.0001), dict(branches=[]),
                                dict(branches=[("B", 0)]), dict(branches=[("B", 65)]), dict(branches=[("A", 1), ("A", 1)]),
                                dict(top="VSS"), dict(dummy=""), dict(cols=17), dict(cols=0)])
def test_mim_array_refuses_bad_parameters(no_magic, kw):
    with pytest.raises(ValueError):
        standalone.mim_array(**({"w": 4.0} | kw))


def test_cc_pair_dummies_tied_to_a_chosen_net():
    rows = cc_pair.pair_rows("x", "nfet", 1.0, 1.0, 2, "A", "B", "DA", "DB", "S", "VSS", tie="VSS")
    dummies = [u for row in rows for u in row if u.dummy]
    assert len(dummies) == 4 and all({u.left, u.gate, u.right} == {"VSS"} for u in dummies)
    rows = cc_pair.pair_rows("x", "nfet", 1.0, 1.0, 2, "A", "B", "DA", "DB", "S", "VSS")
    assert all({u.left, u.gate, u.right} == {"S"} for row in rows for u in row if u.dummy)


# ---------------------------------------------------------------- columns of groups

def pair_group(name, kind, bulk):
    return lo.Group(name, kind, cc_pair.pair_rows(f"x{name}", kind, 1.0, 1.0, 2, "A", "B", "DA", "DB", "S", bulk), bulk)


def connected_nets(built):
    """{port: extracted net} of the cell's metal, and the extractor with its met2 layer."""
    layout, cell = built.layout, built.cell
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("li", "mcon", "met1", "via1", "met2", "via2", "met3")
    made = {n: l2n.make_layer(layout.layer(*tech.LAYERS[n]), n) for n in names}
    for n in ("li", "met1", "met2", "met3"):
        l2n.connect(made[n])
    for a, b in zip(names, names[1:]):
        l2n.connect(made[a], made[b])
    l2n.extract_netlist()
    found = {}
    for shape in cell.shapes(layout.layer(*tech.LAYERS["met1_label"])).each():
        point = db.DPoint(shape.text.trans.disp.x / 1000, shape.text.trans.disp.y / 1000)
        found[shape.text.string] = l2n.probe_net(made["met1"], point).cluster_id
    return found, l2n, made["met2"]


def test_columns_join_each_net_across_channels_and_columns():
    left, middle, right = pair_group("l", "nfet", "VSS"), pair_group("m", "pfet", "VDD"), pair_group("r", "nfet", "VSS")
    ports = ["A", "B", "DA", "DB", "S", "VSS", "VDD"]
    built = placement.columns("dut", [[(left, "right")], [(middle, "left")], [(right, "left")]], ports)
    assert set(labels(built.cell)) == set(ports) and all(label_on_metal(built.cell, p) for p in ports)
    assert not region(built.cell, "met3").is_empty()  # bridges across the channel and over the middle column
    found, l2n, met2 = connected_nets(built)
    assert len(set(found.values())) == len(ports)  # no two ports shorted
    for inst in built.cell.each_inst():
        group = {g.name: g for g in (left, middle, right)}[inst.cell.name.split("__")[1]]
        for t in group.tracks:
            point = inst.trans * db.Point(t.x0, t.y)
            net = l2n.probe_net(met2, db.DPoint(point.x / 1000, point.y / 1000))
            assert net is not None and net.cluster_id == found[t.net], f"{group.name}: track of {t.net} not joined"
    mirrored = {inst.cell.name: inst.trans.is_mirror() for inst in built.cell.each_inst()}
    assert mirrored == {"dut__l": True, "dut__m": False, "dut__r": False}


def test_columns_keep_spaces_and_share_slots():
    spans = {"a": (0, 1000), "b": (2000, 3000), "c": (500, 2500)}
    slots, count = placement.plan_slots(spans, ())
    assert count == 2 and slots["a"] == slots["b"] != slots["c"]
    assert placement.free_height((0, 0), 0, 10000, [(-500, 1000), (1500, 3000)]) == 1000
    assert placement.free_height((0, 0), 0, 10000, [(-500, 20000)]) is None


def test_columns_pass_bridges_of_under_nets_below_the_groups():
    keep = tech.dbu(tech.VIA2_PAD) + tech.dbu(placement.M3_S)
    heights = lambda left: {(left, "right"): {"N": [5000]}, (2, "left"): {"N": [9000]}}
    link = lambda left: [("N", (left, "right"), (2, "left"))]
    (_, y), = placement.plan_bridges("dut", link(1), heights(1), [], (-10000, 30000), {1: 2000})
    assert 5000 < y < 9000
    (_, y), = placement.plan_bridges("dut", link(1), heights(1), [], (-10000, 30000), {1: 2000}, under=("N",))
    assert y == 2000 - keep
    # Under the lowest outline of every column crossed, in either order
    for floors in ({0: 2000, 1: -1000}, {0: -1000, 1: 2000}):
        (_, y), = placement.plan_bridges("dut", link(0), heights(0), [], (-10000, 30000), floors, under=("N",))
        assert y == -1000 - keep
    with pytest.raises(lo.LayoutError):
        placement.plan_bridges("dut", link(1), heights(1), [], (1500, 30000), {1: 2000}, under=("N",))


def test_columns_keep_apart_nets_beside_shields_or_empty_slots():
    spans = {"th": (0, 1000), "OUT": (0, 1000), "VREF": (0, 1000), "far": (5000, 6000)}
    slots, count = placement.plan_slots(spans, ("th", "OUT", "far"), apart=("th",), shields=("VREF",))
    assert slots["th"] == 0 and slots["OUT"] == 2 and slots["VREF"] == 1 and slots["far"] == 0 and count == 3
    slots, _ = placement.plan_slots({"th": (0, 1000), "OUT": (0, 1000)}, ("th", "OUT"), apart=("th",))
    assert slots == {"th": 0, "OUT": 2}  # an empty slot between
    slots, _ = placement.plan_left_slots({"th": (0, 1000), "OUT": (0, 1000)}, {}, ("OUT", "th"), apart=("th",))
    assert slots == {"OUT": 0, "th": 2}


def test_group_order_puts_named_tracks_first():
    assert lo.ordered(["VIN", "th", "AVSS"], ("VIN", "AVSS")) == ["VIN", "AVSS", "th"]
    assert lo.ordered(["a", "b"], ()) == ["a", "b"]


@pytest.mark.parametrize("case", ["none", "empty", "space only", "not a pair", "side", "twice", "space"])
def test_columns_refuse_malformed_placement(no_magic, case):
    group = pair_group("g", "nfet", "VSS")
    placements = {"none": [], "empty": [[]], "space only": [[2.5]], "not a pair": [[group]],
                  "side": [[(group, "up")]], "twice": [[(group, "left")], [(group, "right")]],
                  "space": [[-1.0, (group, "left")]]}
    with pytest.raises(lo.LayoutError):
        placement.columns("dut", placements[case], ["A"])
