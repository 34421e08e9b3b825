"""Device geometry from Magic: parameter limits, a missing Magic, garbled and foreign cache files."""
import klayout.db as db
import pytest

from blueprint_cells import magic, tech


def test_draws_a_unit_with_three_strips():
    layout = db.Layout()
    cell = magic.load_device(layout, "nfet", 2.0, 1.0)
    met1 = layout.find_layer(*tech.LAYERS["met1"])
    assert cell.name == "nfet_w2_l1_nf1"
    assert len(list(cell.shapes(met1).each())) == 3  # source, drain, gate on top only
    diff = cell.bbox_per_layer(layout.find_layer(*tech.LAYERS["diff"]))
    assert diff.height() == 2000  # w = 2 um


@pytest.mark.parametrize("kind,w,l", [
    ("nfet", 0.415, 1.0), ("pfet", 0.415, 1.0),      # just under the generator's wmin 0.42
    ("nfet", 1.0, 0.495), ("pfet", 1.0, 0.495),      # just under lmin 0.50
    ("nfet", 20.005, 1.0), ("nfet", 1.0, 30.005),    # just over the library's bounds
    ("nfet", 1.0001, 1.0),                           # off the 5 nm grid
    ("nokit_fet", 1.0, 1.0),                         # not a device of the kit's g5v0d10v5 set
])
def test_refuses_out_of_range_before_magic_runs(no_magic, kind, w, l):
    with pytest.raises(ValueError):
        magic.device_gds(kind, w, l)


@pytest.mark.parametrize("nf", [0, 17, 1.5])
def test_refuses_bad_finger_count(nf):
    with pytest.raises(ValueError):
        magic.check_params("nfet", 1.0, 1.0, nf)


def test_accepts_the_limits_themselves():
    magic.check_params("nfet", 0.42, 0.5)
    magic.check_params("pfet", 20.0, 30.0)


def test_missing_magic_raises(no_magic, tmp_path, monkeypatch):
    monkeypatch.setenv("BLUEPRINT_DEVICES", str(tmp_path))
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        magic.device_gds("nfet", 3.0, 1.5)


def test_garbled_cache_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("BLUEPRINT_DEVICES", str(tmp_path))
    (tmp_path / "nfet_w2_l1_nf1.gds").write_bytes(b"\x00\x06\x00\x02garbled, not a stream")
    with pytest.raises(magic.CacheError, match="delete it"):
        magic.load_device(db.Layout(), "nfet", 2.0, 1.0)


def test_cache_file_of_another_cell_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("BLUEPRINT_DEVICES", str(tmp_path))
    other = db.Layout()
    cell = other.create_cell("something_else")
    cell.shapes(other.layer(65, 20)).insert(db.Box(0, 0, 100, 100))
    other.write(str(tmp_path / "nfet_w2_l1_nf1.gds"))
    with pytest.raises(magic.CacheError, match="holds no cell"):
        magic.load_device(db.Layout(), "nfet", 2.0, 1.0)


def test_empty_device_in_cache_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("BLUEPRINT_DEVICES", str(tmp_path))
    other = db.Layout()
    other.create_cell("nfet_w2_l1_nf1")
    other.write(str(tmp_path / "nfet_w2_l1_nf1.gds"))
    with pytest.raises(magic.CacheError, match="has no diff"):
        magic.load_device(db.Layout(), "nfet", 2.0, 1.0)
