# ------------------------------------------------------------------------------------------------
# cc_pair.py: common-centroid pair, A B B A over B A A B
# ------------------------------------------------------------------------------------------------
from .. import layout as lo
from .. import magic


def pair_rows(prefix, kind, w, l, m, gate_a, gate_b, drain_a, drain_b, source, bulk, dummies=True, tie=None):
    """The logical description: two rows of units, m per side in all, centroid of A on that of B.

    Units of side A and side B share the source. With dummies, each row has a dummy unit at both
    ends, tied off to tie, by default the source.
    """
    if not (isinstance(m, int) and 2 <= m <= 16 and m % 2 == 0):
        raise ValueError(f"cc pair m={m}: an even count of units per side, 2 to 16")
    magic.check_params(kind, w, l)
    tie = source if tie is None else tie
    nets = {"gate_a": gate_a, "gate_b": gate_b, "drain_a": drain_a, "drain_b": drain_b, "source": source, "tie": tie}
    for key, value in nets.items():
        if not value:
            raise ValueError(f"cc pair {key} is empty")
    if gate_a == gate_b or drain_a == drain_b:
        raise ValueError("cc pair sides need distinct gates and distinct drains")
    half = m // 2
    # Rows A B B A over B A A B, each holding half of each side, mirrored about its centre
    base = [("A" if k % 4 in (0, 3) else "B") for k in range(2 * half)]
    patterns = [base, ["B" if s == "A" else "A" for s in base]]
    rows, count = [], {"A": 0, "B": 0}
    for r, pattern in enumerate(patterns):
        row = []
        if dummies:
            row.append(lo.Unit(f"{prefix}_dummy{r}l", kind, w, l, tie, tie, tie, bulk, dummy=True))
        for side in pattern:
            count[side] += 1
            gate, drain = (gate_a, drain_a) if side == "A" else (gate_b, drain_b)
            row.append(lo.Unit(f"{prefix}_{side.lower()}{count[side]}", kind, w, l, source, gate, drain, bulk))
        if dummies:
            row.append(lo.Unit(f"{prefix}_dummy{r}r", kind, w, l, tie, tie, tie, bulk, dummy=True))
        rows.append(row)
    return rows
