class MeasureError(ValueError):
    """A waveform or edge list that cannot give a trustworthy figure."""
