"""Sizing of the input device, its sink and the time constants for least ENC."""

from .model import Design, Plan, SizingError, evaluate, violations
from .optimise import Grid, least, optimise

__all__ = ["Design", "Grid", "Plan", "SizingError", "evaluate", "least", "optimise", "violations"]
