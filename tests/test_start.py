import math

import numpy as np
import pytest

from meas import start
from meas.figures import MeasurementError
from meas.raw import write_raw

ENABLE = 0.5e-6
FREQUENCY = 20e6
STEP = 0.5e-9
TIME = np.arange(0, 11e-6, STEP)


def oscillation(envelope, offset=None):
    phase = 2 * math.pi * FREQUENCY * np.clip(TIME - ENABLE, 0, None)
    level = 0.9 if offset is None else offset
    return level + envelope * np.sin(phase)


def growth(tau, amplitude=0.1):
    return amplitude * (1 - np.exp(-np.clip(TIME - ENABLE, 0, None) / tau))


def figures(signal):
    return start.start_figures(TIME, signal, ENABLE, 8e-6, 9e-6)


def test_growth_time_matches_the_envelope():
    # 90% of a 1 - exp(-t/tau) envelope is reached at tau * ln 10
    result = figures(oscillation(growth(0.3e-6)))
    assert result["start_us"] == pytest.approx(0.3 * math.log(10), abs=0.06)
    assert result["amplitude_mvpp"] == pytest.approx(200, rel=0.01)


def test_slow_growth_gives_a_later_start():
    assert figures(oscillation(growth(0.6e-6)))["start_us"] == pytest.approx(0.6 * math.log(10), abs=0.06)


def test_slew_of_the_level_is_not_a_start():
    # v2 leaves its normal-mode level 0.3 V with an overshoot while the oscillation grows slowly
    t = np.clip(TIME - ENABLE, 0, None)
    level = np.where(TIME < ENABLE, 0.3, 0.9 - 0.6 * np.exp(-t / 50e-9) * np.cos(2 * math.pi * 3e6 * t))
    result = figures(oscillation(growth(0.5e-6), offset=level))
    assert result["start_us"] == pytest.approx(0.5 * math.log(10), abs=0.1)


@pytest.mark.parametrize("dip_at", [2e-6, 5e-6])
def test_a_late_dip_moves_the_start_past_it(dip_at):
    envelope = growth(0.1e-6)
    envelope[(TIME > dip_at) & (TIME < dip_at + 0.2e-6)] *= 0.5
    result = figures(oscillation(envelope))
    assert (dip_at - ENABLE) * 1e6 < result["start_us"] < (dip_at - ENABLE) * 1e6 + 0.3


def test_no_oscillation_fails():
    with pytest.raises(MeasurementError):
        figures(np.full_like(TIME, 0.928))


def test_a_decaying_oscillation_fails():
    decay = 0.05 * np.exp(-np.clip(TIME - ENABLE, 0, None) / 2e-6)
    with pytest.raises(MeasurementError):
        figures(oscillation(decay))


def test_a_run_that_ends_early_fails():
    with pytest.raises(MeasurementError):
        start.start_figures(TIME[:1000], oscillation(growth(0.3e-6))[:1000], ENABLE, 8e-6, 9e-6)


def test_file_round_trip_and_garbled_file(tmp_path):
    signal = oscillation(growth(0.3e-6))
    write_raw(tmp_path / "count.raw", "Transient Analysis", ["time", "v(xdut.v2)"], {"time": TIME, "v(xdut.v2)": signal})
    arguments = [str(tmp_path / "count.raw"), "--enable", "0.5e-6", "--settled", "8e-6", "9e-6"]
    assert start.main(arguments) == 0
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes((tmp_path / "count.raw").read_bytes()[:-5000])
    assert start.main([str(garbled)] + arguments[1:]) == 1
