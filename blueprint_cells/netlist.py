# ------------------------------------------------------------------------------------------------
# netlist.py: SPICE netlists written from descriptions, and read
# ------------------------------------------------------------------------------------------------
"""SPICE netlists from the library's logical descriptions, and a reader for the project's subcircuits.

A netlist is written from the same units that the layout is drawn from, never read back from the
layout, so that LVS compares the drawing with what was meant rather than with itself.
"""
import re
from collections import Counter

from . import tech


class NetlistError(ValueError):
    """A netlist that can't be written or read."""


def _num(value):
    return f"{value:g}"


def unit_line(unit, m=1):
    """One device: drain = right strip, source = left strip (LVS swaps them freely); a MIM unit's
    top plate (left) first, then its bottom plate (right)."""
    model = tech.MODELS[unit.kind]
    tail = f" m={m}" if m != 1 else ""
    if unit.kind == "mim":
        return f"{unit.name} {unit.left} {unit.right} {model} w={_num(unit.w)} l={_num(unit.l)}{tail}"
    return f"{unit.name} {unit.right} {unit.gate} {unit.left} {unit.bulk} {model} w={_num(unit.w)} l={_num(unit.l)}{tail}"


def subckt(name, ports, units, header=(), merge=True):
    """A subcircuit text of units; with merge, units alike in kind, size and nets become one line with m."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise NetlistError(f"subcircuit name {name!r}")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{name}: a port is listed twice in {ports}")
    nets = {n for u in units for n in (u.left, u.gate, u.right, u.bulk) if n}
    missing = [p for p in ports if p not in nets]
    if missing:
        raise NetlistError(f"{name}: ports with no device: {', '.join(missing)}")
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {name} {' '.join(ports)}")
    if merge:
        groups = {}
        for unit in units:
            key = (unit.kind, unit.w, unit.l, unit.left, unit.gate, unit.right, unit.bulk)
            groups.setdefault(key, []).append(unit)
        for members in groups.values():
            lines.append(unit_line(members[0], len(members)))
    else:
        lines.extend(unit_line(u) for u in units)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def read_subckt(text, name):
    """The devices of subcircuit name: (ports, [(instance, [nets], model, {param: value})])."""
    body = text.replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", body)
    if not match:
        raise NetlistError(f"no subcircuit {name}")
    ports = match[1].split()
    devices = []
    for line in match[2].splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if not line.lower().startswith("x"):
            raise NetlistError(f"{name}: not a subcircuit instance: {line}")
        words = line.split()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise NetlistError(f"{name}: unreadable line: {line}")
        try:
            values = {k.lower(): float(v) for k, v in params.items()}
        except ValueError:
            raise NetlistError(f"{name}: a parameter is not a number: {line}") from None
        devices.append((words[0], plain[:-1], plain[-1], values))
    return ports, devices


def totals(devices):
    """Total width per (model, l) and terminal nets, counting m: what LVS compares after merging."""
    found = Counter()
    for _, nets, model, params in devices:
        if len(nets) == 2:  # a capacitor: top plate, bottom plate
            found[(model, params["l"], "", "", tuple(nets))] += params["w"] * params.get("m", 1)
            continue
        d, g, s, b = nets
        key = (model, params["l"], g, b, tuple(sorted((d, s))))
        found[key] += params["w"] * params.get("m", 1)
    return found


def flatten(folder, name, known=tuple(tech.MODELS.values())):
    """The devices of cell name with its instances of other cells in folder expanded: internal nets and
    instance names prefixed with the instance's name, as LVS sees the whole."""
    from pathlib import Path
    ports, devices = read_subckt((Path(folder) / f"{name}.spice").read_text(), name)
    flat = []
    for inst, nets, model, params in devices:
        if model in known:
            flat.append((inst, nets, model, params))
            continue
        sub_ports, sub = flatten(folder, model, known)
        if len(sub_ports) != len(nets):
            raise NetlistError(f"{name}: {inst} gives {len(nets)} nets to {model}'s {len(sub_ports)} ports")
        mapping = dict(zip(sub_ports, nets))
        for sub_inst, sub_nets, sub_model, sub_params in sub:
            flat.append((f"{inst}_{sub_inst}", [mapping.get(n, f"{inst}_{n}") for n in sub_nets], sub_model, sub_params))
    return ports, flat
