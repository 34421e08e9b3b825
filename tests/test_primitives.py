"""Primitives: common-centroid pair, cascoded mirror with dummies, closed guard rings."""
import pytest

from blueprint_cells import netlist
from blueprint_cells.primitives import cc_pair, guard_ring, mirror

from helpers import label_on_metal, labels, region, ring_holes


def devices(built, name):
    return netlist.read_subckt(built.netlist, name)[1]


# ---------------------------------------------------------------- common-centroid pair

def test_cc_pair_ports_netlist_and_ring():
    built = cc_pair.cc_pair("pfet", 2.0, 4.0, 4, "INP", "INN", "DL", "DR", "TAIL")
    found = labels(built.cell)
    assert set(found) == {"INP", "INN", "DL", "DR", "TAIL"}
    assert all(label_on_metal(built.cell, text) for text in found)
    devs = devices(built, "cc_pair")
    total = netlist.totals(devs)
    model = "sky130_fd_pr__pfet_g5v0d10v5"
    assert total == {(model, 4.0, "INP", "TAIL", ("DL", "TAIL")): 8.0, (model, 4.0, "INN", "TAIL", ("DR", "TAIL")): 8.0}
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
        cc_pair.cc_pair("pfet", 2.0, 4.0, m)


@pytest.mark.parametrize("kw", [dict(w=0.415), dict(l=0.495), dict(w=20.005), dict(gate_b="GA"), dict(drain_b="DA"), dict(source="")])
def test_cc_pair_refuses_bad_parameters(no_magic, kw):
    with pytest.raises(ValueError):
        cc_pair.cc_pair(**({"kind": "pfet"} | kw))


# ---------------------------------------------------------------- cascoded mirror

def test_mirror_ports_netlist_dummies():
    built = mirror.mirror_casc("nfet", 2.0, 4.0, 2.0, 2.0, [("IN", 1), ("OUT", 3)], gate="IN", cascode_gate="VC")
    assert set(labels(built.cell)) == {"IN", "VC", "VSS", "OUT"}
    devs = devices(built, "mirror_casc")
    total = netlist.totals(devs)
    n = "sky130_fd_pr__nfet_g5v0d10v5"
    assert total[(n, 4.0, "IN", "VSS", ("VSS", "x_xOUT"))] == 6.0     # 3 mirror units of 2 um
    assert total[(n, 2.0, "VC", "VSS", ("OUT", "x_xOUT"))] == 6.0     # their cascodes
    assert total[(n, 2.0, "VC", "VSS", ("IN", "x_xIN"))] == 2.0       # the diode's cascode
    assert sum(total.values()) == 16.0                               # dummies are drawn, not in the netlist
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
        mirror.mirror_casc("nfet", branches=branches)


@pytest.mark.parametrize("kw", [dict(w=0.415), dict(lc=0.495), dict(wc=20.005), dict(kind="nokit"), dict(cascode_gate="")])
def test_mirror_refuses_bad_parameters(no_magic, kw):
    with pytest.raises(ValueError):
        mirror.mirror_casc(**kw)


# ---------------------------------------------------------------- guard rings

@pytest.mark.parametrize("kind,implant,well", [("n", "nsdm", True), ("p", "psdm", False)])
def test_ring_is_closed_and_typed(kind, implant, well):
    built = guard_ring.guard_ring(kind, 8.0, 6.0)
    (ring, holes), = ring_holes(built.cell)
    assert len(holes) == 1
    assert (region(built.cell, implant) & region(built.cell, "tap")).area() == region(built.cell, "tap").area()
    assert (not region(built.cell, "nwell").is_empty()) == well
    assert label_on_metal(built.cell, "VDD" if kind == "n" else "VSS")


@pytest.mark.parametrize("kw", [dict(kind="x"), dict(width=1.575), dict(height=500.005), dict(width=8.0001)])
def test_ring_refuses_bad_parameters(kw):
    with pytest.raises(ValueError):
        guard_ring.guard_ring(**({"kind": "p"} | kw))
