#!/usr/bin/env python3
"""Print the datasheet's trim, model and HD2 tables from a signoff run.

Reads the trim, model and hd3 run folders under build/signoff/biquad/spec (each
corner's command.log or post.log) and prints three Markdown blocks: f0 after trim
at each of the five readings, the model against the transistors at codes 0, 36 and
63, and HD2 beside HD3. A missing log or figure stops it.

Usage: python3 tools/datasheet_figures.py [run folder]
"""
import os
import re
import sys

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


def main(run):
    print(trim_table(run))
    print()
    print(model_table(run))
    print()
    print("HD2:", harmonics(run))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/biquad/spec")
