# ------------------------------------------------------------------------------------------
# __init__.py  measurement package of marten-sense
# ------------------------------------------------------------------------------------------
"""Measurement of the marten-sense ring oscillators."""

from marten.errors import MeasurementError

__all__ = ["MeasurementError"]
