import sys

import numpy as np

from . import measure
from .post import run

CLKC, VIN, VREF, Q = "v(clkc)", "v(inp,inn)", "v(refp,refn)", "v(q)"

# The decision is read this long before the next clock edge, after the SR latch has settled.
READ_AHEAD = 1e-9


def figures(columns):
    time = columns["time"]
    edges = measure.crossings(time, columns[CLKC], rising=True)
    if edges.size < 3:
        raise measure.MeasureError("fewer than three comparator clocks")
    decided, read = edges[:-1], edges[1:] - READ_AHEAD
    vin = measure.sample(time, columns[VIN], decided)
    vref = measure.sample(time, columns[VREF], decided)
    logic_high = np.max(columns[CLKC])
    decisions = measure.sample(time, columns[Q], read) > 0.5 * logic_high

    crossing = measure.threshold(vin, decisions)
    reference = float(np.interp(crossing, np.sort(vin), vref[np.argsort(vin)]))
    return {"offset_mv": 1e3 * (crossing - reference), "threshold_mv": 1e3 * crossing}


if __name__ == "__main__":
    sys.exit(run("comp.dat", [CLKC, VIN, VREF, Q], figures))
