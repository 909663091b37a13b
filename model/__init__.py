# ==============================================================================
# __init__.py    Bit-by-bit link model of the orpwaft slice
# ==============================================================================

from .link_model import LANES, Link
from .parameters import PHASE_MID, PHASES, ParameterError, Parameters

__all__ = ["LANES", "Link", "PHASE_MID", "PHASES", "ParameterError", "Parameters"]
