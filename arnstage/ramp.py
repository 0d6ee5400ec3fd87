import sys

import numpy as np

from . import measure
from .post import run

PH1E, PH2, VIN, VOUT = "v(ph1e)", "v(ph2)", "v(vinp,vinn)", "v(voutp,voutn)"
LATE = "v(xstage.xdrivers.ph2late)"
HOLD = "v(xnext.holdp,xnext.holdn)"
CODE = ["v(code2)", "v(code1)", "v(code0)"]
SELECT = ["v(up1)", "v(up2)", "v(up3)", "v(dn1)", "v(dn2)", "v(dn3)"]
VECTORS = [PH1E, PH2, LATE, VIN, VOUT, HOLD] + CODE + SELECT

# The next stage has opened well before this and clears its capacitors only when ph1 rises, 4.5 ns
# after ph2 falls.
HOLD_READ = 2e-9


def transfer(columns, lag=0.0):
    """Per cycle: input LAG before the summing-node release, registered code and residue when ph2 falls."""
    time = columns["time"]
    pairs = measure.cycles(time, columns[PH1E], columns[PH2])
    vin = measure.sample(time, columns[VIN], pairs[:, 0] - lag)
    vout = measure.sample(time, columns[VOUT], pairs[:, 1])
    high = np.max(columns[PH2])
    bits = [measure.sample(time, columns[name], pairs[:, 1]) > 0.5 * high for name in CODE]
    code = 4 * bits[0] + 2 * bits[1] + 1 * bits[2]
    return vin, code.astype(int), vout


def fitted_lag(columns):
    """Lag of the sampled input behind the input pins, by least squares on the residue error.

    The source resistance and the switches low-pass the input, so a fast input is sampled as it was
    a little earlier. The residue then errs by -4 lag slope, which this removes.
    """
    time = columns["time"]
    instants = measure.cycles(time, columns[PH1E], columns[PH2])[:, 0]
    slope = measure.sample(time, np.gradient(columns[VIN], time), instants)
    if np.dot(slope, slope) == 0.0:
        raise measure.MeasureError("the input does not move, so no lag can be fitted")
    errors = measure.residue(*transfer(columns))
    return -np.dot(errors, slope) / (4.0 * np.dot(slope, slope))


def select_margin(columns):
    """Least time from the last DAC-select change to the ph2late edge that gates it in.

    The encoder may answer after ph2, because the drivers gate the select with ph2late. Each edge
    takes the changes since the previous ph2late fall, so a change while ph2late is high gives a
    negative margin.
    """
    time = columns["time"]
    rises = measure.crossings(time, columns[LATE], rising=True)
    falls = measure.crossings(time, columns[LATE], rising=False)
    changes = np.sort(np.concatenate([
        measure.crossings(time, columns[name], rising=edge)
        for name in SELECT for edge in (True, False)
        if np.ptp(columns[name]) > 0.1
    ] or [np.array([])]))
    if changes.size == 0:
        raise measure.MeasureError("the DAC select never changes")
    margins = []
    opened = time[0]
    for rise in rises:
        later = falls[falls > rise]
        closed = later[0] if later.size else time[-1]
        window = changes[(changes > opened) & (changes <= closed)]
        if window.size:
            margins.append(rise - window[-1])
        opened = closed
    if not margins:
        raise measure.MeasureError("no DAC-select change ahead of a ph2late edge")
    return min(margins)


def hold_error(columns):
    """Largest difference between the value the next stage holds and the residue as ph2 falls.

    The mean over the record is the next stage's own charge injection and is removed.
    """
    time = columns["time"]
    falls = measure.cycles(time, columns[PH1E], columns[PH2])[:, 1]
    difference = (measure.sample(time, columns[HOLD], falls + HOLD_READ)
                  - measure.sample(time, columns[VOUT], falls))
    return measure.worst(difference - difference.mean()), float(difference.mean())


def figures(columns, fit_lag=False):
    lag = fitted_lag(columns) if fit_lag else 0.0
    vin, code, vout = transfer(columns, lag)
    errors = measure.residue_errors(vin, code, vout)
    misses = np.abs(code - measure.ideal_code(vin)) > 1
    lagged = {"lag_ns": 1e9 * lag} if fit_lag else {}
    hold, injection = hold_error(columns)
    return lagged | {
        "residue_error_mv": 1e3 * measure.worst(errors),
        "residue_peak_mv": 1e3 * measure.worst(vout),
        "code_misses": int(np.count_nonzero(misses)),
        "select_margin_ns": 1e9 * select_margin(columns),
        "hold_error_mv": 1e3 * hold,
        "hold_injection_mv": 1e3 * injection,
        "cycles": len(vin),
    }


if __name__ == "__main__":
    arguments = sys.argv[1:]
    fit_lag = "--fit-lag" in arguments
    records = [argument for argument in arguments if argument != "--fit-lag"]
    sys.exit(run(records[0] if records else "ramp.dat", VECTORS, lambda columns: figures(columns, fit_lag)))
