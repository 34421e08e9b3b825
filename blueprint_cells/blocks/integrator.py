"""Layout plan of integrator: integrator_ota with cap_bank in feedback, the input switch, the steering
switch of the compensation step and the reset (architecture, sections 2 and 5; design review L1).

Its own switches and inverters, one group per transistor kind; the amplifier's and the bank's groups
follow from their own plans, renamed under their instance names.
"""
from .common import kind_groups

WHAT = "integrator: amplifier, cap bank, input and steering switches"


def plan(sch):
    return kind_groups(sch, "sw")
