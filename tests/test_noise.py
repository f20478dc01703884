import math

import pytest

from meas import noise
from meas.figures import MeasurementError
from meas.raw import write_raw

NAMES = [
    "frequency",
    "onoise_total",
    "onoise_total.m.xdut.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt.id",
    "onoise_total.m.xdut.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
    "onoise_total_r.xdut.xfol.xrsink_0.rbody",
    "onoise_total_r.xdut.xfol.xrsink_0.rhead",
    "onoise_total.m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt.id",
]


def write_case(path, values):
    vectors = {name: [value] for name, value in zip(NAMES, values)}
    write_raw(path, "Integrated Noise", NAMES, vectors)


def test_groups_generators_by_device_and_block(tmp_path, capsys):
    parts = [3e-6, 4e-6, 1e-6, 1e-6, 2e-6]
    total = math.sqrt(sum(value * value for value in parts))
    write_case(tmp_path / "noise.raw", [0.0, total] + parts)
    assert noise.main([str(tmp_path / "noise.raw")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "block xcore: 5.0 uVrms"
    assert "block xbias: 2.0 uVrms" in lines
    assert "block xfol: 1.4 uVrms" in lines
    assert lines[3] == "device m.xdut.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt: 5.0 uVrms"
    assert not any(" = " in line for line in lines)


def test_parts_that_miss_the_total_fail(tmp_path):
    write_case(tmp_path / "noise.raw", [0.0, 9e-6, 3e-6, 4e-6, 1e-6, 1e-6, 2e-6])
    with pytest.raises(MeasurementError):
        noise.measure_file(tmp_path / "noise.raw", 5)


def test_a_run_without_device_vectors_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", "Integrated Noise", ["frequency", "onoise_total"], {"frequency": [0.0], "onoise_total": [1e-6]})
    assert noise.main([str(tmp_path / "noise.raw")]) == 1


def test_names_in_hspice_mode_read_the_same(tmp_path, capsys):
    """ngspice with ngbehavior=hsa writes every vector as v(name)."""
    parts = [3e-6, 4e-6, 1e-6, 1e-6, 2e-6]
    total = math.sqrt(sum(value * value for value in parts))
    names = [NAMES[0]] + [f"v({name})" for name in NAMES[1:]]
    vectors = {name: [value] for name, value in zip(names, [0.0, total] + parts)}
    write_raw(tmp_path / "noise.raw", "Integrated Noise", names, vectors)
    assert noise.main([str(tmp_path / "noise.raw")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "block xcore: 5.0 uVrms"


def test_a_device_total_beside_its_generators_counts_once(tmp_path, capsys):
    """ngspice writes m1 beside m1.id and m1.1overf, and rsrc beside rsrc_thermal."""
    names = [
        "frequency",
        "onoise_total",
        "onoise_total.m.xdut.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt",
        "onoise_total.m.xdut.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt.id",
        "onoise_total.m.xdut.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
        "onoise_total_rsrc",
        "onoise_total_rsrc_thermal",
    ]
    values = [0.0, 5e-6, 4e-6, math.sqrt(12) * 1e-6, 2e-6, 3e-6, 3e-6]
    write_raw(tmp_path / "noise.raw", "Integrated Noise", names, {n: [v] for n, v in zip(names, values)})
    assert noise.main([str(tmp_path / "noise.raw")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "block xcore: 4.0 uVrms"
    assert "block rsrc: 3.0 uVrms" in lines
    assert not any("rsrc_thermal" in line for line in lines)
