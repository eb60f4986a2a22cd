class MeasureError(ValueError):
    """Raised when a measure cannot give a trustworthy answer."""
