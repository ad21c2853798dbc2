"""marten: measurement of the marten-sense ring oscillators.

waveform   -- ngspice wrdata files, rising edges, frequency
transfer   -- ratio, slope, the count rule D, trim, reading, correction fit, trimmed error
correction -- the typical-sweep fit written to and read from a generated TOML file
"""

from marten.errors import MeasurementError

__all__ = ["MeasurementError"]
