import sys
from pathlib import Path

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


def read_loop(record):
    """Frequency, loop gain (dB) and unwrapped phase (deg) of a loop.dat, phase in (-360, 0] at unity."""
    path = Path(record)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    with path.open() as stream:
        header = stream.readline().split()
    if header != ["frequency", "tdb", "tph"]:
        raise RecordError(f"{path}: expected frequency, tdb and tph, found {' '.join(header)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: not a loop-gain record")
    frequency, gain, phase = data.T
    phase = np.degrees(np.unwrap(np.radians(phase)))
    below = np.nonzero(gain < 0)[0]
    if len(below) == 0:
        raise RecordError(f"{path}: the loop gain never falls below unity")
    unity = below[0]
    phase -= 360.0 * np.ceil(phase[unity] / 360.0)
    return frequency, gain, phase


def loop_plot(records, picture):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    for corner, record in records:
        frequency, gain, phase = read_loop(record)
        top.semilogx(frequency, gain, label=corner)
        bottom.semilogx(frequency, phase, label=corner)
    top.axhline(0, color="0.6", linewidth=0.8)
    bottom.axhline(-180, color="0.6", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(loc="lower left")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def settling_plot(runs, picture):
    """The 0.8 V step of each corner's model run: transistors, the fitted model, and the SV model's values."""
    from . import model, stagemodel

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for index, (corner, folder) in enumerate(runs):
        folder = Path(folder)
        phases = model.amplify_phases(read_record(folder / "model_stage.dat", model.STAGE_VECTORS))
        steps = [step for step, _, _ in phases[:model.FITTED]]
        fitted = stagemodel.fit(steps)
        step = max(steps, key=lambda s: (s.level == 0, s.vin))
        final = stagemodel.target(step.vin, step.level, fitted)
        colour = f"C{index}"
        axis.semilogy(step.t, 1e3 * np.abs(step.v - final), color=colour, label=f"{corner} transistors")
        modelled = stagemodel.waveform(step.vin, step.level, step.t, fitted)
        axis.semilogy(step.t, 1e3 * np.abs(modelled - final), "--", color=colour, linewidth=0.9)
        table = np.loadtxt(folder / "model_agreement.txt", skiprows=1, usecols=range(1, 9), ndmin=2)
        row = table[np.argmin(np.abs(table[:, 0] - step.vin) + 10 * np.abs(table[:, 1] - step.level))]
        instants = np.array(model.INSTANTS_NS)
        axis.semilogy(instants, 1e3 * np.abs(row[3::2] - final), "o", color=colour, markersize=4)
    axis.plot([], [], "--", color="0.4", linewidth=0.9, label="model, Python form")
    axis.plot([], [], "o", color="0.4", markersize=4, label="model in Icarus")
    axis.set_xlabel("time after ph2 rises (ns)")
    axis.set_ylabel("|residue − fitted final value| (mV)")
    axis.set_ylim(1e-3, 1e3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    try:
        if sys.argv[1] == "--loop":
            loop_plot([argument.split("=", 1) for argument in sys.argv[3:]], sys.argv[2])
        elif sys.argv[1] == "--settling":
            settling_plot([argument.split("=", 1) for argument in sys.argv[3:]], sys.argv[2])
        else:
            residue_plot(sys.argv[1], sys.argv[2])
    except (RecordError, measure.MeasureError, IndexError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
