"""Magic's full rules on one cell: two MIM units at the capm.11 spacing and just under it, and a
missing file, a garbled file or an absent cell, which must not read as clean."""
import klayout.db as db
import pytest

from blueprint_cells import drc, magic, tech

SIDE = 4.0  # um, a small MIM unit


def two_units(tmp_path, space):
    """Two MIM units side by side, the right one's MIM cap space um from the left one's bottom plate."""
    layout = db.Layout()
    layout.dbu = 0.001
    unit = magic.load_device(layout, "mim", SIDE, SIDE)
    bottom = unit.bbox_per_layer(layout.find_layer(*tech.LAYERS["met3"]))
    capm = unit.bbox_per_layer(layout.find_layer(*tech.LAYERS["capm"]))
    top = layout.create_cell("pair")
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    x = bottom.right + tech.dbu(space) - (capm.left - bottom.left) - bottom.left
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(x, 0))))
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    return path


def test_capm_spacing_at_the_rule_passes(tmp_path):
    assert drc.violations(two_units(tmp_path, 1.34), "pair") == {}


def test_capm_spacing_just_under_the_rule_fails(tmp_path):
    found = drc.violations(two_units(tmp_path, 1.335), "pair")
    assert [why for why in found if "capm.11" in why] and all("capm.11" in why for why in found), found


def test_main_exits_1_and_names_the_rule(tmp_path, capsys):
    assert drc.main([str(two_units(tmp_path, 1.335)), "pair"]) == 1
    assert "capm.11" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert drc.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pair.gds"
    path.write_bytes(b"not a gds at all")
    with pytest.raises(drc.DrcError):
        drc.violations(path, "pair")


def test_absent_cell_fails(tmp_path):
    with pytest.raises(drc.DrcError, match="no cell"):
        drc.violations(two_units(tmp_path, 1.34), "nokit_cell")
