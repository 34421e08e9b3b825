# ------------------------------------------------------------------------------------------------
# magic.py: device geometry from the kit's Magic generators
# ------------------------------------------------------------------------------------------------
"""Device geometry from the kit's Magic generators, cached per parameter set.

Batch Magic draws one device with the kit's sky130::*_draw procedure and writes it to GDS under
build/devices/; the file is read back with klayout.db. A missing Magic, a failed generation or a
garbled cache file raises; nothing here ever returns an empty cell.
"""
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from . import tech


class MagicError(RuntimeError):
    """Magic is missing, or it did not draw the device."""


class CacheError(RuntimeError):
    """A cached device file is not a device the generator wrote."""


def root():
    """The project's root (the folder above this package)."""
    return Path(__file__).resolve().parent.parent


def cache_dir():
    return Path(os.environ.get("BLUEPRINT_DEVICES", root() / "build" / "devices"))


def magicrc():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    rc = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"the kit's magicrc is missing: {rc}")
    return rc


def _fmt(value):
    return f"{value:g}".replace(".", "p")


def device_name(kind, w, l, nf=1):
    """Cell name of one parameter set; unique per set, so cached devices never clash in one layout."""
    return f"{kind}_w{_fmt(w)}_l{_fmt(l)}_nf{nf}"


MIM_MIN, MIM_MAX = 2.0, 30.0  # sky130::sky130_fd_pr__cap_mim_m3_1_defaults: wmin/lmin, wmax/lmax


def check_params(kind, w, l, nf=1):
    """Refuse a parameter set the generator or the library cannot draw, before Magic runs."""
    if kind == "mim":
        for name, value in (("w", w), ("l", l)):
            if not MIM_MIN <= value <= MIM_MAX:
                raise ValueError(f"mim {name}={value} um outside {MIM_MIN}..{MIM_MAX} um")
            if abs(tech.snap(value) - value) > 1e-9:
                raise ValueError(f"mim {name}={value} um is off the {tech.GRID} um grid")
        if nf != 1:
            raise ValueError("mim: one unit per cell (nf=1)")
        return
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"device kind {kind!r}: only nfet, pfet (g5v0d10v5) and mim (cap_mim_m3_1) are drawn")
    if not tech.W_MIN[kind] <= w <= tech.W_MAX:
        raise ValueError(f"{kind} w={w} um outside {tech.W_MIN[kind]}..{tech.W_MAX} um")
    if not tech.L_MIN[kind] <= l <= tech.L_MAX:
        raise ValueError(f"{kind} l={l} um outside {tech.L_MIN[kind]}..{tech.L_MAX} um")
    for name, value in (("w", w), ("l", l)):
        if abs(tech.snap(value) - value) > 1e-9:
            raise ValueError(f"{kind} {name}={value} um is off the {tech.GRID} um grid")
    if not (isinstance(nf, int) and 1 <= nf <= 16):
        raise ValueError(f"{kind} nf={nf}: 1 to 16 fingers")


DRAW = {
    "nfet": "sky130::sky130_fd_pr__nfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] {{w {w} l {l} nf {nf} guard 0 topc 1 botc 0}}]",
    "pfet": "sky130::sky130_fd_pr__pfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] {{w {w} l {l} nf {nf} guard 0 topc 1 botc 0}}]",
    "mim": "sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {{w {w} l {l} nx 1 ny 1}}]",
}
# The layers a cached cell must hold to be the device it claims to be.
MUST_HOLD = {"nfet": ("diff", "poly", "met1"), "pfet": ("diff", "poly", "met1"), "mim": ("met3", "capm", "met4")}

SCRIPT = """\
load {name} -force
{draw}
select top cell
gds write {out}
puts "DEVICE WRITTEN"
quit -noprompt
"""


def _generate(kind, w, l, nf, path):
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH; the device generators need Magic 8.3 and the kit")
    path.parent.mkdir(parents=True, exist_ok=True)
    name = device_name(kind, w, l, nf)
    with tempfile.TemporaryDirectory(dir=path.parent) as work:
        out = Path(work) / f"{name}.gds"
        script = Path(work) / "gen.tcl"
        script.write_text(SCRIPT.format(name=name, draw=DRAW[kind].format(w=w, l=l, nf=nf), out=out))
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                              cwd=work, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
        if "DEVICE WRITTEN" not in done.stdout or not out.is_file():
            raise MagicError(f"Magic did not draw {name}: {(done.stdout + done.stderr)[-400:]}")
        _validate(out, name, kind)
        os.replace(out, path)  # atomic, so parallel builds never read half a file


def _validate(path, name, kind):
    """A cached device must hold a cell of its name with the layers of its kind."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises its own RuntimeError on a garbled stream
        raise CacheError(f"{path}: not a readable GDS ({error}); delete it to draw the device again") from None
    cell = layout.cell(name)
    if cell is None:
        raise CacheError(f"{path}: holds no cell {name}; delete it to draw the device again")
    for layer in MUST_HOLD[kind]:
        index = layout.find_layer(*tech.LAYERS[layer])
        if index is None or cell.bbox_per_layer(index).empty():
            raise CacheError(f"{path}: cell {name} has no {layer}; delete it to draw the device again")
    return layout


def device_gds(kind, w, l, nf=1):
    """Path of the device's GDS, drawn by Magic on first use."""
    check_params(kind, w, l, nf)
    path = cache_dir() / f"{device_name(kind, w, l, nf)}.gds"
    if not path.is_file():
        _generate(kind, w, l, nf, path)
    return path


def load_device(layout, kind, w, l, nf=1):
    """The device as a cell of layout (read once per layout); raises on a bad cache file."""
    name = device_name(kind, w, l, nf)
    existing = layout.cell(name)
    if existing is not None:
        return existing
    path = device_gds(kind, w, l, nf)
    _validate(path, name, kind)
    before = {c.cell_index() for c in layout.each_cell()}
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None or cell.cell_index() in before:
        raise CacheError(f"{path}: reading it gave no new cell {name}")
    return cell
