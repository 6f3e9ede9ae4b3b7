class MeasurementError(Exception):
    """A measurement that cannot be made from the given record."""
