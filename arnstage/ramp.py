import sys

import numpy as np

from . import measure
from .post import run

PH1E, PH2, VIN, VOUT = "v(ph1e)", "v(ph2)", "v(vinp,vinn)", "v(voutp,voutn)"
CODE = ["v(code2)", "v(code1)", "v(code0)"]
SELECT = ["v(up1)", "v(up2)", "v(up3)", "v(dn1)", "v(dn2)", "v(dn3)"]
VECTORS = [PH1E, PH2, VIN, VOUT] + CODE + SELECT


def transfer(columns):
    """Per cycle: input at the summing-node release, registered code and residue when ph2 falls."""
    time = columns["time"]
    pairs = measure.cycles(time, columns[PH1E], columns[PH2])
    vin = measure.sample(time, columns[VIN], pairs[:, 0])
    vout = measure.sample(time, columns[VOUT], pairs[:, 1])
    high = np.max(columns[PH2])
    bits = [measure.sample(time, columns[name], pairs[:, 1]) > 0.5 * high for name in CODE]
    code = 4 * bits[0] + 2 * bits[1] + 1 * bits[2]
    return vin, code.astype(int), vout


def select_margin(columns):
    """Least time from the last DAC-select change to the ph2 edge that uses it."""
    time = columns["time"]
    rises = measure.crossings(time, columns[PH2], rising=True)
    changes = np.sort(np.concatenate([
        measure.crossings(time, columns[name], rising=edge)
        for name in SELECT for edge in (True, False)
        if np.ptp(columns[name]) > 0.1
    ] or [np.array([])]))
    if changes.size == 0:
        raise measure.MeasureError("the DAC select never changes")
    margins = []
    for rise in rises:
        before = changes[(changes < rise) & (changes > rise - 25e-9)]
        if before.size:
            margins.append(rise - before[-1])
    if not margins:
        raise measure.MeasureError("no DAC-select change ahead of a ph2 edge")
    return min(margins)


def figures(columns):
    vin, code, vout = transfer(columns)
    errors = measure.residue_errors(vin, code, vout)
    misses = np.abs(code - measure.ideal_code(vin)) > 1
    return {
        "residue_error_mv": 1e3 * measure.worst(errors),
        "residue_peak_mv": 1e3 * measure.worst(vout),
        "code_misses": int(np.count_nonzero(misses)),
        "select_margin_ns": 1e9 * select_margin(columns),
        "cycles": len(vin),
    }


if __name__ == "__main__":
    sys.exit(run(sys.argv[1] if len(sys.argv) > 1 else "ramp.dat", VECTORS, figures))
