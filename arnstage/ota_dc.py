import math
import sys

from . import devices
from .measure import MeasureError
from .records import RecordError, run_folder

TABLES = ["margins_low.txt", "margins_mid.txt", "margins_high.txt"]
TARGETS = [-0.8, -0.75, -0.7, -0.65, -0.6, -0.55, -0.5, -0.45, -0.4, -0.3, -0.2, -0.1, 0.0,
           0.1, 0.2, 0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8]
HELD_TARGETS = [-0.6, 0.0, 0.6]

# Least gain over each range of the differential output, by the largest level it takes
RANGES = {"gain_0p4_db": (0.0, 0.4), "gain_0p6_db": (0.0, 0.6), "gain_0p8_db": (0.8, 0.8)}


def read_points(path, header, targets):
    """{target: value} from a two-column table that the deck writes, one line a target."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header:
        raise MeasureError(f"{path}: the first line is not '{' '.join(header)}'")
    points = {}
    for fields in lines[1:]:
        if len(fields) != 2:
            raise MeasureError(f"{path}: no value on the line '{' '.join(fields)}'")
        try:
            target, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: unreadable line '{' '.join(fields)}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: the value at {target:g} V is not finite")
        if round(target, 6) in points:
            raise MeasureError(f"{path}: {target:g} V appears twice")
        points[round(target, 6)] = value
    expected = {round(target, 6) for target in targets}
    missing = sorted(expected - set(points))
    extra = sorted(set(points) - expected)
    if missing or extra:
        raise MeasureError(f"{path}: missing targets {missing}, unexpected {extra}")
    return points


def gains(folder):
    points = read_points(folder / "gain_points.txt", ["target", "gain_db"], TARGETS)
    figures = {}
    for name, (low, high) in RANGES.items():
        inside = [gain for target, gain in points.items() if low - 1e-9 <= abs(target) <= high + 1e-9]
        figures[name] = min(inside)
    return figures


def servo_error(folder):
    """Largest distance in mV of the held output from its target, which is the OTA's own input."""
    held = read_points(folder / "held.txt", ["target", "held_v"], HELD_TARGETS)
    return {"servo_error_mv": 1e3 * max(abs(value - target) for target, value in held.items())}


def margins(folder):
    core = devices.core_groups((folder / "cells.spice").read_text())
    least = {}
    for table in TABLES:
        path = folder / table
        if not path.is_file():
            raise MeasureError(f"{path}: no such device table")
        for group, margin in devices.least_core_margins(path.read_text(), core).items():
            least[group] = min(margin, least.get(group, margin))
    return {f"margin_{group}_mv": 1e3 * margin for group, margin in sorted(least.items())}


def figures(folder):
    return {**gains(folder), **servo_error(folder), **margins(folder)}


def main():
    try:
        values = figures(run_folder())
    except (RecordError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
