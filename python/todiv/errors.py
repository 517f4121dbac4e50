# ============================================================================
# errors.py           Exceptions of the measurement package
# ============================================================================


class WaveformError(ValueError):
    """A waveform file is missing, unreadable or malformed."""


class MeasureError(ValueError):
    """A measurement cannot be made from the signals given."""
