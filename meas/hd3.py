"""Second and third harmonic distortion from a transient raw file."""

import argparse
import sys

import numpy as np

from .figures import MeasurementError, read_transient, run

SAMPLES_PER_PERIOD = 128


def resample(time, signal, grid):
    """Cubic Lagrange interpolation through the four nearest samples.

    ngspice's time steps are uneven and can be coarse. At 20 steps a period,
    linear interpolation of a clean sine shows HD3 near -58 dBc, while this
    one stays below -80 dBc.
    """
    index = np.searchsorted(time, grid, side="right") - 2
    index = np.clip(index, 0, len(time) - 4)
    nodes = time[index[:, None] + np.arange(4)]
    values = signal[index[:, None] + np.arange(4)]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for k in range(4):
            if k != j:
                weight *= (grid - nodes[:, k]) / (nodes[:, j] - nodes[:, k])
        result += weight * values[:, j]
    return result


def harmonics(time, signal, frequency, periods):
    """Amplitudes of the fundamental and harmonics 2 and 3 over the last whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if frequency <= 0 or periods < 1:
        raise MeasurementError("frequency and period count must be positive")
    if len(time) < 4 or np.any(np.diff(time) < 0):
        raise MeasurementError("time must rise through at least 4 points")

    # ngspice can repeat a time point at a breakpoint
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, signal = time[keep], signal[keep]

    span = periods / frequency
    begin = time[-1] - span
    if begin < time[0]:
        raise MeasurementError(
            f"the run holds {(time[-1] - time[0]) * frequency:.2f} periods, "
            f"fewer than the {periods} asked for"
        )

    # coherent, rectangular window
    count = periods * SAMPLES_PER_PERIOD
    grid = begin + span * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(resample(time, signal, grid))) * 2 / count
    return spectrum[periods], spectrum[2 * periods], spectrum[3 * periods]


def hd_figures(time, signal, frequency, periods):
    fundamental, second, third = harmonics(time, signal, frequency, periods)
    if fundamental == 0:
        raise MeasurementError("no signal at the fundamental")
    return {
        "hd3_dbc": 20 * np.log10(max(third, 1e-300) / fundamental),
        "hd2_dbc": 20 * np.log10(max(second, 1e-300) / fundamental),
    }


def measure_file(path, node, frequency, periods):
    plot = read_transient(path)
    return hd_figures(plot.scale, plot.vector(node), frequency, periods)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.hd3", description=__doc__)
    parser.add_argument("raw", help="transient raw file")
    parser.add_argument("--node", default="v(vout)", help="vector to analyse")
    parser.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the run")
    arguments = parser.parse_args(argv)
    return run(
        lambda a: measure_file(a.raw, a.node, a.freq, a.periods),
        arguments,
    )


if __name__ == "__main__":
    sys.exit(main())
