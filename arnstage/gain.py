import sys

from . import measure
from .post import run

PH1E, PH2, VIN, VOUT = "v(ph1e)", "v(ph2)", "v(vinp,vinn)", "v(voutp,voutn)"


def figures(columns):
    time = columns["time"]
    pairs = measure.cycles(time, columns[PH1E], columns[PH2])[1:]
    vin = measure.sample(time, columns[VIN], pairs[:, 0])
    vout = measure.sample(time, columns[VOUT], pairs[:, 1])
    return {"error_pct": measure.gain_error_pct(vin, vout), "cycles": len(pairs)}


if __name__ == "__main__":
    sys.exit(run("gain.dat", [PH1E, PH2, VIN, VOUT], figures))
