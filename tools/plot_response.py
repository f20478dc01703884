#!/usr/bin/env python3
"""Plot the datasheet's frequency response from a signoff run.

Reads the ac bench's raw files (nominal code) and the trim bench's AC raw file
(trimmed code, at the tester's 27 C and 1.8 V) for tt, slow and fast from build/signoff/biquad/spec, and writes
the gain from vin to vout against frequency to doc/img/ac_response.png.
The PNG is generated: rerun this after `signoff run signoff/biquad.toml`.

Usage: python3 tools/plot_response.py [run folder] [output png]
"""
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from figure import arguments, save  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas.ac import gain_db  # noqa: E402
from meas.raw import read_raw  # noqa: E402

CORNERS = [("tt", "tab:blue"), ("slow", "tab:green"), ("fast", "tab:red")]


def response(path):
    plot = read_raw(path)
    return np.real(plot.scale), gain_db(plot.vector("v(vsig)"), plot.vector("v(vout)"))


def trimmed_raw(run, corner):
    """The trim run's response at the chosen code, at the tester's 27 C and 1.8 V."""
    found = sorted(glob.glob(os.path.join(run, "trim", corner, "ac[0-9]*_t27_v1.8.raw")))
    if len(found) != 1:
        raise SystemExit(f"expected one AC raw file of the trim run at {corner}, 27 C and 1.8 V, found {len(found)}")
    code = os.path.basename(found[0])[2:].split("_")[0]
    return found[0], code


def main(run, output):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, colour in CORNERS:
        frequency, gain = response(os.path.join(run, "ac", corner, "ac.raw"))
        ax.semilogx(frequency / 1e6, gain, color=colour, linestyle="--", linewidth=1,
                    label=f"{corner}, code 36")
        path, code = trimmed_raw(run, corner)
        frequency, gain = response(path)
        ax.semilogx(frequency / 1e6, gain, color=colour, linewidth=1.5,
                    label=f"{corner} process, trimmed code {code}, 27 C, 1.8 V")
    ax.set_xlim(1, 200)
    ax.set_ylim(-50, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("gain vin to vout (dB)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("dhole-biquad, extracted core, 1 pF load", fontsize=9)
    save(fig, output)


if __name__ == "__main__":
    main(*arguments("doc/img/ac_response.png"))
