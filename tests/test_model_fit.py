"""The model bench's fitting procedures (benches/model_fit.tcl), run in tclsh."""

import math
import subprocess

import pytest

from conftest import ROOT

LIBRARY = ROOT / "benches" / "model_fit.tcl"
OMEGA = 2 * math.pi * 20e6


def tcl(script):
    wrapped = f"source {{{LIBRARY}}}\nif {{[catch {{\n{script}\n}} message]}} {{\nputs stderr $message\nexit 1\n}}\n"
    result = subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.split()


def numbers(script):
    return [float(word) for word in tcl(script)]


def biquad_rows(start, stop, per_decade, gm1=356e-6, gm2=356e-6, c1=4e-12, c2=2e-12):
    """Three-port Y of the ideal single-OTA biquad, as a Tcl list of grid rows."""
    rows = []
    count = round(per_decade * math.log10(stop / start))
    for index in range(count + 1):
        frequency = start * 10 ** (index / per_decade)
        w = 2 * math.pi * frequency
        values = [(0, w * c1), (gm1, 0), (-gm1, 0), (-gm2, 0), (gm2, w * c2), (0, 0)]
        rows.append("{%r {%s}}" % (frequency, " ".join("{%r %r}" % value for value in values)))
    return "[list " + " ".join(rows) + "]"


def test_pole_fit_recovers_gm_and_delay():
    gm, tau = 380e-6, 0.6e-9
    value = complex(gm) / complex(1, OMEGA * tau)
    fitted = numbers(f"puts [pole_fit {{{value.real!r} {value.imag!r}}} {OMEGA!r} stage]")
    assert fitted[0] == pytest.approx(gm, rel=1e-9)
    assert fitted[1] == pytest.approx(tau, rel=1e-9)


def test_pole_fit_fails_on_a_lead():
    with pytest.raises(RuntimeError, match="leads"):
        tcl(f"pole_fit {{3.8e-4 2e-5}} {OMEGA!r} stage")


def test_grid_f0_finds_the_natural_frequency():
    f0 = math.sqrt(356e-6 * 356e-6 / (4e-12 * 2e-12)) / (2 * math.pi)
    fine = numbers(f"puts [grid_f0 {biquad_rows(5e6, 60e6, 400)}]")[0]
    coarse = numbers(f"puts [grid_f0 {biquad_rows(5e6, 60e6, 20)}]")[0]
    assert fine == pytest.approx(f0, rel=1e-4)
    assert coarse == pytest.approx(f0, rel=5e-3)


def test_grid_f0_follows_the_gm():
    low = numbers(f"puts [grid_f0 {biquad_rows(5e6, 60e6, 400, gm1=178e-6, gm2=178e-6)}]")[0]
    high = numbers(f"puts [grid_f0 {biquad_rows(5e6, 60e6, 400)}]")[0]
    assert high / low == pytest.approx(2, rel=1e-3)


def test_grid_f0_fails_without_a_crossing():
    with pytest.raises(RuntimeError, match="never falls"):
        tcl(f"grid_f0 {biquad_rows(1e6, 10e6, 20)}")


def test_at_frequency_is_exact_for_capacitance():
    rows = biquad_rows(5e6, 60e6, 20)
    value = numbers(f"puts [lindex [at_frequency {rows} 2e7] 0 1]")[0]
    assert value == pytest.approx(OMEGA * 4e-12, rel=1e-12)
    with pytest.raises(RuntimeError, match="outside"):
        tcl(f"at_frequency {rows} 1e8")


def test_read_grid_reads_vectors_and_fails_on_bad_rows(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("".join(f"{f} 1 2 {f} 3 4\n" for f in (1e6, 2e6, 3e6)))
    assert numbers(f"puts [lindex [read_grid {good} 2] 1 1 1]") == [3, 4]
    short = tmp_path / "short.dat"
    short.write_text("1e6 1 2 1e6 3\n")
    with pytest.raises(RuntimeError, match="expected 6"):
        tcl(f"read_grid {short} 2")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1e6 1 2\n2e6 x 2\n3e6 1 2\n")
    with pytest.raises(RuntimeError, match="not a number"):
        tcl(f"read_grid {garbled} 1")
    few = tmp_path / "few.dat"
    few.write_text("1e6 1 2\n2e6 1 2\n")
    with pytest.raises(RuntimeError, match="too few"):
        tcl(f"read_grid {few} 1")


def test_odd_fit_recovers_the_cubic_term_and_drops_even_terms():
    g1, g3 = 4e-4, -2e-3
    points = []
    for step in range(-3, 4):
        x = 0.03 * step
        points += [x, 1e-6 + 5e-4 * x * x + g1 * x + g3 * x**3]
    fitted = numbers(f"puts [odd_fit {{{' '.join(map(repr, points))}}} 0.09]")
    assert fitted[0] == pytest.approx(g1, rel=1e-9)
    assert fitted[1] == pytest.approx(g3, rel=1e-9)


def test_odd_fit_fails_with_too_few_points():
    with pytest.raises(RuntimeError, match="too few"):
        tcl("odd_fit {-0.06 -1 -0.03 -0.5 0 0 0.03 0.5 0.06 1} 0.09")


def test_read_points_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("0.8 1e-6\n0.9 nan-ish\n")
    with pytest.raises(RuntimeError, match="not a sweep value"):
        tcl(f"read_points {path} 0.9")


@pytest.mark.parametrize(
    "frequencies, step, where",
    [
        ([10.0, 10.1, 10.4, 10.5], 100 * (10.4 / 10.1 - 1), 2),
        ([10.0, 10.3, 10.4, 10.5], 3.0, 1),
        ([10.5, 10.4, 10.1, 10.0], 100 * (1 - 10.1 / 10.4), 2),
    ],
)
def test_sweep_figures_picks_the_largest_step(frequencies, step, where):
    low, high, largest, code = numbers(f"puts [sweep_figures {{{' '.join(map(str, frequencies))}}} 1]")
    assert largest == pytest.approx(step, rel=1e-9)
    assert code == where
    assert low == pytest.approx(100 * (1 - frequencies[0] / frequencies[1]), rel=1e-9)
    assert high == pytest.approx(100 * (frequencies[-1] / frequencies[1] - 1), rel=1e-9)


def test_sweep_figures_fails_on_a_missing_frequency():
    with pytest.raises(RuntimeError, match="no frequency"):
        tcl("sweep_figures {10 {} 10.2} 1")


def test_node_capacitors_groups_the_core_netlist(cases):
    result = tcl(f"set c [node_capacitors {cases / 'model_core.spice'}]; foreach k {{mim_v1 mim_v2 mim_cc wire_v1 wire_v2 wire_cc}} {{puts [llength [dict get $c $k]]:[dict get $c $k]}}")
    text = " ".join(result)
    assert "@c.xdut.xcore.x1.c1[capacitance]" in text
    assert "@c.xdut.xcore.x2.c1[capacitance]" in text
    assert "@c.xdut.xcore.x4.c1[capacitance]" in text
    assert "@c.xdut.xcore.x3.c1[capacitance]" in text
    assert "x5" not in text and "x9" not in text
    wires = numbers(f"set c [node_capacitors {cases / 'model_core.spice'}]; puts [dict get $c wire_v1]; puts [dict get $c wire_v2]; puts [dict get $c wire_cc]")
    assert wires == pytest.approx([3.0e-13, 2.04e-13, 6.8e-14])


def test_node_capacitors_fails_without_mim(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt core v2 vss\nCw1 v2 vss 1e-13\n.ends core\n")
    with pytest.raises(RuntimeError, match="no MIM"):
        tcl(f"node_capacitors {path}")
