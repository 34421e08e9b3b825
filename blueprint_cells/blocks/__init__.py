"""The channel's blocks drawn from their schematics (architecture, section 2): name -> drawing function.

A block's plan places its own devices in groups; instances of other blocks bring their groups along,
renamed; all are drawn flat in one cell with one routing channel.
"""
from functools import partial

from .. import layout as lo
from . import bias, cap_bank, comparator, integrator, integrator_ota, sampler
from .common import groups_of, header

MODULES = {"bias": bias, "integrator_ota": integrator_ota, "cap_bank": cap_bank, "integrator": integrator,
           "comparator": comparator, "sampler": sampler}
PLANS = {name: module.plan for name, module in MODULES.items()}


def build(name, schematic=None):
    """The block's layout and the netlist of what was drawn."""
    sch, groups = groups_of(name, PLANS, schematic)
    return lo.stack(name, groups, sch.ports, header(sch, MODULES[name].WHAT))


BLOCKS = {name: partial(build, name) for name in MODULES}
