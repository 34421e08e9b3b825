"""The channel's blocks drawn from the primitives (architecture, section 2): name -> drawing function."""
from .integrator_ota import integrator_ota

BLOCKS = {
    "integrator_ota": integrator_ota,
}
