import numpy as np
import pytest

from meas.ac import HALF_POWER_DB, ac_figures, measure_file, phase_f0
from meas.figures import MeasurementError
from meas.raw import RawFileError, read_raw


def corner_ratio(q):
    """f3db / f0 of a second-order low-pass, from |H|^2 = 1/2."""
    u = (2 - 1 / q**2 + np.sqrt((2 - 1 / q**2) ** 2 + 4)) / 2
    return np.sqrt(u)


def test_butterworth(cases, generator):
    figures = measure_file(cases / "biquad_butterworth.raw")
    h = generator.lowpass(1e6, 20e6, generator.BUTTERWORTH_Q)
    assert figures["f0_mhz"] == pytest.approx(20.0, rel=1e-3)
    assert figures["f3db_mhz"] == pytest.approx(20.0, rel=1e-3)
    assert figures["peaking_db"] == 0
    assert figures["gain_db"] == pytest.approx(20 * np.log10(generator.FOLLOWER_GAIN * abs(h)), abs=0.01)


def test_q1_peaking_and_corner(cases):
    figures = measure_file(cases / "biquad_q1_ascii.raw")
    assert figures["f0_mhz"] == pytest.approx(15.0, rel=1e-3)
    assert figures["peaking_db"] == pytest.approx(20 * np.log10(1 / np.sqrt(0.75)), abs=0.01)
    assert figures["peaking_db"] == pytest.approx(1.25, abs=0.01)
    assert figures["f3db_mhz"] == pytest.approx(15.0 * corner_ratio(1.0), rel=1e-3)


def test_ngspice_rlc(cases):
    figures = measure_file(cases / "ngspice_rlc_ac_ascii.raw")
    assert figures["f0_mhz"] == pytest.approx(20.0, rel=1e-3)
    assert figures["f3db_mhz"] == pytest.approx(20.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)


@pytest.mark.parametrize(
    "name, heights",
    [("peaks_low_larger.raw", (2.0, 1.0)), ("peaks_high_larger.raw", (1.0, 2.0))],
)
def test_largest_peak_wins(cases, generator, name, heights):
    fine = np.logspace(5, 9, 40001)
    bumps = [(2e6, heights[0], 0.08), (6e6, heights[1], 0.08)]
    response = generator.lowpass(fine, 20e6, generator.BUTTERWORTH_Q) * generator.bump_gain(fine, bumps)
    gain = 20 * np.log10(abs(response))
    expected = gain.max() - gain[0]
    assert measure_file(cases / name)["peaking_db"] == pytest.approx(expected, abs=0.01)


def test_peaks_differ_between_orders(cases):
    low = measure_file(cases / "peaks_low_larger.raw")["peaking_db"]
    high = measure_file(cases / "peaks_high_larger.raw")["peaking_db"]
    assert low == pytest.approx(2.0, abs=0.01)
    assert high == pytest.approx(1.965, abs=0.01)


def test_reference_is_divided_out(cases, generator):
    # the cases drive v(vin) at 0.8, so a reference taken as 1 would read -1.9 dB more
    plot = read_raw(cases / "biquad_butterworth.raw")
    ones = np.ones(len(plot))
    figures = ac_figures(plot.scale, ones, plot.vector("v(v2)"), plot.vector("v(vout)"))
    assert figures["gain_db"] == pytest.approx(measure_file(cases / "biquad_butterworth.raw")["gain_db"] + 20 * np.log10(generator.REFERENCE), abs=1e-9)


def test_inverted_middle_fails(cases):
    plot = read_raw(cases / "biquad_butterworth.raw")
    with pytest.raises(MeasurementError, match="-90"):
        ac_figures(plot.scale, plot.vector("vin"), -plot.vector("v2"), plot.vector("vout"))


def test_swapped_reference_fails(cases):
    plot = read_raw(cases / "biquad_butterworth.raw")
    with pytest.raises(MeasurementError, match="-90"):
        ac_figures(plot.scale, plot.vector("v2"), plot.vector("vin"), plot.vector("vout"))


def test_sweep_must_cover_passband(cases):
    plot = read_raw(cases / "biquad_butterworth.raw")
    keep = plot.scale > 2e6
    with pytest.raises(MeasurementError, match="outside the sweep"):
        ac_figures(*(vector[keep] for vector in (plot.scale, plot.vector("vin"), plot.vector("v2"), plot.vector("vout"))))


def test_short_sweep_without_corner_fails(cases):
    plot = read_raw(cases / "biquad_butterworth.raw")
    keep = plot.scale < 15e6
    with pytest.raises(MeasurementError):
        ac_figures(*(vector[keep] for vector in (plot.scale, plot.vector("vin"), plot.vector("v2"), plot.vector("vout"))))


def test_transient_file_is_refused(cases):
    with pytest.raises(MeasurementError, match="not an AC"):
        measure_file(cases / "tone_hd3_40.raw")


def test_half_power_level():
    assert HALF_POWER_DB == pytest.approx(3.0103, abs=1e-4)


def test_source_phase_moves_f0(tmp_path, cases, generator):
    # A source leading the pin by 45 degrees at every frequency puts the -90 degree point
    # where the Butterworth's own phase is -45 degrees: x^2 + sqrt(2) x - 1 = 0, x = 0.5176.
    plot = read_raw(cases / "biquad_butterworth.raw")
    pin = plot.vector("v(vin)")
    source = pin * np.exp(1j * np.pi / 4)
    frequency = np.real(plot.scale)
    assert phase_f0(frequency, source, plot.vector("v(v2)")) / 1e6 == pytest.approx(20.0 * (np.sqrt(6) - np.sqrt(2)) / 2, rel=1e-3)
    assert phase_f0(frequency, pin, plot.vector("v(v2)")) / 1e6 == pytest.approx(20.0, rel=1e-3)


def test_source_figure_from_file(cases):
    figures = measure_file(cases / "biquad_butterworth.raw", source_name="v(vin)")
    assert figures["f0_source_mhz"] == pytest.approx(figures["f0_mhz"], rel=1e-9)
    assert "f0_source_mhz" not in measure_file(cases / "biquad_butterworth.raw")


def test_missing_source_vector_fails(cases):
    with pytest.raises(RawFileError, match="vsig"):
        measure_file(cases / "biquad_butterworth.raw", source_name="v(vsig)")
