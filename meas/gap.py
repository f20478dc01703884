"""Small-swing and settled frequency of the test-mode oscillation from a transient raw file."""

import argparse
import sys

import numpy as np

from .figures import MeasurementError, read_transient, run

LEAST_SMALL_CYCLES = 3
LEAST_SETTLED_CYCLES = 10
SMALL_VPP = (1e-3, 10e-3)


def turning_points(signal, hysteresis):
    """Indices and kinds (+1 top, -1 bottom) of the alternating extremes, each one taken
    once the signal has come back from it by more than hysteresis."""
    points = []
    direction = 0
    top = bottom = 0
    for index, value in enumerate(signal):
        if direction >= 0 and value > signal[top]:
            top = index
        if direction <= 0 and value < signal[bottom]:
            bottom = index
        if direction >= 0 and signal[top] - value > hysteresis:
            points.append((top, 1))
            direction, bottom = -1, index
        elif direction <= 0 and value - signal[bottom] > hysteresis:
            points.append((bottom, -1))
            direction, top = 1, index
    return points


def rising_cycles(time, signal, hysteresis):
    """Each cycle between two rising crossings of the mid-level of a bottom and the top
    after it: its start time, period and peak-to-peak swing. The mid-level follows the
    signal's own drift, so a growing or shifting oscillation is timed as it is."""
    points = turning_points(signal, hysteresis)
    crossings, swings = [], []
    for (low, low_kind), (high, high_kind) in zip(points[:-1], points[1:]):
        if low_kind != -1 or high_kind != 1:
            continue
        level = 0.5 * (signal[low] + signal[high])
        part = signal[low:high + 1]
        index = low + int(np.flatnonzero(part >= level)[0])
        before = index - 1
        share = (level - signal[before]) / (signal[index] - signal[before])
        crossings.append(time[before] + share * (time[index] - time[before]))
        swings.append(signal[high] - signal[low])
    if len(crossings) < 2:
        return np.empty(0), np.empty(0), np.empty(0)
    crossings = np.array(crossings)
    swings = np.array(swings)
    return crossings[:-1], np.diff(crossings), 0.5 * (swings[:-1] + swings[1:])


def gap_figures(time, signal, enable, settle_from, settle_to, small_low=SMALL_VPP[0], small_high=SMALL_VPP[1], hysteresis=2e-4):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise through at least 4 points")
    if not time[0] <= enable < settle_from < settle_to <= time[-1]:
        raise MeasurementError(
            f"the run from {time[0]:.3g} to {time[-1]:.3g} s does not hold enable {enable:.3g} s "
            f"and the settled window {settle_from:.3g} to {settle_to:.3g} s"
        )

    after = time >= enable
    starts, periods, swings = rising_cycles(time[after], signal[after], hysteresis)

    # first cycles of the growth, before anything compresses
    small = (starts < settle_from) & (swings >= small_low) & (swings <= small_high)
    if np.count_nonzero(small) < LEAST_SMALL_CYCLES:
        raise MeasurementError(
            f"{np.count_nonzero(small)} cycles between {small_low * 1e3:g} and {small_high * 1e3:g} mVpp "
            f"before {settle_from:.3g} s, fewer than {LEAST_SMALL_CYCLES}"
        )

    settled = (starts >= settle_from) & (starts + periods <= settle_to)
    if np.count_nonzero(settled) < LEAST_SETTLED_CYCLES:
        raise MeasurementError(
            f"{np.count_nonzero(settled)} cycles in the settled window, fewer than {LEAST_SETTLED_CYCLES}: "
            "no steady oscillation"
        )
    return {
        "small_mhz": 1e-6 / periods[small].mean(),
        "small_cycles": float(np.count_nonzero(small)),
        "settled_mhz": 1e-6 / periods[settled].mean(),
        "settled_mvpp": 1e3 * swings[settled].mean(),
    }


def measure_file(path, node, enable, settle_from, settle_to, small=SMALL_VPP):
    plot = read_transient(path)
    return gap_figures(plot.scale, plot.vector(node), enable, settle_from, settle_to, *small)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.gap", description=__doc__)
    parser.add_argument("raw", help="transient raw file")
    parser.add_argument("--node", default="v(v2)", help="oscillating node")
    parser.add_argument("--enable", type=float, required=True, help="time test_en rises, s")
    parser.add_argument("--settled", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                        help="window of the settled oscillation, s")
    parser.add_argument("--small", type=float, nargs=2, default=SMALL_VPP, metavar=("LOW", "HIGH"),
                        help="peak-to-peak swings of the small-swing cycles, V")
    arguments = parser.parse_args(argv)
    return run(
        lambda a: measure_file(a.raw, a.node, a.enable, *a.settled, a.small),
        arguments,
    )


if __name__ == "__main__":
    sys.exit(main())
