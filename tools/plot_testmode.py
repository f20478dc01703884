#!/usr/bin/env python3
"""Plot the start of test mode for the datasheet from a signoff run.

Reads the osc bench's count at the nominal code (count36.raw) at tt, slow and fast
from build/signoff/biquad/spec, and writes v2 and clk_out from 0.3 to 2 us, with
test_en rising at 0.5 us, to doc/img/testmode_start.png. The PNG is generated: rerun
this after `signoff run signoff/biquad.toml`.

Usage: python3 tools/plot_testmode.py [run folder] [output png]
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from figure import arguments, save  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas.raw import read_raw  # noqa: E402

CORNERS = [("tt", "tab:blue"), ("slow", "tab:green"), ("fast", "tab:red")]
WINDOW_US = (0.3, 2.0)


def main(run, output):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    for corner, colour in CORNERS:
        path = os.path.join(run, "osc", corner, "count36.raw")
        plot = read_raw(path)
        time_us = np.real(plot.scale) * 1e6
        shown = (time_us >= WINDOW_US[0]) & (time_us <= WINDOW_US[1])
        if not shown.any():
            raise SystemExit(f"{path} holds nothing from {WINDOW_US[0]} to {WINDOW_US[1]} us")
        v2 = np.real(plot.vector("v(xdut.v2)"))
        clock = np.real(plot.vector("v(clk_out)"))
        top.plot(time_us[shown], v2[shown], color=colour, linewidth=0.8, label=corner)
        bottom.plot(time_us[shown], clock[shown], color=colour, linewidth=0.8, label=corner)
    top.set_ylabel("v2 (V)")
    bottom.set_ylabel("clk_out (V)")
    bottom.set_xlabel("time (us), test_en rises at 0.5 us")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    top.set_title("dhole-biquad test mode at code 36, extracted core", fontsize=9)
    save(fig, output)


if __name__ == "__main__":
    main(*arguments("doc/img/testmode_start.png"))
