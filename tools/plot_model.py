#!/usr/bin/env python3
"""Plot f0 against the trim code for the datasheet from a signoff run.

Reads the model bench's 64-code sweep (model_sweep.csv) at tt, slow and fast from
build/signoff/biquad/spec, and writes the model's f0 at every code, with the
transistors' f0 at the codes where the bench measured it, to doc/img/f0_code.png.
The PNG is generated: rerun this after `signoff run signoff/biquad.toml`.

Usage: python3 tools/plot_model.py [run folder] [output png]
"""
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from figure import arguments, save  # noqa: E402

CORNERS = [("tt", "tab:blue"), ("slow", "tab:green"), ("fast", "tab:red")]


def sweep(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if len(rows) != 64:
        raise SystemExit(f"{path}: {len(rows)} codes, expected 64")
    codes = [int(row["code"]) for row in rows]
    model = [float(row["model_f0_mhz"]) for row in rows]
    measured = [(int(row["code"]), float(row["transistor_f0_mhz"]))
                for row in rows if row["transistor_f0_mhz"]]
    if not measured:
        raise SystemExit(f"{path}: no transistor points")
    return codes, model, measured


def main(run, output):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, colour in CORNERS:
        codes, model, measured = sweep(os.path.join(run, "model", corner, "model_sweep.csv"))
        ax.plot(codes, model, color=colour, linewidth=1.2, label=f"{corner}, model")
        ax.plot([c for c, _ in measured], [f for _, f in measured], "o", color=colour,
                markerfacecolor="none", label=f"{corner}, transistors")
    ax.axhline(20, color="grey", linewidth=0.6, linestyle=":")
    ax.set_xlim(0, 63)
    ax.set_xlabel("trim code")
    ax.set_ylabel("f0 (MHz)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, loc="upper left", ncol=2)
    ax.set_title("dhole-biquad f0 against code, Verilog-A model and extracted core", fontsize=9)
    save(fig, output)


if __name__ == "__main__":
    main(*arguments("doc/img/f0_code.png"))
