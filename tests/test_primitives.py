# ------------------------------------------------------------------------------------------------
# test_primitives.py: pair, mirror, rings, MIM array and column placement
# ------------------------------------------------------------------------------------------------
import klayout.db as db
import pytest

from blueprint_cells import layout as lo
from blueprint_cells import netlist, placement, standalone, tech
from blueprint_cells.primitives import cc_pair, mim_array, mirror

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
