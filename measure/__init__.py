"""Measurements of the track-and-hold benches."""


class MeasureError(Exception):
    """A waveform or figure that can't be measured."""
