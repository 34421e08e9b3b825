# ------------------------------------------------------------------------------------------------
# test_blocks.py: blocks drawn from their schematics
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db
import pytest

from blueprint_cells import layout as lo
from blueprint_cells import netlist, rings, tech
from blueprint_cells.blocks import BLOCKS, PLANS
from blueprint_cells.blocks.common import Schematic, folded, groups_of, nearest_first, turned
from blueprint_cells.groups import draw_group

from helpers import label_on_metal, labels, region, ring_holes

CELLS = Path(__file__).resolve().parent.parent / "cells"


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def built(request):
    return request.param, BLOCKS[request.param]()


def test_drawn_description_equals_schematic(built):
    name, b = built
    ports, drawn = netlist.read_subckt(b.netlist, name)
    sch_ports, sch = netlist.flatten(CELLS, name)
    assert ports == sch_ports
    # Internal nets are named by the generators; compare what LVS compares on port nets, and totals.
    def by_size(devs):
        out = {}
        for _, nets, model, p in devs:
            out[(model, p["w"], p["l"])] = out.get((model, p["w"], p["l"]), 0) + p.get("m", 1)
        return out
    assert by_size(drawn) == by_size(sch)
    on_ports = lambda devs: {k: v for k, v in netlist.totals(devs).items() if {k[2], k[3], *k[4]} <= set(ports)}
    assert on_ports(drawn) == on_ports(sch)


def test_ports_labelled_on_metal(built):
    name, b = built
    found = labels(b.cell)
    assert set(found) == set(b.ports)
    assert all(label_on_metal(b.cell, port) for port in b.ports)


def test_every_unit_in_a_ring_of_its_type(built):
    _, b = built
    nwell = region(b.cell, "nwell")
    holes = [hole for _, hs in ring_holes(b.cell) for hole in hs]
    for unit_diff in region(b.cell, "diff").each():
        box = unit_diff.bbox()
        assert any(box.inside(hole) for hole in holes), f"diffusion at {box} is in no ring's hole"
        in_well = not (nwell & db.Region(box)).is_empty()
        implant = "psdm" if in_well else "nsdm"
        assert (region(b.cell, implant) & db.Region(box)).area() == box.area()


def test_unplaced_or_foreign_device_refused(tmp_path):
    text = (CELLS / "bias.spice").read_text().replace(".ends", "xextra AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.3 l=1\n.ends")
    path = tmp_path / "bias.spice"
    path.write_text(text)
    with pytest.raises(ValueError):  # w=0.3 um is under the generator's 0.42 um, refused before drawing
        BLOCKS["bias"](path)
    path.write_text((CELLS / "bias.spice").read_text().replace(".ends", "xres AVSS IBIAS sky130_fd_pr__res_high_po w=1 l=1\n.ends"))
    with pytest.raises(lo.LayoutError):
        Schematic("bias", path)


def test_ota_without_a_named_role_refused(tmp_path):
    text = (CELLS / "integrator_ota.spice").read_text().replace("xcasc_nr ", "xcascode_nr ")
    path = tmp_path / "integrator_ota.spice"
    path.write_text(text)
    with pytest.raises(lo.LayoutError):
        BLOCKS["integrator_ota"](path)


# ---------------------------------------------------------------- comparator plan

def test_comparator_pairs_and_vcm_wells_in_rings_of_their_own():
    _, groups = groups_of("comparator", PLANS)
    units = lambda g: [u for row in g.rows for u in row if not u.dummy]
    # A pair may be turned, its drains on the left strips.
    for drains, tail, reference in ((("xu", "yu"), "tu", "th"), (("xd", "yd"), "td", "tl")):
        (pair,) = [g for g in groups if any(u.gate == reference and {u.left, u.right} & set(drains) for u in units(g))]
        assert all({u.left, u.right} - {tail} <= set(drains) for u in units(pair))
        assert len(units(pair)) == 4 and {u.gate for u in units(pair)} == {"VIN", reference}
    (vcm,) = [g for g in groups if g.ring_net == "VCM"]
    assert vcm.kind == "pfet" and sorted(({u.left, u.right} - {"VCM"}).pop() for u in units(vcm)) == ["jd", "ju", "kd", "ku"]
    assert all(u.bulk != "VCM" for g in groups if g is not vcm for u in units(g))


def test_nearest_first_brings_heavy_nets_to_the_face():
    units = [lo.Unit("a", "nfet", 0.42, 0.5, "AVSS", "slow", "AVSS", "AVSS"),
             lo.Unit("b", "nfet", 0.42, 4.0, "AVSS", "slow", "AVSS", "AVSS"),
             lo.Unit("c", "nfet", 0.42, 0.5, "AVSS", "fast", "hot", "AVSS")]
    row = nearest_first(units, {"fast": 3, "hot": 3, "slow": 1})
    assert row[0].name == "c" and row[0].left == "hot"  # first, and turned: its drain nearest the face
    assert sorted((u.name, u.gate, tuple(sorted((u.left, u.right)))) for u in row) == \
        sorted((u.name, u.gate, tuple(sorted((u.left, u.right)))) for u in units)


def test_folded_rows_keep_order_and_share_length():
    units = [lo.Unit(f"u{k}", "pfet", 0.42, 8.0, "A", "G", "B", "VDD") for k in range(10)]
    rows = folded(units, 3)
    assert [u for row in rows for u in row] == units
    assert len(rows) == 3 and max(map(len, rows)) - min(map(len, rows)) <= 1
    with pytest.raises(lo.LayoutError):
        folded(units, 11)


def test_turned_rows_swap_every_unit_alike():
    rows = [[lo.Unit("a", "nfet", 1.0, 2.0, "S", "G", "D", "VSS")], [lo.Unit("b", "nfet", 1.0, 2.0, "S", "H", "E", "VSS")]]
    assert [(u.left, u.gate, u.right) for row in turned(rows) for u in row] == [("D", "G", "S"), ("E", "H", "S")]
    assert rows[0][0].left == "S"  # the given rows untouched


# ---------------------------------------------------------------- references plan

def drawn_centres(group):
    """{unit name: twice its centre (x, y), dbu} of the group drawn alone."""
    layout, cell = lo.new_cell("t")
    draw_group(cell, group, 0, 0)
    units = [u for row in group.rows for u in row]
    return {u.name: (inst.bbox().left + inst.bbox().right, inst.bbox().bottom + inst.bbox().top)
            for u, inst in zip(units, cell.each_inst())}


@pytest.mark.parametrize("name,outer,middle", [("sink_chains", ("sink_a", "sink_b"), "feed"),
                                               ("source_chains", ("src_a", "src_b"), "pref")])
def test_references_chains_share_one_centroid_segment_by_segment(name, outer, middle):
    _, groups = groups_of("references", PLANS)
    (group,) = [g for g in groups if g.name == name]
    at = drawn_centres(group)
    for k in range(1, 13):
        (xa, ya), (xb, yb), (xm, ym) = (at[f"x{chain}_{k}"] for chain in (*outer, middle))
        assert xa == xb == xm and ya + yb == 2 * ym, f"segment {k}"
    # Every series node joined in place, so no track but the rail's, the gate's and the tops'
    tops = {f"{chain}_x" for chain in (*outer, middle)}
    assert {t.net for t in group.tracks} == tops | {group.ring_net, group.rows[0][1].gate}


def test_references_rings_hold_chains_and_switches_apart():
    _, groups = groups_of("references", PLANS)
    names = {g.name: {u.name for row in g.rows for u in row if not u.dummy} for g in groups}
    assert all(n.startswith(("xsink", "xfeed")) for n in names["sink_chains"])
    assert all(n.startswith(("xsrc", "xpref")) for n in names["source_chains"])
    assert len(names["iref_chain"]) == 24
    assert {g.name: g.ring_net for g in groups} == {"sink_chains": "AVSS", "source_chains": "AVDD", "iref_chain": "AVSS",
                                                     "switches_n": "AVSS", "switches_p": "AVDD",
                                                     "inverter_n": "AVSS", "inverter_p": "AVDD"}
    assert names["inverter_n"] == {"xinvn_xinv_n_1"} and names["inverter_p"] == {"xinvp_xinv_p_1"}


@pytest.mark.parametrize("name,rail,lowest", [("switches_n", "AVDD", ["OUT"]), ("switches_p", "AVSS", ["VCM", "OUT"])])
def test_references_switch_rows_keep_out_and_tops_clear_of_d_and_db(name, rail, lowest):
    _, groups = groups_of("references", PLANS)
    (group,) = [g for g in groups if g.name == name]
    units = [u for row in group.rows for u in row if not u.dummy]
    strips = {n for u in units for n in (u.left, u.right)}
    assert "OUT" in strips and not strips & {"D", "db"}
    layout, cell = lo.new_cell("t")
    draw_group(cell, group, 0, 0)
    below = sorted((t.y, t.net) for t in group.tracks if t.net in strips)
    assert [net for _, net in below[:len(lowest)]] == lowest
    # The rail's gate track lies next to the row and reaches its far end, past D and db
    above = {t.net: t for t in group.tracks if t.net in (rail, "D", "db")}
    assert min(above.values(), key=lambda t: t.y).net == rail
    assert above[rail].x1 > max(above["D"].x1, above["db"].x1)


@pytest.mark.parametrize("old,new", [("xsink_a_5 sink_a_5 IREF sink_a_4", "xsink_a_5 sink_a_5 IREF sink_a_3"),
                                     ("xfeed_7 feed_7 IREF feed_6", "xfeed_7 feed_7 vp feed_6"),
                                     ("xsrc_b_dump VCM D src_b_x", "xsrc_b_dump VCM D src_b_11"),
                                     ("xpref_3 pref_3 vp pref_2 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26",
                                      "xpref_3 pref_3 vp pref_2 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.3"),
                                     ("xdummy_n OUT D OUT", "xdummy_n OUT D sink_b_7"),
                                     ("xsink_a_out OUT db sink_a_x AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5",
                                      "xsink_a_out OUT db sink_a_x AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 m=2")])
def test_references_broken_chain_refused(tmp_path, old, new):
    assert_refused(tmp_path, "references", old, new)


def assert_refused(tmp_path, cell, old, new):
    """The cell's schematic with old replaced by new must be refused by its plan."""
    text = (CELLS / f"{cell}.spice").read_text()
    assert old in text
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(lo.LayoutError):
        BLOCKS[cell](path)


# ---------------------------------------------------------------- input buffer plan

def buffer_group(name):
    _, groups = groups_of("input_buffer", PLANS)
    (group,) = [g for g in groups if g.name == name]
    return group


@pytest.mark.parametrize("name,long,short,tops", [("sink_chains", "feed", "sink", {"vp", "IIN"}),
                                                  ("source_chains", "pdiode", "source", {"vp", "OUT"})])
def test_buffer_chains_share_their_segment_places(name, long, short, tops):
    group = buffer_group(name)
    at = drawn_centres(group)
    mean = lambda chain, count, axis: sum(at[f"x{chain}_{k}"][axis] for k in range(1, count + 1)) / count
    # Segment k of the short chain over segments k and 13 - k of the long chain's lower half, and
    # k + 12 and 25 - k of its upper half
    for k in range(1, 7):
        xs = {at[f"x{short}_{k}"][0]} | {at[f"x{long}_{j}"][0] for j in (k, 13 - k, 12 + k, 25 - k)}
        assert len(xs) == 1, f"segment {k}"
    assert mean(short, 6, 0) == mean(long, 24, 0)
    # The short chain's row carries one track more than a long chain's row, which lifts its centroid
    # half a track pitch (the centres are doubled)
    assert mean(short, 6, 1) - mean(long, 24, 1) == tech.dbu(tech.TRACK_PITCH)
    # Series nodes joined in place, but the one between the long chain's halves
    assert {t.net for t in group.tracks} == tops | {group.ring_net, f"{long}_12", group.rows[0][1].gate}


def test_buffer_rings_hold_pass_device_and_input_pair_alone():
    _, groups = groups_of("input_buffer", PLANS)
    names = {g.name: sorted(u.name for row in g.rows for u in row if not u.dummy) for g in groups}
    assert {g.name: g.ring_net for g in groups} == {"sink_chains": "AVSS", "source_chains": "AVDD",
                                                     "pass_cascode": "AVSS", "input_pair": "AVSS",
                                                     "tail_caps": "AVSS", "loads": "AVDD"}
    assert names["pass_cascode"] == ["xpc_xcasc_1", "xpc_xcasc_2", "xpc_xcasc_3", "xpc_xcasc_4", "xpc_xpass_1"]
    pair = [u for row in buffer_group("input_pair").rows for u in row if not u.dummy]
    assert len(pair) == 4 and {u.gate for u in pair} == {"VREF", "IIN"}
    assert all({u.left, u.right} <= {"tail", "ldiode", "gate"} for u in pair)
    protected = {group: want for block, group, want in rings.PROTECTED if block == "input_buffer"}
    assert protected == {"input_buffer__pass_cascode": "p", "input_buffer__input_pair": "p"}


def test_buffer_loads_join_their_cascodes_in_place():
    group = buffer_group("loads")
    assert set(group.joined) == {"top_ref", "top_out"}
    assert not {t.net for t in group.tracks} & {"top_ref", "top_out"}


@pytest.mark.parametrize("old,new", [("xsink_3       sink_3     IREF    sink_2", "xsink_3       sink_3     IREF    sink_1"),
                                     ("xfeed_7       feed_7     IREF    feed_6", "xfeed_7       feed_7     vp      feed_6"),
                                     ("xsource_2     source_2   vp      source_1   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26",
                                      "xsource_2     source_2   vp      source_1   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.3"),
                                     ("xlevel_cap    AVSS       vcas", "xlevel_cap    AVSS       pdiode_5"),
                                     ("xsink_6       IIN        IREF    sink_5     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20\n", "")])
def test_buffer_broken_chain_refused(tmp_path, old, new):
    assert_refused(tmp_path, "input_buffer", old, new)


def test_buffer_chains_of_unlike_size_or_odd_fold_refused(tmp_path):
    text = (CELLS / "input_buffer.spice").read_text()
    path = tmp_path / "input_buffer.spice"
    # Sink segments a shade shorter than the feeder's, alike among themselves
    path.write_text(re.sub(r"^(xsink_\d.*) l=20$", r"\1 l=19.5", text, flags=re.M))
    with pytest.raises(lo.LayoutError, match="differ in kind, size"):
        BLOCKS["input_buffer"](path)
    # An 18-segment feeder folds into three rows, which leave no middle row for the sink
    short = re.sub(r"^xfeed_(19|2\d) .*\n", "", text, flags=re.M).replace("xfeed_18      feed_18", "xfeed_18      vp     ")
    path.write_text(short)
    with pytest.raises(lo.LayoutError, match="not an even count"):
        BLOCKS["input_buffer"](path)
