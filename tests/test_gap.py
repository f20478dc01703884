import numpy as np
import pytest

from meas.figures import MeasurementError
from meas.gap import gap_figures, main, measure_file

ENABLE = 0.5e-6
STEP = 0.05e-9


def growing(small_hz=20.5e6, settled_hz=20.0e6, settled_vpp=0.04, stop=6e-6, offset=0.9, growth=120e-9):
    """A kicked oscillation that grows from 0.1 mVpp with the growth time constant at
    small_hz, then holds settled_vpp at settled_hz once it passes 15 mVpp, on a level
    that drifts by 5 mV a microsecond."""
    time = np.arange(0, stop, STEP)
    age = np.clip(time - ENABLE, 0, None)
    swing = np.minimum(1e-4 * np.exp(age / growth), settled_vpp)
    frequency = np.where(swing < 15e-3, small_hz, settled_hz)
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    signal = offset + 5e-3 * time / 1e-6 + 0.5 * swing * np.sin(phase) * (time > ENABLE)
    return time, signal


def test_known_frequencies():
    figures = gap_figures(*growing(), ENABLE, 3e-6, 5.9e-6)
    assert figures["small_mhz"] == pytest.approx(20.5, rel=2e-3)
    assert figures["settled_mhz"] == pytest.approx(20.0, rel=1e-3)
    assert figures["settled_mvpp"] == pytest.approx(40.0, rel=1e-2)
    assert figures["small_cycles"] >= 3


def test_frequencies_in_either_order():
    figures = gap_figures(*growing(small_hz=19.0e6, settled_hz=21.0e6, settled_vpp=0.1), ENABLE, 3e-6, 5.9e-6)
    assert figures["small_mhz"] == pytest.approx(19.0, rel=2e-3)
    assert figures["settled_mhz"] == pytest.approx(21.0, rel=1e-3)
    assert figures["settled_mvpp"] == pytest.approx(100.0, rel=1e-2)


def test_no_oscillation_fails():
    time = np.arange(0, 6e-6, STEP)
    with pytest.raises(MeasurementError, match="fewer than"):
        gap_figures(time, 0.9 + 0 * time, ENABLE, 3e-6, 5.9e-6)


def test_window_outside_run_fails():
    with pytest.raises(MeasurementError, match="does not hold"):
        gap_figures(*growing(stop=2e-6), ENABLE, 3e-6, 5.9e-6)


def test_too_few_settled_cycles_fails():
    with pytest.raises(MeasurementError, match="settled window"):
        gap_figures(*growing(), ENABLE, 5.7e-6, 5.9e-6)


def test_truncated_file_fails(cases):
    with pytest.raises(Exception):
        measure_file(cases / "truncated.raw", "v(v2)", ENABLE, 3e-6, 5.9e-6)
    assert main([str(cases / "truncated.raw"), "--enable", "0.5e-6", "--settled", "3e-6", "5.9e-6"]) == 1


def test_small_window_picks_its_cycles():
    # from 15 mVpp on, the test signal runs at the settled frequency
    figures = gap_figures(*growing(growth=300e-9), ENABLE, 3e-6, 5.9e-6, small_low=20e-3, small_high=35e-3)
    assert figures["small_mhz"] == pytest.approx(20.0, rel=2e-3)
