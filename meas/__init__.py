"""Measurement posts for the alolin LNA testbenches."""


class MeasError(Exception):
    """A measurement that cannot be made from the data at hand."""
