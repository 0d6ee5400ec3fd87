import os
import sys

# One core a bench run: the fit's small matrices gain nothing from more threads.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

from . import comp, converter, measure, stagemodel
from .post import report
from .records import RecordError, read_record
from .simulate import BENCHES, MODEL, SimulationError, environment, icarus, ngspice

PH1E, PH2, VIN, VOUT = "v(ph1e)", "v(ph2)", "v(vinp,vinn)", "v(voutp,voutn)"
SUMMING = "v(xstage.sump,xstage.sumn)"
UP = ["v(up1)", "v(up2)", "v(up3)"]
DOWN = ["v(dn1)", "v(dn2)", "v(dn3)"]
STAGE_VECTORS = [PH1E, PH2, VIN, VOUT, SUMMING] + UP + DOWN
COMP_VECTORS = [comp.CLKC, comp.VIN, comp.VREF, comp.Q]

# Cycle 0 of the stage deck only warms the CMFB up. The next FITTED cycles are fitted, and the last
# HELD_OUT cycles are kept out of the fit and judged.
WARM_UP = 1
FITTED = 11
HELD_OUT = 7
PHASE_NS = 20.0
INSTANTS_NS = (5.0, 10.0, 20.0)
SAMPLE_NS = 0.05

# The residue is held at ph2 falling by its own update, so a long record can step coarsely in between.
RECORD_STEP_NS = 0.5

SINE_POINTS = 1024
SINE_CYCLES = 101
SINE_AMPLITUDE = 0.79


# TRANSISTOR RECORDS
def select_bits(columns, names, at):
    high = np.max(columns[PH2])
    return [bool(measure.sample(columns["time"], columns[name], at)[0] > 0.5 * high) for name in names]


def amplify_phases(columns):
    """Every amplify phase after the warm-up: sampled input, DAC level, residue and summing node against
    time (ns)."""
    time = columns["time"]
    rises = measure.crossings(time, columns[PH2], rising=True)
    samples = measure.crossings(time, columns[PH1E], rising=False)
    steps = []
    for rise in rises[WARM_UP:]:
        before = samples[samples < rise]
        if before.size == 0 or rise + PHASE_NS * 1e-9 > time[-1]:
            raise measure.MeasureError("an amplify phase lacks its sampling edge or its end")
        vin = measure.sample(time, columns[VIN], before[-1])[0]
        middle = rise + 0.5 * PHASE_NS * 1e-9
        up, down = select_bits(columns, UP, middle), select_bits(columns, DOWN, middle)
        if any(u and d for u, d in zip(up, down)):
            raise measure.MeasureError("a DAC unit is selected up and down at once")
        t = np.arange(0.0, PHASE_NS + SAMPLE_NS / 2, SAMPLE_NS)
        v = measure.sample(time, columns[VOUT], rise + t * 1e-9)
        summing = measure.sample(time, columns[SUMMING], rise + t * 1e-9)
        steps.append((stagemodel.Step(vin, sum(up) - sum(down), t, v, summing), up, down))
    if len(steps) != FITTED + HELD_OUT:
        raise measure.MeasureError(f"{len(steps)} amplify phases after the warm-up, where the deck has "
                                   f"{FITTED} to fit and {HELD_OUT} to judge")
    return steps


def bits(flags):
    return sum(1 << k for k, flag in enumerate(flags) if flag)


# MODEL RUNS
def model_sources():
    return [MODEL / "arnstage_model.sv", MODEL / "model_tb.sv", MODEL.parent / "rtl" / "encoder.sv"]


def model_steps(folder, parameters, phases):
    """The SV model's residue at each instant of INSTANTS_NS for every amplify phase."""
    lines = [f"{step.vin:.9e} {bits(up)} {bits(down)}" for step, up, down in phases]
    (folder / "model_steps.txt").write_text("\n".join(lines) + "\n")
    output = icarus("model_tb", model_sources(), folder, parameters, ["+steps=model_steps.txt"])
    values = [line.split()[2:] for line in output.splitlines() if line.startswith("step ")]
    if len(values) != len(phases):
        raise SimulationError(f"the model printed {len(values)} steps of {len(phases)}")
    return np.array(values, dtype=float)


def model_record(folder, parameters, inputs, name):
    """Stage code and held residue of the SV model and encoder for every input sample."""
    (folder / f"{name}.txt").write_text("\n".join(f"{value:.9e}" for value in inputs) + "\n")
    output = icarus("model_tb", model_sources(), folder, dict(parameters, STEP=RECORD_STEP_NS),
                    [f"+input={name}.txt"])
    rows = [line.split()[2:] for line in output.splitlines() if line.startswith("sample ")]
    if len(rows) != len(inputs):
        raise SimulationError(f"the model printed {len(rows)} samples of {len(inputs)}")
    rows = np.array(rows, dtype=float)
    return rows[:, 0].astype(int), rows[:, 1]


def sine(points, cycles, amplitude):
    return amplitude * np.sin(2.0 * np.pi * cycles * np.arange(points) / points)


def words(codes, residues):
    return converter.output_code(codes, converter.back_end(residues))


def sv_parameters(fitted, comparator_offset):
    values = fitted.as_dict()
    values.update({f"OFFSET{k}": comparator_offset for k in range(1, 7)})
    return values


# FIGURES
def agreement(measured, modelled):
    """Largest |model - transistors| (mV) at each instant, over every step."""
    return {instant: 1e3 * measure.worst(modelled[:, k] - measured[:, k]) for k, instant in enumerate(INSTANTS_NS)}


def split_agreement(measured, modelled):
    """Agreement over the held-out steps, which the rows judge, and over the fitted steps."""
    if len(measured) != FITTED + HELD_OUT or len(modelled) != len(measured):
        raise measure.MeasureError(f"{len(measured)} measured and {len(modelled)} modelled steps, where the deck "
                                   f"has {FITTED + HELD_OUT}")
    return agreement(measured[FITTED:], modelled[FITTED:]), agreement(measured[:FITTED], modelled[:FITTED])


def figures(fitted, comparator_offset, held_out, own, sndr):
    return {
        "agreement_mv": held_out[20.0],
        "agreement5_mv": held_out[5.0],
        "agreement10_mv": held_out[10.0],
        "fit_agreement_mv": own[20.0],
        "fit_agreement5_mv": own[5.0],
        "fit_agreement10_mv": own[10.0],
        "sndr_db": sndr,
        "gain_error_pct": 100.0 * fitted.GAIN_ERROR,
        "dac_error_pct": 100.0 * fitted.DAC_ERROR,
        "offset_mv": 1e3 * fitted.OFFSET,
        "cubic_mv": 1e3 * fitted.CUBIC,
        "feedback_factor": fitted.FEEDBACK,
        "kick_v_per_v": fitted.KICK,
        "landing_ns": fitted.LANDING,
        "dead_time_ns": fitted.DEAD_TIME,
        "dwell_ns_per_v": fitted.DWELL,
        "short_gain": fitted.SHORT_GAIN,
        "slew_v_per_ns": fitted.SLEW,
        "tau_ns": fitted.TAU,
        "knee_mv": 1e3 * stagemodel.knee(fitted),
        "doublet_pct": 100.0 * fitted.DOUBLET,
        "doublet_tau_ns": fitted.DOUBLET_TAU,
        "doublet_input_pct": 100.0 * fitted.DOUBLET_INPUT,
        "comp_offset_mv": 1e3 * comparator_offset,
    }


def evaluate(folder, stage, comparator):
    """Figures from the two transistor records: fit, model against transistors, and the spectrum."""
    phases = amplify_phases(read_record(stage, STAGE_VECTORS))
    comparator_offset = 1e-3 * comp.figures(read_record(comparator, COMP_VECTORS))["offset_mv"]

    # Fit
    fitted = stagemodel.fit([step for step, _, _ in phases[:FITTED]])
    parameters = sv_parameters(fitted, comparator_offset)

    # Model against transistors
    # The rows judge the held-out steps only. The fitted steps are printed beside them.
    measured = np.array([np.interp(INSTANTS_NS, step.t, step.v) for step, _, _ in phases])
    modelled = model_steps(folder, parameters, phases)
    held_out, own = split_agreement(measured, modelled)
    with open(folder / "model_agreement.txt", "w") as table:
        table.write("set vin level " + " ".join(f"spice{t:g} model{t:g}" for t in INSTANTS_NS) + "\n")
        for k, ((step, _, _), spice, model) in enumerate(zip(phases, measured, modelled)):
            pairs = " ".join(f"{a:.6f} {b:.6f}" for a, b in zip(spice, model))
            kind = "fitted" if k < FITTED else "held"
            table.write(f"{kind} {step.vin:.5f} {step.level:+d} {pairs}\n")

    # Spectrum with an ideal back end
    codes, residues = model_record(folder, parameters, sine(SINE_POINTS, SINE_CYCLES, SINE_AMPLITUDE), "sine")
    sndr = converter.sndr_db(words(codes, residues), SINE_CYCLES)
    return figures(fitted, comparator_offset, held_out, own, sndr)


def figures_of_run():
    paths = environment()
    folder, header, netlist = paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]
    stage = ngspice(BENCHES / "model_stage.sp", folder, header, netlist, "model_stage.dat")
    comparator = ngspice(BENCHES / "model_comp.sp", folder, header, netlist, "model_comp.dat")
    return evaluate(folder, stage, comparator)


def main():
    return report(figures_of_run, (SimulationError, RecordError, measure.MeasureError, stagemodel.FitError,
                                   converter.ConverterError))


if __name__ == "__main__":
    sys.exit(main())
