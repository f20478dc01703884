"""Printing figures and failing cleanly from the command line."""

import sys

from .raw import RawFileError, read_raw


class MeasurementError(Exception):
    """A figure that the data can't give."""


def read_transient(path):
    """The first plot of a raw file, which must be a transient analysis."""
    plot = read_raw(path)
    if plot.complex or plot.names[0].lower() != "time":
        raise MeasurementError(f"{path}: plot {plot.plotname!r} is not a transient analysis")
    return plot


def print_figures(figures, stream=None):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)


def run(measure, arguments):
    """Run one measurement for a command line and turn its errors into exit status 1."""
    try:
        figures = measure(arguments)
    except (RawFileError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
