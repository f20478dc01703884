#!/usr/bin/env python3
"""Print the datasheet's trim, model, HD2, input and f0 tables from a signoff run.

Reads the trim, model, hd3 and ac run folders under build/signoff/biquad/spec (each
corner's command.log, post.log or raw file) and prints Markdown blocks: f0 after trim
at each of the five readings, the model against the transistors at codes 0, 36 and
63, HD2 beside HD3, f0 at the vin pin and behind the 1 kOhm source with the pin's
capacitance, and the account of f0 at tt from the node capacitances and the stages'
Gm. A missing log or figure stops it.

Usage: python3 tools/datasheet_figures.py [run folder]
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.raw import read_raw  # noqa: E402

SOURCE_OHM = 1e3
PIN_HZ = 1e6

CORNERS = [("tt", "tt"), ("slow", "ss, high R and C"), ("fast", "ff, low R and C")]
READINGS = [("t27_v1.8", "27 C, 1.8 V"), ("t-40_v1.71", "-40 C, 1.71 V"), ("t-40_v1.89", "-40 C, 1.89 V"),
            ("t85_v1.71", "85 C, 1.71 V"), ("t85_v1.89", "85 C, 1.89 V")]


def text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise SystemExit(f"{path}: {error.strerror}")


def figure(log, name, path):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if not found:
        raise SystemExit(f"{path}: no '{name} = number'")
    return [float(x) for x in found]


def trim_table(run):
    lines = ["| Process | Counts (code 36, second code) | Code | Prediction error | "
             + " | ".join(label for _, label in READINGS) + " |",
             "|---|---|---|---|" + "---|" * len(READINGS)]
    for corner, label in CORNERS:
        path = os.path.join(run, "trim", corner, "command.log")
        log = text(path)
        counts = re.findall(r"^count_code(\d+)\s*=\s*(\S+)\s*$", log, re.M)
        if len(counts) != 2:
            raise SystemExit(f"{path}: {len(counts)} counts, expected 2")
        code = int(figure(log, "code", path)[0])
        error = figure(log, "prediction_error_pct", path)[0]
        cells = []
        for key, _ in READINGS:
            match = re.search(rf"^reading ac{code}_{re.escape(key)}: f0 (\S+) MHz$", log, re.M)
            if not match:
                raise SystemExit(f"{path}: no reading at {key}")
            cells.append(f"{float(match.group(1)):.2f} MHz")
        count_text = f"{int(float(counts[0][1]))}, {int(float(counts[1][1]))} ({counts[1][0]})"
        lines.append(f"| {label} | {count_text} | {code} | {error:+.2f}% | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def model_table(run):
    lines = ["| Corner | Code 0, model / transistors | Code 36 | Code 63 | Largest step | Span below and above code 36 |",
             "|---|---|---|---|---|---|"]
    for corner, _ in CORNERS:
        path = os.path.join(run, "model", corner, "command.log")
        log = text(path)
        cells = []
        for code in (0, 36, 63):
            match = re.search(rf"^code {code}: model (\S+) MHz, transistors (\S+) MHz", log, re.M)
            if not match:
                raise SystemExit(f"{path}: no comparison at code {code}")
            model, transistors = float(match.group(1)), float(match.group(2))
            cells.append(f"{model:.3f} / {transistors:.3f} MHz ({100 * (model / transistors - 1):+.2f}%)")
        step = figure(log, "max_step_pct", path)[0]
        low = figure(log, "span_low_pct", path)[0]
        high = figure(log, "span_high_pct", path)[0]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {step:.2f}% | {low:.1f}%, {high:.1f}% |")
    return "\n".join(lines)


def harmonics(run):
    parts = []
    for corner, _ in CORNERS:
        path = os.path.join(run, "hd3", corner, "post.log")
        log = text(path)
        hd2 = figure(log, "hd2_dbc", path)[0]
        hd3 = figure(log, "hd3_dbc", path)[0]
        parts.append(f"{hd2:.1f} dBc at {corner} (HD3 {hd3:.1f} dBc)")
    return ", ".join(parts)


def pin_table(run):
    """f0 at the pin and at the source, and the pin's capacitance from the lag of v(vin)
    behind v(vsig) at 1 MHz, through the bench's 1 kOhm."""
    lines = ["| Corner | f0 at the vin pin | f0 behind 1 kOhm | Input capacitance |", "|---|---|---|---|"]
    for corner, _ in CORNERS:
        path = os.path.join(run, "ac", corner, "post.log")
        log = text(path)
        pin = figure(log, "f0_mhz", path)[0]
        source = figure(log, "f0_source_mhz", path)[0]
        plot = read_raw(os.path.join(run, "ac", corner, "ac.raw"))
        index = min(range(len(plot.scale)), key=lambda i: abs(plot.scale[i].real - PIN_HZ))
        ratio = plot.vector("v(vsig)")[index] / plot.vector("v(vin)")[index]
        capacitance = ratio.imag / (2 * math.pi * plot.scale[index].real * SOURCE_OHM)
        lines.append(f"| {corner} | {pin:.3f} MHz | {source:.3f} MHz | {capacitance * 1e12:.3f} pF |")
    return "\n".join(lines)


def account(run):
    """f0 at tt, code 36, from equation (2) with the node capacitances and the stages' Gm
    that the model bench takes from the transistors, and the stage delays beside it."""
    path = os.path.join(run, "model", "tt", "command.log")
    log = text(path)
    netlist = re.search(r"^netlist: C1 (\S+) pF \(MIM (\S+)\), C2 (\S+) pF \(MIM (\S+)\), v1 to v2 (\S+) fF", log, re.M)
    stages = re.search(r"^code 36: gm1 (\S+) uS, gm2 (\S+) uS, stage delay (\S+) and (\S+) ns, input (\S+) with (\S+) ns", log, re.M)
    loads = re.search(r"^code 36: transistor load (\S+) fF on v1, (\S+) fF on v2", log, re.M)
    if not (netlist and stages and loads):
        raise SystemExit(f"{path}: no netlist, stage or load line at code 36")
    c1, mim1, c2, mim2, bridge = (float(x) for x in netlist.groups())
    gm1, gm2, tau1, tau2 = (float(x) for x in stages.groups()[:4])
    load1, load2 = (float(x) for x in loads.groups())
    node1 = c1 + bridge / 1e3 + load1 / 1e3
    node2 = c2 + bridge / 1e3 + load2 / 1e3
    f_eq2 = math.sqrt(gm1 * gm2 * 1e-12 / (node1 * node2 * 1e-24)) / (2 * math.pi)
    w0 = 2 * math.pi * f_eq2
    f_pin = f_eq2 / math.sqrt(1 + 1.41 * w0 * tau1 * 1e-9)
    lines = ["| Node | MIM | Wiring | Devices | Total |", "|---|---|---|---|---|",
             f"| v1 | {mim1:.3f} pF | {c1 - mim1 + bridge / 1e3:.3f} pF | {load1 / 1e3:.3f} pF | {node1:.3f} pF |",
             f"| v2 | {mim2:.3f} pF | {c2 - mim2 + bridge / 1e3:.3f} pF | {load2 / 1e3:.3f} pF | {node2:.3f} pF |",
             "",
             f"Gm1 {gm1:.1f} uS, Gm2 {gm2:.1f} uS; stage delays {tau1 * 1e3:.0f} and {tau2 * 1e3:.0f} ps; "
             f"equation (2) {f_eq2 / 1e6:.3f} MHz; with stage a's delay, w0/sqrt(1 + 1.41·w0·tau1) = {f_pin / 1e6:.3f} MHz"]
    return "\n".join(lines)


def main(run):
    print(pin_table(run))
    print()
    print(account(run))
    print()
    print(trim_table(run))
    print()
    print(model_table(run))
    print()
    print("HD2:", harmonics(run))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/biquad/spec")
