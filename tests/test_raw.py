import numpy as np
import pytest

from meas.raw import RawFileError, read_plots, read_raw, write_raw


def test_ngspice_ascii_ac(cases):
    plot = read_raw(cases / "ngspice_rlc_ac_ascii.raw")
    assert plot.complex
    assert plot.names == ["frequency", "v(vin)", "v(v2)", "v(vout)"]
    assert len(plot) == 161
    assert plot.scale[0] == pytest.approx(1e5)
    assert plot.scale[-1] == pytest.approx(1e9)
    assert np.allclose(plot.vector("v(vin)"), 1)


def test_ngspice_binary_transient(cases):
    plot = read_raw(cases / "ngspice_tone.raw")
    assert not plot.complex
    assert plot.names == ["time", "v(tone)"]
    assert plot.scale[0] == 0
    assert plot.scale[-1] == pytest.approx(2e-6)
    assert np.all(np.diff(plot.scale) > 0)
    assert plot.vector("v(tone)").mean() == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("kind", [float, complex])
def test_round_trip(tmp_path, binary, kind):
    scale = np.linspace(1.0, 2.0, 7)
    node = (np.arange(7) * (1.5 - 0.25j if kind is complex else 1.5)).astype(kind)
    path = tmp_path / "round.raw"
    write_raw(path, "Check", ["time", "v(a)"], {"time": scale, "v(a)": node}, binary=binary)
    plot = read_raw(path)
    assert plot.complex == (kind is complex)
    assert np.allclose(plot.scale, scale, rtol=1e-14, atol=0)
    assert np.allclose(plot.vector("v(a)"), node, rtol=1e-14, atol=0)


def test_two_plots_in_one_file(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, "First", ["time", "v(a)"], {"time": np.arange(3.0), "v(a)": np.ones(3)})
    first = path.read_bytes()
    write_raw(path, "Second", ["time", "v(b)"], {"time": np.arange(4.0), "v(b)": np.zeros(4)})
    path.write_bytes(first + path.read_bytes())
    plots = read_plots(path)
    assert [plot.plotname for plot in plots] == ["First", "Second"]
    assert len(plots[1]) == 4


def test_lookup_by_node_name(cases):
    plot = read_raw(cases / "biquad_butterworth.raw")
    assert plot.vector("V2") is plot.vector("v(v2)")
    assert plot.vector("v(VOUT)") is plot.vector("vout")


def test_missing_vector(cases):
    plot = read_raw(cases / "biquad_butterworth.raw")
    with pytest.raises(RawFileError, match="v\\(v3\\)"):
        plot.vector("v(v3)")


@pytest.mark.parametrize(
    "name, message",
    [
        ("truncated.raw", "truncated"),
        ("truncated_ascii.raw", "point"),
        ("garbled_header.raw", "header"),
        ("garbled_value.raw", "bad number"),
    ],
)
def test_damaged_file_fails(cases, name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(cases / name)


def test_trailing_garbage_fails(cases, tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes((cases / "tone_hd3_40.raw").read_bytes() + b"\x13\x37 junk")
    with pytest.raises(RawFileError):
        read_plots(path)


def test_empty_and_absent_files(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")


def test_non_finite_values_fail(tmp_path):
    path = tmp_path / "nan.raw"
    write_raw(path, "Check", ["time", "v(a)"], {"time": np.arange(3.0), "v(a)": np.array([0, np.nan, 1])})
    with pytest.raises(RawFileError, match="finite"):
        read_raw(path)
