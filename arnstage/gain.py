import sys

from . import measure
from .post import run

PH1E, PH2, VIN, VOUT = "v(ph1e)", "v(ph2)", "v(vinp,vinn)", "v(voutp,voutn)"

# The residue is read half a nanosecond before ph2 falls, ahead of the kick of the next stage's
# switches, which a coarse time step smears into the sample.
LEAD = 0.5e-9


def figures(columns):
    time = columns["time"]
    pairs = measure.cycles(time, columns[PH1E], columns[PH2])[1:]
    vin = measure.sample(time, columns[VIN], pairs[:, 0])
    vout = measure.sample(time, columns[VOUT], pairs[:, 1] - LEAD)
    return {"error_pct": measure.gain_error_pct(vin, vout), "cycles": len(pairs)}


if __name__ == "__main__":
    sys.exit(run("gain.dat", [PH1E, PH2, VIN, VOUT], figures))
