"""Waveform measurements of the channel benches."""


class MeasurementError(Exception):
    """A record that cannot give the figure asked of it."""
