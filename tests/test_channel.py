# ------------------------------------------------------------------------------------------------
# test_channel.py: the channel drawn whole from its blocks
# ------------------------------------------------------------------------------------------------
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from blueprint_cells import channel, netlist, picture, rings, tech
from blueprint_cells import layout as lo
from blueprint_cells.tech import dbu

CELLS = Path(__file__).resolve().parent.parent / "cells"
SPACING = {"met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}


@pytest.fixture(scope="module")
def drawn():
    return channel.build()


def top_labels(cell):
    """{text: (label layer name, position)} of the labels in the cell itself."""
    found = {}
    for name in ("li_label", "met1_label", "met2_label", "met3_label", "met4_label", "met5_label"):
        index = cell.layout().find_layer(*tech.LAYERS[name])
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found[shape.text.string] = (name, shape.text.trans.disp)
    return found


# ---------------------------------------------------------------- what was drawn

def test_drawn_netlist_equals_the_schematic(drawn):
    ports, instances = netlist.read_subckt(drawn.netlist, "channel")
    sch_ports, sch = netlist.read_subckt((CELLS / "channel.spice").read_text(), "channel")
    assert ports == sch_ports
    lines = lambda devices: sorted((inst.lower(), model, tuple(nets)) for inst, nets, model, _ in devices)
    assert lines(instances) == lines(sch)


def test_every_net_labelled_on_its_metal_in_the_top_cell(drawn):
    found = top_labels(drawn.cell)
    nets = {net for _, nets, _, _ in netlist.read_subckt(drawn.netlist, "channel")[1] for net in nets}
    assert set(drawn.ports) <= set(found) and set(found) == nets
    for text, (label, at) in found.items():
        metal = label.replace("_label", "")
        own = db.Region(drawn.cell.shapes(lo.layer(drawn.layout, metal)))
        assert not (own & db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))).is_empty(), text


def test_blocks_stand_apart_inside_the_outline(drawn):
    boxes = {inst.cell.name: inst.bbox() for inst in drawn.cell.each_inst()}
    assert sorted(boxes) == sorted(["bias", "input_buffer", "integrator", "comparator", "sampler", "references"])
    outline = db.Box()
    for box in boxes.values():
        outline += box
    assert drawn.cell.bbox() == outline  # no wire outside the blocks' outline
    names = sorted(boxes)
    for k, a in enumerate(names):
        for b in names[k + 1:]:
            assert not boxes[a].enlarged(dbu(channel.GAP) - 1, dbu(channel.GAP) - 1).overlaps(boxes[b]), (a, b)


def test_blocks_placed_unchanged(drawn):
    """Each placed cell is the block's own: the same shapes on every layer as the block drawn alone."""
    for inst in drawn.cell.each_inst():
        alone = channel.BLOCKS[inst.cell.name]()
        for info in alone.layout.layer_infos():
            mine = db.Region(inst.cell.begin_shapes_rec(drawn.layout.layer(info)))
            theirs = db.Region(alone.cell.begin_shapes_rec(alone.layout.layer(info)))
            assert (mine ^ theirs).is_empty(), (inst.cell.name, info)


def test_nets_keep_their_spacing_to_one_another(drawn):
    nets = sorted(drawn.wiring)
    for layer, spacing in SPACING.items():
        for k, a in enumerate(nets):
            for b in nets[k + 1:]:
                gap = drawn.wiring[a][layer].separation_check(drawn.wiring[b][layer], dbu(spacing))
                touch = drawn.wiring[a][layer] & drawn.wiring[b][layer]
                assert gap.is_empty() and touch.is_empty(), (layer, a, b)


@pytest.mark.parametrize("layer,width,area", [("met4", 0.3, 0.24), ("met5", 1.6, 4.0)])
def test_each_nets_wiring_keeps_width_spacing_and_area(drawn, layer, width, area):
    """Within one net too: a wire just apart from a stub of its own net would leave a notch."""
    for net, shapes in drawn.wiring.items():
        region = shapes[layer]
        assert region.width_check(dbu(width)).is_empty(), (net, layer)
        assert region.space_check(dbu(SPACING[layer])).is_empty(), (net, layer)
        assert all(polygon.area() >= area * 1e6 for polygon in region.each()), (net, layer)


def test_wires_keep_off_the_keepouts(drawn):
    for net, shapes in drawn.wiring.items():
        for box in drawn.keepouts:
            for layer in ("met4", "met5"):
                assert (shapes[layer] & db.Region(box)).is_empty(), (net, layer, box)


def test_no_net_runs_along_a_quiet_spine(drawn):
    """Other nets cross the spines of sum, out and the electrode's current, none runs along them.
    A via stack's pad and stub on the next spine may stand beside one."""
    assert {net for _, net in drawn.quiet} == {"sum", "out", "buffer_out", "IIN"}
    reach = dbu(channel.QUIET_REACH) - 1
    for box, net in drawn.quiet:
        along = 1 if box.height() >= box.width() else 0
        for other, shapes in drawn.wiring.items():
            if other == net:
                continue
            for layer in ("met4", "met5"):
                wires = shapes[layer] - drawn.stubs[other] if layer == "met4" else shapes[layer]
                for piece in (wires & db.Region(box.enlarged(reach, reach))).each():
                    extent = piece.bbox().height() if along else piece.bbox().width()
                    assert extent <= dbu(1.6), (net, other, layer, piece.bbox())


def test_sum_out_and_decision_are_short(drawn):
    assert drawn.lengths["sum"] < 25
    assert drawn.lengths["out"] < 60
    assert drawn.lengths["decision"] < 60


def test_ring_check_finds_the_five_groups_in_the_channel(drawn, tmp_path):
    drawn.write_gds(tmp_path / "channel.gds")
    entries = [entry for entry in rings.PROTECTED if entry[0] == "channel"]
    assert sorted((group, want) for _, group, want in entries) == sorted((group, want) for _, group, want in rings.GROUPS)
    for _, group, verdict in rings.check(tmp_path, entries):
        assert verdict.ok, verdict.text


def test_floorplan_picture_is_small(drawn, tmp_path):
    drawn.write_gds(tmp_path / "channel.gds")
    width, height = picture.draw(tmp_path / "channel.gds", tmp_path / "floor.png")
    assert (tmp_path / "floor.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert width == picture.WIDTH and height > width and (tmp_path / "floor.png").stat().st_size < 150_000


def test_picture_of_a_missing_or_empty_gds_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no such GDS"):
        picture.scene(tmp_path / "absent.gds")
    layout = db.Layout()
    layout.create_cell("channel")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(picture.PictureError, match="placed blocks"):
        picture.scene(tmp_path / "empty.gds")
    assert picture.main([str(tmp_path / "absent.gds"), str(tmp_path / "x.png")]) == 2


# ---------------------------------------------------------------- descriptions refused

def never_drawn(*args, **kwargs):
    raise AssertionError("a block was drawn before the description was refused")


@pytest.mark.parametrize("old,new,says", [
    (".subckt channel AVDD", ".subckt channel SPARE AVDD", "ports with no wire: SPARE"),
    ("vbnc vbpc RST            comparator", "vbnc vbpc RST            nosuchblock", "no block with a layout"),
    ("decision CLK RST D", "sampled CLK RST D", "one block port"),
    ("decision CLK RST D", "decision CLK RST", "gives 5 nets"),
    ("xsampler", "xbias", "instance xbias twice"),
])
def test_malformed_schematic_refused_before_drawing(tmp_path, monkeypatch, old, new, says):
    for path in CELLS.glob("*.spice"):
        shutil.copy(path, tmp_path)
    text = (CELLS / "channel.spice").read_text()
    assert old in text
    (tmp_path / "channel.spice").write_text(text.replace(old, new, 1))
    monkeypatch.setattr(channel, "BLOCKS", {name: never_drawn for name in channel.BLOCKS})
    with pytest.raises(lo.LayoutError, match=says):
        channel.build(tmp_path / "channel.spice")


@pytest.mark.parametrize("change,says", [
    (lambda plan: plan[:-1], "no place on the floorplan: xbias"),
    (lambda plan: plan + [("xspare", "R0", ("left", "xbias", 0.0))], "does not hold"),
    (lambda plan: plan[:2] + [("xcomparator", "R45", ("left", "xintegrator", 0.0))] + plan[3:], "turned 'R45'"),
    (lambda plan: plan[:3] + [("xsampler", "M90", None)] + plan[4:], "only the first instance"),
    (lambda plan: plan[:5] + [("xbias", "R0", ("right", "xnowhere", 0.0))], "not placed before it"),
])
def test_malformed_floorplan_refused_before_drawing(monkeypatch, change, says):
    monkeypatch.setattr(channel, "BLOCKS", {name: never_drawn for name in channel.BLOCKS})
    with pytest.raises(lo.LayoutError, match=says):
        channel.build(floorplan=change(list(channel.FLOORPLAN)))


def test_blocks_closer_than_the_gap_refused(drawn):
    description = channel.describe()
    cells = {inst.block: drawn.layout.cell(inst.block) for inst in description.instances.values()}
    plan = [entry for entry in channel.FLOORPLAN if entry[0] != "xbias"] + [("xbias", "R0", ("left", "xcomparator", 100.0))]
    with pytest.raises(lo.LayoutError, match="closer than"):
        channel.place(description, cells, plan)
