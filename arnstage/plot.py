import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, ramp
from .records import RecordError, read_record


def residue_plot(record, picture):
    columns = read_record(record, ramp.VECTORS)
    vin, code, vout = ramp.transfer(columns)
    errors = measure.residue_errors(vin, code, vout)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    line = np.linspace(vin.min(), vin.max(), 2000)
    ideal = 4.0 * line - (measure.ideal_code(line) - 3) * measure.VREF
    top.plot(line, ideal, color="0.7", linewidth=1, label="ideal thresholds")
    top.plot(vin, vout, ".", markersize=4, label="transistors")
    top.set_ylabel("residue (V)")
    top.legend(loc="upper left")
    top.grid(True, linewidth=0.3)
    bottom.plot(vin, 1e3 * errors, ".", markersize=4)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error, own code (mV)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    try:
        residue_plot(sys.argv[1], sys.argv[2])
    except (RecordError, measure.MeasureError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
