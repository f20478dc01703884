"""Start time and settled amplitude of the test-mode oscillation from a transient raw file."""

import argparse
import sys

import numpy as np

from .figures import MeasurementError, read_transient, run

SETTLED_SHARE = 0.9
LEAST_CYCLES = 10


def cycles(time, signal, level):
    """Start times and peak-to-peak swings of the cycles between rising crossings of level."""
    above = signal > level
    rising = np.flatnonzero(~above[:-1] & above[1:]) + 1
    starts, swings = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        part = signal[first:last + 1]
        starts.append(time[first])
        swings.append(part.max() - part.min())
    return np.array(starts), np.array(swings)


def start_figures(time, signal, enable, settle_from, settle_to):
    """The start is the first cycle after enable from which every cycle up to settle_to
    swings at least 90% of the settled swing. The crossing of a single level would
    also catch the slew of v2 from its normal-mode level, which is no oscillation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 4 or np.any(np.diff(time) < 0):
        raise MeasurementError("time must rise through at least 4 points")
    if not time[0] <= enable < settle_from < settle_to <= time[-1]:
        raise MeasurementError(
            f"the run from {time[0]:.3g} to {time[-1]:.3g} s does not hold enable {enable:.3g} s "
            f"and the settled window {settle_from:.3g} to {settle_to:.3g} s"
        )

    window = (time >= settle_from) & (time <= settle_to)
    settled = signal[window]
    level = settled.mean()
    swing = settled.max() - settled.min()

    after = (time >= enable) & (time <= settle_to)
    starts, swings = cycles(time[after], signal[after], level)
    late = starts >= settle_from
    if np.count_nonzero(late) < LEAST_CYCLES:
        raise MeasurementError(
            f"{np.count_nonzero(late)} cycles in the settled window, fewer than {LEAST_CYCLES}: no steady oscillation"
        )

    short = np.flatnonzero(swings < SETTLED_SHARE * swing)
    first = short[-1] + 1 if len(short) else 0
    if first == len(starts) or starts[first] >= settle_from:
        raise MeasurementError("the swing is still below 90% of its settled value in the settled window")
    return {
        "start_us": (starts[first] - enable) * 1e6,
        "amplitude_mvpp": swing * 1e3,
    }


def measure_file(path, node, enable, settle_from, settle_to):
    plot = read_transient(path)
    return start_figures(plot.scale, plot.vector(node), enable, settle_from, settle_to)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.start", description=__doc__)
    parser.add_argument("raw", help="transient raw file")
    parser.add_argument("--node", default="v(xdut.v2)", help="vector to analyse")
    parser.add_argument("--enable", type=float, required=True, help="time of the test_en edge in s")
    parser.add_argument("--settled", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                        help="window in s where the oscillation is settled")
    arguments = parser.parse_args(argv)
    return run(
        lambda a: measure_file(a.raw, a.node, a.enable, a.settled[0], a.settled[1]),
        arguments,
    )


if __name__ == "__main__":
    sys.exit(main())
