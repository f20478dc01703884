#!/usr/bin/env python3
"""Print the README's results table from a signoff run.

Reads the locked rows (signoff/biquad.limits.toml), our own rows (signoff/biquad.toml)
and the values that `signoff run signoff/biquad.toml` wrote to
build/signoff/biquad/spec/values.csv, and prints one Markdown row per row: its limit,
the figure at tt, slow and fast (a range where a bench prints several, or the worst
mismatch sample), the netlist that signoff reports for it (schematic, extracted or model), and
whether it is met. A row with no value is printed as not built yet.

Usage: python3 tools/results_table.py [values.csv] [rows.toml ...]
"""
import csv
import sys
import tomllib

CORNERS = ["tt", "slow", "fast"]


def figure(x):
    return f"{x:.4g}"


def limit_text(spec):
    lo, hi, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if lo is not None and hi is not None:
        text = f"{lo:g} to {hi:g}"
    elif lo is not None:
        text = f"at least {lo:g}"
    elif hi is not None:
        text = f"at most {hi:g}"
    else:
        return f"none ({unit})" if unit else "none"
    return f"{text} {unit}".strip()


def cell_text(values):
    if len(values) == 1:
        return figure(values[0])
    return f"{figure(min(values))} to {figure(max(values))}"


def main(values_path, spec_paths):
    specs = []
    for path in spec_paths:
        with open(path, "rb") as f:
            specs += tomllib.load(f).get("spec", [])
    values = {}
    with open(values_path, newline="") as f:
        for row in csv.DictReader(f):
            where, value = row["where"], float(row["value"])
            entry = values.setdefault(row["row"], {"samples": [], "netlists": set()})
            entry["netlists"].add(row.get("netlist") or "not given")
            if "sample" in where:
                entry["samples"].append(value)
            else:
                entry.setdefault(where, []).append(value)
    print("| Row | Limit | tt | slow | fast | From | Status |")
    print("|---|---|---|---|---|---|---|")
    for spec in specs:
        lo, hi = spec.get("min"), spec.get("max")
        entry = values.get(spec["name"], {"samples": [], "netlists": set()})
        measured = [x for c in CORNERS for x in entry.get(c, [])] + entry["samples"]
        if entry["samples"]:
            worst = max(entry["samples"], key=abs)
            where = ", ".join(spec.get("corners", ["tt"]))
            cells = [f"{figure(worst)}, worst of {len(entry['samples'])} samples at {where}", "", ""]
        else:
            cells = [cell_text(entry[c]) if c in entry else "" for c in CORNERS]
        if not measured:
            status = "not built yet"
        elif lo is None and hi is None:
            status = "reported"
        elif all((lo is None or x >= lo) and (hi is None or x <= hi) for x in measured):
            status = "met"
        else:
            status = "missed, open"
        if spec.get("stretch"):
            status += " (stretch row)"
        source = ", ".join(sorted(entry["netlists"]))
        print(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(cells) + f" | {source} | {status} |")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(args[0] if args else "build/signoff/biquad/spec/values.csv",
         args[1:] if len(args) > 1 else ["signoff/biquad.limits.toml", "signoff/biquad.toml"])
