import sys

import numpy as np

from . import measure
from .post import run
from .ramp import CODE, PH1E, PH2, VIN, VOUT

VECTORS = [PH1E, PH2, VIN, VOUT] + CODE
FULL_SCALE = 0.8


def cycle_residues(columns):
    """Per cycle: sampled input and residue when ph2 falls."""
    time = columns["time"]
    pairs = measure.cycles(time, columns[PH1E], columns[PH2])
    vin = measure.sample(time, columns[VIN], pairs[:, 0])
    vout = measure.sample(time, columns[VOUT], pairs[:, 1])
    return vin, vout


def figures(columns):
    vin, vout = cycle_residues(columns)
    over = np.abs(vin) > FULL_SCALE
    if not over.any():
        raise measure.MeasureError("no cycle takes an input past full scale")
    after = np.zeros_like(over)
    after[1:] = over[:-1] & ~over[1:]
    reference = np.zeros_like(over)
    reference[1:] = ~over[:-1] & ~over[1:]
    if not after.any() or not reference.any():
        raise measure.MeasureError("the record needs a normal cycle after an overrange one and after a normal one")
    normal = vin[~over]
    if np.ptp(normal) > 1e-3:
        raise measure.MeasureError("the normal cycles do not share one input")
    recovery = np.abs(vout[after][:, None] - vout[reference][None, :])
    return {
        "recovery_mv": 1e3 * float(recovery.max()),
        "normal_residue_mv": 1e3 * float(np.mean(vout[reference])),
        "overrange_peak_mv": 1e3 * measure.worst(vout[over]),
        "recovered_cycles": int(np.count_nonzero(after)),
    }


if __name__ == "__main__":
    sys.exit(run("overload.dat", VECTORS, figures))
