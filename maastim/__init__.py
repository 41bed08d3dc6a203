"""Post-processing of the maastim stimulator benches."""

from .data import MeasurementError, read_table

__all__ = ["MeasurementError", "read_table"]
