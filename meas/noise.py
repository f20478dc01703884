"""Largest contributions to the integrated output noise of a .noise run."""

import argparse
import math
import re
import sys

from .figures import MeasurementError, run
from .raw import RawFileError, canonical, read_plots

TOTAL = "onoise_total"
GENERATOR = re.compile(r"^(?P<device>.+)\.(?P<generator>id|1overf|rd|rs|rg|rbody|rhead|igs|igd|igb|corl|ibd|ibs|rgeo)$")


def device_of(name):
    """Device behind one integrated noise vector, without its generator suffix."""
    body = name.lower()[len(TOTAL):].lstrip("._")
    match = GENERATOR.match(body)
    return match.group("device") if match else body


def block_of(device):
    """First subcircuit level under the bench's own instance, e.g. xcore from m.xdut.xcore.xa.xm1..."""
    parts = device.split(".")
    inner = [part for part in parts[1:] if part.startswith("x")]
    if len(inner) >= 2 and inner[0] == "xdut":
        return inner[1]
    return inner[0] if inner else device


def contributions(names, values):
    """Integrated noise by device and by block, in volts rms, largest first."""
    terms = {}
    for name, value in zip(names, values):
        name = canonical(name)
        if name.startswith(TOTAL) and name != TOTAL:
            terms[name] = value
    # ngspice writes a device's own total beside its generators (m1, m1.id, m1.1overf;
    # rsrc, rsrc_thermal); a vector under another vector's name is counted in that one.
    parents = set(terms)
    devices = {}
    for name, value in terms.items():
        if any(name[:cut] in parents for cut in range(len(TOTAL) + 1, len(name)) if name[cut] in "._"):
            continue
        if not math.isfinite(value):
            raise MeasurementError(f"noise vector {name} is {value}")
        device = device_of(name)
        devices[device] = devices.get(device, 0.0) + value * value
    if not devices:
        raise MeasurementError("no per-device noise vectors; run .noise with points per summary")
    blocks = {}
    for device, power in devices.items():
        block = block_of(device)
        blocks[block] = blocks.get(block, 0.0) + power

    def ranked(table):
        return sorted(((name, math.sqrt(power)) for name, power in table.items()), key=lambda pair: -pair[1])

    return ranked(devices), ranked(blocks)


def measure_file(path, count):
    plots = [plot for plot in read_plots(path) if any(canonical(name) == TOTAL for name in plot.names)]
    if not plots:
        raise RawFileError(f"{path}: no plot holds {TOTAL}")
    plot = plots[-1]
    values = [float(abs(plot.vectors[name][-1])) for name in plot.names]
    total = float(abs(plot.vector(TOTAL)[-1]))
    devices, blocks = contributions(plot.names, values)
    for name, value in blocks:
        print(f"block {name}: {value * 1e6:.1f} uVrms")
    for name, value in devices[:count]:
        print(f"device {name}: {value * 1e6:.1f} uVrms")
    covered = math.sqrt(sum(value * value for _, value in devices))
    if abs(covered - total) > 0.02 * total:
        raise MeasurementError(
            f"device contributions add to {covered * 1e6:.1f} uVrms, the total is {total * 1e6:.1f} uVrms"
        )
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.noise", description=__doc__)
    parser.add_argument("raw", help="raw file written from the noise2 plot")
    parser.add_argument("--count", type=int, default=12, help="devices to list")
    arguments = parser.parse_args(argv)
    return run(lambda a: measure_file(a.raw, a.count), arguments)


if __name__ == "__main__":
    sys.exit(main())
