"""Comparator offset trim."""

from .procedure import CODES, TrimError, TrimResult, majority, trim

__all__ = ["CODES", "TrimError", "TrimResult", "majority", "trim"]
