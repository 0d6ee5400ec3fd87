import math
import re
import sys

from . import devices
from .measure import MeasureError
from .records import RecordError, run_folder

ENTRY = re.compile(r"^onoise_total(?:\.(\S+))?\s*=\s*(\S+)\s*$")
GROUPS = ["pair", "sources", "sinks", "tail", "cascodes", "boosters", "switches", "bias", "other"]


def element_totals(text):
    """Output noise of each noisy element (V rms) and the total, from an ngspice summary print."""
    total, elements = None, {}
    for line in text.splitlines():
        match = ENTRY.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total = value
            continue
        last = name.split(".")[-1]
        if name.startswith("m.") and not last.startswith("msky130"):
            continue
        if name.startswith("r.") and last.endswith(("_thermal", "_1overf")):
            continue
        elements[name] = value
    if total is None or not elements:
        raise MeasureError("the summary holds no onoise_total")
    if not all(math.isfinite(value) and value >= 0.0 for value in [total, *elements.values()]):
        raise MeasureError("a noise in the summary is negative or not finite")
    summed = sum(value * value for value in elements.values()) ** 0.5
    if abs(summed - total) > 0.01 * total:
        raise MeasureError(f"the elements add up to {summed:.4g} V, not the total {total:.4g} V")
    return total, elements


def shares(text, core):
    """Share of the output noise power of each device group, in percent."""
    total, elements = element_totals(text)
    power = dict.fromkeys(GROUPS, 0.0)
    for name, value in elements.items():
        group = devices.device_group(name, core)
        group = "cascodes" if group in ("pcascodes", "ncascodes") else group
        group = group if group in power else "other"
        power[group] += value * value
    return {group: 100.0 * value / total**2 for group, value in power.items()}


def main():
    try:
        folder = run_folder()
        core = devices.core_groups((folder / "cells.spice").read_text())
        path = folder / "noise_devices.txt"
        if not path.is_file():
            raise MeasureError(f"{path}: no such summary")
        values = shares(path.read_text(), core)
    except (RecordError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for group, value in values.items():
        print(f"share_{group}_pct = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
