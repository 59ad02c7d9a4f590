class MeasureError(Exception):
    """A waveform or window from which the asked figure cannot be measured.

    Raised instead of returning None, zero, NaN or a partial result.
    """
