# ----------------------------------------------------------------------------
# nosh/__init__.py: the nosh package's public names
# ----------------------------------------------------------------------------
"""nosh-watch measurement code: Arrhenius fit, trim search, ngspice output readers."""

from .arrhenius import K_EV, ZERO_C_K, Fit, FitError, err_pct, fit_e0
from .spiceout import SpiceOutError, read_figures, read_table, require
from .trim import Trim, TrimError, search

__all__ = [
    "K_EV",
    "ZERO_C_K",
    "Fit",
    "FitError",
    "err_pct",
    "fit_e0",
    "SpiceOutError",
    "read_figures",
    "read_table",
    "require",
    "Trim",
    "TrimError",
    "search",
]
