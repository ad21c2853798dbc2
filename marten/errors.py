# ------------------------------------------------------------------------------------------
# errors.py  the measurement error
# ------------------------------------------------------------------------------------------
"""The one error that marten's measurements raise."""


class MeasurementError(ValueError):
    """A measurement could not be made: missing, empty or garbled input, too few edges,
    a temperature set without 27 C, or a word outside its hardware width."""
