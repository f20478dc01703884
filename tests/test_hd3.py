import numpy as np
import pytest

from meas.figures import MeasurementError
from meas.hd3 import hd_figures, measure_file


@pytest.mark.parametrize(
    "name, hd2, hd3",
    [("tone_hd3_40.raw", -60, -40), ("tone_hd2_40_ascii.raw", -40, -60)],
)
def test_known_harmonics(cases, name, hd2, hd3):
    figures = measure_file(cases / name, "v(vout)", 5e6, 8)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.5)
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=0.5)


def test_ngspice_tone(cases):
    figures = measure_file(cases / "ngspice_tone.raw", "v(tone)", 5e6, 9)
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.5)
    assert figures["hd2_dbc"] == pytest.approx(-60, abs=0.5)


def test_start_up_stays_out_of_the_window(cases):
    # the cases start with a large transient at 7.3 times the tone
    with_start = measure_file(cases / "tone_hd3_40.raw", "v(vout)", 5e6, 11)
    assert with_start["hd3_dbc"] > -39.5 or with_start["hd2_dbc"] > -59.5


def test_too_few_periods(cases):
    with pytest.raises(MeasurementError, match="fewer than"):
        measure_file(cases / "tone_hd3_40.raw", "v(vout)", 5e6, 12)


def test_pure_tone_on_coarse_steps():
    generator = np.random.default_rng(7)
    time = np.concatenate(([0.0], np.cumsum(10e-9 * generator.uniform(0.3, 1.7, 500))))
    figures = hd_figures(time, np.sin(2 * np.pi * 5e6 * time), 5e6, 8)
    assert figures["hd3_dbc"] < -80
    assert figures["hd2_dbc"] < -80


def test_ac_file_is_refused(cases):
    with pytest.raises(MeasurementError, match="not a transient"):
        measure_file(cases / "biquad_butterworth.raw", "v(vout)", 5e6, 4)
