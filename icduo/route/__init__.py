"""GatPoly, Metal1 and Metal2 router"""

from .grid import METAL, METAL2, POLY, VIA1, RouteError, grid, merge_touching
from .negotiate import Budget, Effort, Router, twin_of

__all__ = ["METAL", "METAL2", "POLY", "VIA1", "Budget", "Effort", "RouteError", "Router", "grid", "merge_touching", "twin_of"]
