# ============================================================================
# __init__.py         Todiv waveform and measurement package
# ============================================================================
from .errors import MeasureError, WaveformError
from . import jitter, loop, measure, wave

__all__ = ["MeasureError", "WaveformError", "jitter", "loop", "measure", "wave"]
