"""Measurement code for the driftchaos benches."""


class MeasurementError(ValueError):
    """A figure that cannot be measured from the data given."""
