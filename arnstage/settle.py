import sys

from . import measure
from .post import run

PH2, VOUT = "v(ph2)", "v(voutp,voutn)"


def figures(columns):
    time = columns["time"]
    start = measure.crossings(time, columns[PH2], rising=True)
    if start.size == 0:
        raise measure.MeasureError("ph2 never rises")
    start = start[-1]
    if measure.crossings(time, columns[PH2], rising=False).max(initial=0.0) > start:
        raise measure.MeasureError("ph2 falls before the end of the record")
    if time[-1] - start < 100e-9:
        raise measure.MeasureError("the amplify phase is too short to give a final value")
    vout = columns[VOUT]
    return {
        "error_mv": 1e3 * measure.settling_error(time, vout, start, 20e-9),
        "error10_mv": 1e3 * measure.settling_error(time, vout, start, 10e-9),
        "final_mv": 1e3 * abs(vout[-1]),
    }


if __name__ == "__main__":
    sys.exit(run("settle.dat", [PH2, VOUT], figures))
