"""Makes every raw file in tests/cases: python3 tests/cases/make_cases.py (ngspice on PATH)."""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from meas.raw import write_raw  # noqa: E402

SEED = 20
BUTTERWORTH_Q = 1 / np.sqrt(2)
FOLLOWER_GAIN = 0.9
REFERENCE = 0.8


def lowpass(frequency, f0, q):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return w0**2 / (s**2 + s * w0 / q + w0**2)


def sweep(start=1e5, stop=1e9, per_decade=50):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(decades * per_decade) + 1) / per_decade)


def write_biquad(name, f0, q, binary, bumps=()):
    frequency = sweep()
    reference = np.full(len(frequency), REFERENCE, dtype=complex)
    middle = reference * lowpass(frequency, f0, q)
    output = FOLLOWER_GAIN * middle * bump_gain(frequency, bumps)
    write_raw(
        HERE / name,
        "AC Analysis",
        ["frequency", "v(vin)", "v(v2)", "v(vout)"],
        {"frequency": frequency, "v(vin)": reference, "v(v2)": middle, "v(vout)": output},
        title=f"second-order low-pass, f0 {f0:g} Hz, Q {q:.4f}",
        binary=binary,
    )


def bump_gain(frequency, bumps):
    """Gaussian bumps in dB on log f, each (centre Hz, height dB, width in decades)."""
    gain_db = np.zeros(len(frequency))
    for centre, height, width in bumps:
        gain_db += height * np.exp(-0.5 * (np.log10(frequency / centre) / width) ** 2)
    return 10 ** (gain_db / 20)


def tone(time, frequency, hd2_dbc, hd3_dbc, amplitude=0.05, offset=0.5):
    """A tone with known harmonics plus a start-up transient that dies out within 2 periods."""
    w = 2 * np.pi * frequency
    signal = offset + amplitude * np.sin(w * time + 0.3)
    signal += amplitude * 10 ** (hd2_dbc / 20) * np.sin(2 * w * time + 1.1)
    signal += amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * w * time - 0.7)
    signal += 0.2 * np.exp(-time * frequency * 10) * np.cos(7.3 * w * time)
    return signal


def uneven_time(stop, step, generator):
    steps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_tone(name, hd2_dbc, hd3_dbc, binary, step):
    generator = np.random.default_rng(SEED)
    frequency = 5e6
    time = uneven_time(11 / frequency, step, generator)
    write_raw(
        HERE / name,
        "Transient Analysis",
        ["time", "v(vout)"],
        {"time": time, "v(vout)": tone(time, frequency, hd2_dbc, hd3_dbc)},
        title=f"5 MHz tone, HD2 {hd2_dbc} dBc, HD3 {hd3_dbc} dBc",
        binary=binary,
    )


def damage(source, name, how):
    content = (HERE / source).read_bytes()
    if how == "truncate":
        content = content[: len(content) * 2 // 3]
    elif how == "header":
        start = content.index(b"No. Points")
        end = content.index(b"\n", start)
        content = content[:start] + b"No. Pts 4o1\x00\xff" + content[end:]
    elif how == "value":
        lines = content.split(b"\n")
        lines[40] = lines[40].rstrip() + b"q"
        content = b"\n".join(lines)
    (HERE / name).write_bytes(content)


NGSPICE_DECK = """ngspice raw format check, RLC low-pass and a tone with known harmonics
vin vin 0 dc 0 ac 1
rs vin x {resistance}
ls x v2 1u
cs v2 0 {capacitance}
ebuffer vout 0 v2 0 0.9
btone tone 0 v = 0.5 + 0.05*sin(2*pi*5e6*time) + 0.0005*sin(2*pi*15e6*time) + 5e-5*sin(2*pi*10e6*time)
rtone tone 0 1k
.control
set num_threads=1
set filetype=ascii
ac dec 40 100k 1g
write {ac_raw} v(vin) v(v2) v(vout)
set filetype=binary
tran 1n 2u 0 1n
write {tran_raw} v(tone)
.endc
.end
"""


def write_ngspice_cases():
    capacitance = 1 / ((2 * np.pi * 20e6) ** 2 * 1e-6)
    resistance = np.sqrt(1e-6 / capacitance) / BUTTERWORTH_Q
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "format.cir"
        deck.write_text(
            NGSPICE_DECK.format(
                resistance=f"{resistance:.6f}",
                capacitance=f"{capacitance:.6e}",
                ac_raw=HERE / "ngspice_rlc_ac_ascii.raw",
                tran_raw=HERE / "ngspice_tone.raw",
            )
        )
        subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)


def main():
    write_biquad("biquad_butterworth.raw", 20e6, BUTTERWORTH_Q, binary=True)
    write_biquad("biquad_q1_ascii.raw", 15e6, 1.0, binary=False)
    write_biquad("peaks_low_larger.raw", 20e6, BUTTERWORTH_Q, True, [(2e6, 2.0, 0.08), (6e6, 1.0, 0.08)])
    write_biquad("peaks_high_larger.raw", 20e6, BUTTERWORTH_Q, True, [(2e6, 1.0, 0.08), (6e6, 2.0, 0.08)])
    write_tone("tone_hd3_40.raw", -60, -40, binary=True, step=1e-9)
    write_tone("tone_hd2_40_ascii.raw", -40, -60, binary=False, step=2e-9)
    damage("biquad_butterworth.raw", "truncated.raw", "truncate")
    damage("tone_hd2_40_ascii.raw", "truncated_ascii.raw", "truncate")
    damage("biquad_butterworth.raw", "garbled_header.raw", "header")
    damage("tone_hd2_40_ascii.raw", "garbled_value.raw", "value")
    write_ngspice_cases()


if __name__ == "__main__":
    main()
