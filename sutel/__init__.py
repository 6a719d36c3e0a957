"""SUTEL measurement code."""

from .measure import (
    code_histogram,
    codes_at,
    ideal_sndr_db,
    reversals,
    sndr_db,
    transition_levels,
    worst,
)
from .rawfile import RawFileError, RawPlot, read_raw

__all__ = [
    "RawFileError",
    "RawPlot",
    "code_histogram",
    "codes_at",
    "ideal_sndr_db",
    "read_raw",
    "reversals",
    "sndr_db",
    "transition_levels",
    "worst",
]
