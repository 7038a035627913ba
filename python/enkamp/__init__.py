"""Measurements for the enkamp PA driver benches."""

class MeasurementError(Exception):
    """A measurement that could not be made from the data it was given."""
