"""Measurements on ngspice raw files."""

from .raw import Plot, RawFileError, read_plots, read_raw, write_raw

__all__ = ["Plot", "RawFileError", "read_plots", "read_raw", "write_raw"]
