"""The channel's blocks drawn from the primitives (architecture, section 2): name -> drawing function."""
from .bias import bias
from .integrator_ota import integrator_ota

BLOCKS = {
    "bias": bias,
    "integrator_ota": integrator_ota,
}
