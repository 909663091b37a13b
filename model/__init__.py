# ==============================================================================
# __init__.py    Bit-by-bit link model of the orpwaft slice
# ==============================================================================

from .link_model import LANES, Link
from .parameters import ParameterError, Parameters

__all__ = ["LANES", "Link", "ParameterError", "Parameters"]
