import sys

from . import devices
from .measure import MeasureError
from .records import RecordError, run_folder

TABLES = ["margins_low.txt", "margins_mid.txt", "margins_high.txt"]


def figures(folder):
    core = devices.core_groups((folder / "cells.spice").read_text())
    least = {}
    for table in TABLES:
        path = folder / table
        if not path.is_file():
            raise MeasureError(f"{path}: no such device table")
        for group, margin in devices.least_core_margins(path.read_text(), core).items():
            least[group] = min(margin, least.get(group, margin))
    return {f"margin_{group}_mv": 1e3 * margin for group, margin in sorted(least.items())}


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
