"""f0, -3 dB frequency, peaking and passband gain from an AC raw file."""

import argparse
import sys

import numpy as np

from .figures import MeasurementError, run
from .raw import read_raw

# half power, so that a Butterworth's -3 dB point is exactly its f0
HALF_POWER_DB = 10 * np.log10(2)
PASSBAND_HZ = 1e6


def _log_crossing(frequency, values, level, index):
    """Frequency where values reaches level between index and index + 1, linear on log f."""
    x0, x1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
    y0, y1 = values[index], values[index + 1]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def _first_fall_through(values, level):
    """First index i with values[i] above level and values[i + 1] at or below it."""
    above = values > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    return int(falls[0]) if len(falls) else None


def phase_f0(frequency, reference, node):
    """Frequency where the phase of node against reference first falls through -90 degrees."""
    phase = np.degrees(np.unwrap(np.angle(node / reference)))
    phase -= 360 * np.round(phase[0] / 360)
    index = _first_fall_through(phase, -90.0)
    if index is None:
        raise MeasurementError(
            f"phase never falls through -90 deg between {frequency[0]:.4g} "
            f"and {frequency[-1]:.4g} Hz ({phase[0]:.1f} to {phase[-1]:.1f} deg)"
        )
    return _log_crossing(frequency, phase, -90.0, index)


def gain_db(reference, node):
    return 20 * np.log10(np.abs(node / reference))


def corner_frequency(frequency, gain):
    """First frequency where gain falls to half power below its lowest-frequency value."""
    level = gain[0] - HALF_POWER_DB
    index = _first_fall_through(gain, level)
    if index is None:
        raise MeasurementError(
            f"gain never falls {HALF_POWER_DB:.2f} dB below {gain[0]:.2f} dB "
            f"up to {frequency[-1]:.4g} Hz"
        )
    return _log_crossing(frequency, gain, level, index)


def peaking(frequency, gain):
    """Largest rise of gain above its lowest-frequency value, or 0 when it never rises.

    The highest sample is refined by a parabola through it and its two
    neighbours on log f, so that a coarse sweep doesn't miss the top.
    """
    index = int(np.argmax(gain))
    top = gain[index]
    if 0 < index < len(gain) - 1:
        x = np.log10(frequency[index - 1:index + 2])
        y = gain[index - 1:index + 2]
        curvature, slope, offset = np.polyfit(x - x[1], y, 2)
        if curvature < 0:
            vertex = -slope / (2 * curvature)
            if x[0] - x[1] <= vertex <= x[2] - x[1]:
                top = max(top, offset - slope**2 / (4 * curvature))
    return max(0.0, float(top - gain[0]))


def gain_at(frequency, gain, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(
            f"{target:.4g} Hz lies outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)"
        )
    return float(np.interp(np.log10(target), np.log10(frequency), gain))


def ac_figures(frequency, reference, middle, output):
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 3:
        raise MeasurementError("an AC sweep needs at least 3 points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(reference == 0):
        raise MeasurementError("the reference vector is zero at some frequency")

    gain = gain_db(reference, output)
    return {
        "f0_mhz": phase_f0(frequency, reference, middle) / 1e6,
        "f3db_mhz": corner_frequency(frequency, gain) / 1e6,
        "peaking_db": peaking(frequency, gain),
        "gain_db": gain_at(frequency, gain, PASSBAND_HZ),
    }


def measure_file(path, input_name="v(vin)", middle_name="v(v2)", output_name="v(vout)", source_name=None):
    plot = read_raw(path)
    if not plot.complex:
        raise MeasurementError(f"{path}: plot {plot.plotname!r} is not an AC analysis")
    figures = ac_figures(
        plot.scale,
        plot.vector(input_name),
        plot.vector(middle_name),
        plot.vector(output_name),
    )
    # f0 as a user with the same source sees it, the pin's own lag included
    if source_name is not None:
        figures["f0_source_mhz"] = phase_f0(plot.scale, plot.vector(source_name), plot.vector(middle_name)) / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.ac", description=__doc__)
    parser.add_argument("raw", help="AC raw file")
    parser.add_argument("--in", dest="input", default="v(vin)", help="reference vector")
    parser.add_argument("--mid", default="v(v2)", help="vector whose phase gives f0")
    parser.add_argument("--out", default="v(vout)", help="output vector")
    parser.add_argument("--source", help="source vector behind the input's resistance, for f0_source_mhz")
    arguments = parser.parse_args(argv)
    return run(
        lambda a: measure_file(a.raw, a.input, a.mid, a.out, a.source),
        arguments,
    )


if __name__ == "__main__":
    sys.exit(main())
