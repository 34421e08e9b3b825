# ------------------------------------------------------------------------------------------------
# blocks/__init__.py: the channel's blocks drawn from their schematics
# ------------------------------------------------------------------------------------------------
from functools import partial

from .. import placement
from ..groups import stack
from . import bias, cap_bank, comparator, input_buffer, integrator, integrator_ota, references, sampler
from .common import groups_of, header

MODULES = {"bias": bias, "integrator_ota": integrator_ota, "cap_bank": cap_bank, "integrator": integrator,
           "comparator": comparator, "sampler": sampler, "references": references, "input_buffer": input_buffer}
PLANS = {name: module.plan for name, module in MODULES.items()}


def build(name, schematic=None):
    """The block's layout and the netlist of what was drawn: one column of groups, or the columns
    that the block's arrange gives."""
    sch, groups = groups_of(name, PLANS, schematic)
    module = MODULES[name]
    if hasattr(module, "arrange"):
        return placement.columns(name, module.arrange(groups), sch.ports, header(sch, module.WHAT), short=module.SHORT,
                                 apart=getattr(module, "APART", ()), shields=getattr(module, "SHIELDS", ()),
                                 under=getattr(module, "UNDER", ()))
    return stack(name, groups, sch.ports, header(sch, module.WHAT))


BLOCKS = {name: partial(build, name) for name in MODULES}
