import re
import subprocess
import sys

import pytest

from meas import ac, hd3

FIGURE = re.compile(r"^[a-z0-9_]+ = -?[0-9.]+(e[-+][0-9]+)?$")


def test_ac_prints_four_figures(cases, capsys):
    assert ac.main([str(cases / "biquad_butterworth.raw"), "--in", "v(vin)", "--mid", "v(v2)", "--out", "v(vout)"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["f0_mhz", "f3db_mhz", "peaking_db", "gain_db"]
    assert all(FIGURE.match(line) for line in lines)


def test_hd3_prints_two_figures(cases, capsys):
    assert hd3.main([str(cases / "tone_hd3_40.raw"), "--node", "v(vout)", "--freq", "5e6", "--periods", "8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["hd3_dbc", "hd2_dbc"]
    assert all(FIGURE.match(line) for line in lines)


@pytest.mark.parametrize(
    "arguments",
    [
        ["meas.ac", "truncated.raw"],
        ["meas.ac", "biquad_butterworth.raw", "--mid", "v(v9)"],
        ["meas.hd3", "garbled_value.raw", "--node", "v(vout)", "--freq", "5e6", "--periods", "8"],
    ],
)
def test_failures_exit_non_zero(cases, arguments):
    module, name, *rest = arguments
    result = subprocess.run(
        [sys.executable, "-m", module, str(cases / name), *rest],
        capture_output=True,
        text=True,
        cwd=cases.parents[1],
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
