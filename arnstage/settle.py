import sys

import numpy as np

from . import measure
from .post import report
from .records import read_record, run_folder

PH2, VOUT, VCM = "v(ph2)", "v(voutp,voutn)", "v(vcm)"
SHORT, SHORTB = "v(xstage.short)", "v(xstage.shortb)"
SUMP, SUMN = "v(xstage.sump)", "v(xstage.sumn)"
PLATES = [f"v(xstage.xmdac.bottom{side}{unit})" for side in "pn" for unit in range(1, 5)]
EDGES = [PH2, VCM, SHORT, SHORTB, SUMP, SUMN] + PLATES
LANDED, GATE_MOVE = 1e-3, 20e-3


def last_amplify_phase(time, ph2):
    start = measure.crossings(time, ph2, rising=True)
    if start.size == 0:
        raise measure.MeasureError("ph2 never rises")
    start = start[-1]
    if measure.crossings(time, ph2, rising=False).max(initial=0.0) > start:
        raise measure.MeasureError("ph2 falls before the end of the record")
    if time[-1] - start < 100e-9:
        raise measure.MeasureError("the amplify phase is too short to give a final value")
    return start


def figures(columns):
    time = columns["time"]
    start = last_amplify_phase(time, columns[PH2])
    vout = columns[VOUT]
    return {
        "error_mv": 1e3 * measure.settling_error(time, vout, start, 20e-9),
        "error10_mv": 1e3 * measure.settling_error(time, vout, start, 10e-9),
        "final_mv": 1e3 * abs(vout[-1]),
    }


def release_figures(columns):
    """Gap from the last plate landing within 1 mV to the start of the output short's release.

    At mid code every plate is driven to vcm. A plate has landed once it sits within 1 mV of the vcm
    pin, so the reference's own recovery from the charge of all the plates is not read as landing.
    The release starts when either gate of the short has moved 20 mV, because the gate edge itself
    kicks the plates through the outputs and Cf.
    """
    time = columns["time"]
    start = last_amplify_phase(time, columns[PH2])
    high = np.max(columns[PH2])
    try:
        release = min(measure.first_crossing(time, columns[SHORT], high - GATE_MOVE, start, rising=False),
                      measure.first_crossing(time, columns[SHORTB], GATE_MOVE, start, rising=True))
    except measure.MeasureError:
        raise measure.MeasureError("the output short is never released in the last amplify phase") from None
    landing = max(measure.landed(time, columns[plate] - columns[VCM], start, release, LANDED) for plate in PLATES)

    before = (time >= start - 1e-9) & (time <= start)
    if not before.any():
        raise measure.MeasureError("no sample in the last nanosecond before ph2")
    kick = np.abs(columns[SUMP] - columns[SUMN])[before].max()
    return {
        "release_gap_ns": 1e9 * (release - landing),
        "release_ns": 1e9 * (release - start),
        "landing_ns": 1e9 * (landing - start),
        "sum_kick_mv": 1e3 * kick,
    }


def all_figures():
    folder = run_folder()
    values = figures(read_record(folder / "settle.dat", [PH2, VOUT]))
    values.update(release_figures(read_record(folder / "settle_edges.dat", EDGES)))
    return values


if __name__ == "__main__":
    sys.exit(report(all_figures))
