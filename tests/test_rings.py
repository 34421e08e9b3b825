# ------------------------------------------------------------------------------------------------
# test_rings.py: the ring check on small layouts and on the built blocks and channel
# ------------------------------------------------------------------------------------------------
import klayout.db as db
import pytest

from blueprint_cells import channel, rings, tech
from blueprint_cells.blocks import BLOCKS
from blueprint_cells.primitives.guard_ring import draw_ring

PROTECTED = [("integrator", "integrator__xota_pair", "n")]


def put(cell, name, box):
    cell.shapes(cell.layout().layer(*tech.LAYERS[name])).insert(box)


def pair_layout(ring="closed", around=None, placements=((0, 0),)):
    """A top cell 'integrator' with the group cell placed at each offset; ring: closed, gap, none, wrong, one."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("integrator")
    group = layout.create_cell("integrator__xota_pair")
    a, b = db.Box(1000, 1000, 3000, 3000), db.Box(4000, 1000, 6000, 3000)
    put(group, "diff", a)
    put(group, "diff", b)
    outer = db.Box(0, 0, 7000, 4000)
    if ring in ("closed", "gap"):
        draw_ring(group, "pfet", outer)
        put(group, "nwell", outer.enlarged(330, 330))
    if ring == "gap":  # a one-grid cut through the bottom side of the tap
        index = layout.layer(*tech.LAYERS["tap"])
        tap = db.Region(group.shapes(index)) - db.Region(db.Box(3500, -100, 3505, 400))
        group.shapes(index).clear()
        group.shapes(index).insert(tap)
    if ring == "wrong":
        draw_ring(group, "nfet", outer)
    if ring == "one":
        draw_ring(group, "pfet", db.Box(0, 0, 3500, 4000))
        put(group, "nwell", db.Box(0, 0, 3500, 4000).enlarged(330, 330))
    for x, y in placements:
        top.insert(db.CellInstArray(group.cell_index(), db.Trans(db.Vector(x, y))))
    return layout


def verdict(tmp_path, layout):
    layout.write(str(tmp_path / "integrator.gds"))
    (_, _, v), = rings.check(tmp_path, PROTECTED)
    return v


def test_closed_ring_of_the_right_type_passes(tmp_path):
    v = verdict(tmp_path, pair_layout("closed"))
    assert v.ok, v.text


@pytest.mark.parametrize("ring,says", [("gap", "ring open"), ("none", "ring missing"), ("wrong", "ring missing"),
                                       ("one", "ring missing")])
def test_faulty_rings_fail(tmp_path, ring, says):
    v = verdict(tmp_path, pair_layout(ring))
    assert not v.ok and v.text.startswith(says), v.text


@pytest.mark.parametrize("order", [("closed", "gap"), ("gap", "closed")])
def test_one_bad_placement_fails_in_either_order(tmp_path, order):
    """Two placements of the group, rings drawn in the top cell: one closed, one cut."""
    layout = pair_layout("none", placements=((0, 0), (0, 20000)))
    top = layout.cell("integrator")
    for k, kind in enumerate(order):
        outer = db.Box(0, 20000 * k, 7000, 20000 * k + 4000)
        draw_ring(top, "pfet", outer)
        put(top, "nwell", outer.enlarged(330, 330))
        if kind == "gap":
            index = layout.layer(*tech.LAYERS["tap"])
            tap = db.Region(top.shapes(index)) - db.Region(db.Box(3500, 20000 * k - 100, 3505, 20000 * k + 400))
            top.shapes(index).clear()
            top.shapes(index).insert(tap)
    v = verdict(tmp_path, layout)
    assert not v.ok and v.text.startswith("ring open"), v.text


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rings.RingCheckError, match="no such GDS"):
        rings.check(tmp_path, PROTECTED)
    assert rings.main([str(tmp_path)]) == 2


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "integrator.gds").write_bytes(b"\x00\x06\x00\x02 not a stream at all")
    with pytest.raises(rings.RingCheckError, match="not a readable GDS"):
        rings.check(tmp_path, PROTECTED)


def test_missing_group_fails(tmp_path):
    layout = pair_layout("closed")
    layout.cell("integrator__xota_pair").name = "integrator__renamed"
    layout.write(str(tmp_path / "integrator.gds"))
    with pytest.raises(rings.RingCheckError, match="no group"):
        rings.check(tmp_path, PROTECTED)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every block the check protects, and the channel that holds them, built into one folder."""
    folder = tmp_path_factory.mktemp("gds")
    blocks = {}
    for block in sorted({block for block, _, _ in rings.PROTECTED} - {channel.NAME}):
        blocks[block] = BLOCKS[block]()
        blocks[block].write_gds(folder / f"{block}.gds")
    channel.build(blocks=blocks).write_gds(folder / f"{channel.NAME}.gds")
    return folder


@pytest.mark.parametrize("block", ["integrator", "references", "input_buffer", "channel"])
def test_built_block_passes(built, block):
    protected = [entry for entry in rings.PROTECTED if entry[0] == block]
    assert protected
    for _, group, v in rings.check(built, protected):
        assert v.ok, v.text


def test_built_references_protect_both_chain_groups():
    kinds = {group: want for block, group, want in rings.PROTECTED if block == "references"}
    assert kinds == {"references__sink_chains": "p", "references__source_chains": "n"}


def test_check_rings_passes_on_the_built_blocks(built):
    assert rings.main([str(built)]) == 0


@pytest.mark.parametrize("ring,says", [("gap", "ring open"), ("none", "ring missing"), ("wrong", "ring missing")])
def test_references_ring_faults_fail(tmp_path, ring, says):
    """The sink chains' group drawn with its p-tap ring cut, with none, or in an n-tap ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("references")
    group = layout.create_cell("references__sink_chains")
    put(group, "diff", db.Box(1000, 1000, 6000, 3000))
    if ring == "wrong":
        draw_ring(group, "pfet", db.Box(0, 0, 7000, 4000))
        put(group, "nwell", db.Box(0, 0, 7000, 4000).enlarged(330, 330))
    if ring == "gap":
        draw_ring(group, "nfet", db.Box(0, 0, 7000, 4000))
        index = layout.layer(*tech.LAYERS["tap"])
        tap = db.Region(group.shapes(index)) - db.Region(db.Box(3500, -100, 3505, 400))
        group.shapes(index).clear()
        group.shapes(index).insert(tap)
    top.insert(db.CellInstArray(group.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "references.gds"))
    (_, _, v), = rings.check(tmp_path, [("references", "references__sink_chains", "p")])
    assert not v.ok and v.text.startswith(says), v.text
