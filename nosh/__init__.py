"""nosh-watch measurement code: Arrhenius fit of E0, trim-code search and ngspice output readers.

Modules:
    arrhenius  fit_e0, err_pct, Fit, FitError
    trim       search, Trim, TrimError
    spiceout   read_figures, require, read_table, SpiceOutError
    fit        command line: python3 -m nosh.fit FILE
"""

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
