# ------------------------------------------------------------------------------------------------
# guard_ring.py: closed tap ring, n-tap or p-tap
# ------------------------------------------------------------------------------------------------
import klayout.db as db

from .. import layout as lo
from .. import tech
from ..tech import dbu


def draw_ring(cell, kind, outer):
    """Closed tap ring of width TAP_W with outer edge outer: p-tap for an nfet group, n-tap for a pfet group.

    The ring is tap and li only, with licons along each side. It carries no metal, so met1 stubs
    cross it freely.
    """
    tw = dbu(tech.TAP_W)
    inner = outer.enlarged(-tw, -tw)
    ring = db.Region(outer) - db.Region(inner)
    cell.shapes(lo.layer(cell.layout(), "tap")).insert(ring)
    enc = dbu(tech.IMPLANT_ENC)
    implant = "psdm" if kind == "nfet" else "nsdm"
    cell.shapes(lo.layer(cell.layout(), implant)).insert(db.Region(outer.enlarged(enc, enc)) - db.Region(inner.enlarged(-enc, -enc)))
    half = (tw - dbu(tech.LI_W)) // 2
    li_out, li_in = outer.enlarged(-half, -half), inner.enlarged(half, half)
    cell.shapes(lo.layer(cell.layout(), "li")).insert(db.Region(li_out) - db.Region(li_in))
    # licons along each side, kept off the corners as Magic's own guard ring does.
    lc, lp, keep = dbu(tech.LICON), dbu(tech.LICON_PITCH), dbu(0.40)
    idx = lo.layer(cell.layout(), "licon")
    for horizontal, fixed in ((True, outer.bottom + tw // 2), (True, outer.top - tw // 2),
                              (False, outer.left + tw // 2), (False, outer.right - tw // 2)):
        low, high = ((inner.left + keep, inner.right - keep) if horizontal else (inner.bottom + keep, inner.top - keep))
        count = max(0, (high - low - lc) // lp + 1)
        start = low + (high - low - (count - 1) * lp - lc) // 2 // 5 * 5  # on the 5 nm grid
        for k in range(count):
            a = start + k * lp
            box = db.Box(a, fixed - lc // 2, a + lc, fixed - lc // 2 + lc) if horizontal else db.Box(fixed - lc // 2, a, fixed - lc // 2 + lc, a + lc)
            cell.shapes(idx).insert(box)
