# ============================================================================
# __init__.py         Todiv waveform and measurement package
# ============================================================================
from .errors import MeasureError, WaveformError
from . import measure, wave

__all__ = ["MeasureError", "WaveformError", "measure", "wave"]
