import os
import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from arnstage import linearity, model, stagemodel
from arnstage.records import RecordError, read_record
from arnstage.simulate import SimulationError, icarus, ngspice

from conftest import CASES, ROOT, pulse, write_record

# Input and DAC level of each cycle of benches/model_stage.sp after the warm-up, fitted ones first
CYCLES = [(-0.1, 0), (0.2, 0), (0.65, 3), (-0.55, -3), (0.45, 2), (-0.35, -2), (-0.3, -1),
          (0.58, 2), (-0.58, -2), (0.42, 3), (-0.42, -3),
          (0.78, 3), (-0.78, -3), (0.22, 2), (-0.38, -1), (0.02, 1), (-0.18, 0), (0.52, 3)]
FITTED = CYCLES[:model.FITTED]

KNOWN = stagemodel.Parameters(GAIN_ERROR=0.0012, DAC_ERROR=0.0006, OFFSET=-0.4e-3, CUBIC=-0.6e-3, FEEDBACK=0.17,
                              KICK=0.3, LANDING=0.4, DEAD_TIME=0.6, DWELL=0.3, SHORT_GAIN=0.1, SLEW=0.55,
                              TAU=1.4, DOUBLET=0.2, DOUBLET_TAU=0.7, DOUBLET_INPUT=0.005)
SAMPLES = np.arange(0.0, 20.0 + 0.025, 0.05)


def summing_of(vin, level, t, output, p, edge=0.02):
    """The model's summing node with the plates landing over a short edge, as a transistor record has it."""
    before = p.KICK * vin + p.FEEDBACK * output
    after = -p.FEEDBACK * (stagemodel.target(vin, level, p) - output)
    share = 0.5 * (1.0 + np.tanh((t - p.LANDING) / edge))
    return before + share * (after - before)


def steps_of(p, cycles=FITTED):
    steps = []
    for vin, level in cycles:
        v = stagemodel.waveform(vin, level, SAMPLES, p)
        steps.append(stagemodel.Step(vin, level, SAMPLES, v, summing_of(vin, level, SAMPLES, v, p)))
    return steps


def without_doublet(p=KNOWN):
    return replace(p, DOUBLET=0.0, DOUBLET_INPUT=0.0)


# EQUATIONS
def test_small_step_settles_exponentially():
    t = np.array([1.4, 2.8, 7.0])
    step = 1e-4
    assert stagemodel.response(step, 0.0, t, without_doublet()) == pytest.approx(
        step * (1.0 - np.exp(-t / 1.4)), rel=1e-6)


@pytest.mark.parametrize("step", [0.8, -0.8])
def test_large_step_slews_at_slew_rate(step):
    early = stagemodel.response(step, 0.0, np.array([0.01, 0.02]), without_doublet())
    slope = (early[1] - early[0]) / 0.01
    assert slope == pytest.approx(np.sign(step) * 0.55 * np.tanh(0.8 / (0.55 * 1.4)), rel=2e-2)
    assert stagemodel.response(step, 0.0, np.array([40.0]), without_doublet())[0] == pytest.approx(step, abs=1e-9)


def test_knee_is_the_summing_node_error_of_the_slope_change():
    assert stagemodel.knee(KNOWN) == pytest.approx(0.17 * 0.55 * 1.4)


def test_target_signs():
    p = stagemodel.Parameters(GAIN_ERROR=0.001, DAC_ERROR=0.002, OFFSET=1e-3)
    assert stagemodel.target(0.65, 3, p) == pytest.approx(4 * 0.999 * (0.65 - 3 * 0.8 * 0.998 / 4) + 1e-3)
    assert stagemodel.target(-0.65, -3, p) == pytest.approx(-4 * 0.999 * (0.65 - 3 * 0.8 * 0.998 / 4) + 1e-3)


@pytest.mark.parametrize("vin", [0.8, -0.4])
def test_cubic_term_is_odd_and_full_at_vref(vin):
    p = stagemodel.Parameters(CUBIC=-0.6e-3)
    assert stagemodel.target(vin, 0, p) - 4 * vin == pytest.approx(-0.6e-3 * (vin / 0.8) ** 3, abs=1e-12)


def test_short_holds_the_output_on_the_summing_node_until_the_release():
    # Released at DEAD_TIME + DWELL vin = 0.66 ns
    held = stagemodel.waveform(0.2, 0, np.array([0.0, 0.65]), KNOWN)
    assert held == pytest.approx([-0.1 * 0.3 * 0.2, 0.1 * 0.17 * stagemodel.target(0.2, 0, KNOWN)], rel=1e-9)
    assert stagemodel.waveform(0.2, 0, np.array([0.75]), KNOWN)[0] > held[1] + 1e-3


def test_short_opened_before_the_landing_moves_the_wrong_way():
    p = replace(without_doublet(), DEAD_TIME=0.2, LANDING=0.5, DWELL=0.0, SHORT_GAIN=0.0)
    early = stagemodel.waveform(0.5, 0, np.array([0.5]), p)[0]
    assert early == pytest.approx(float(stagemodel.slewed(-0.3 * 0.5 / 0.17, 0.3, p)), rel=1e-9)
    assert early < 0.0
    assert stagemodel.waveform(0.5, 0, np.array([40.0]), p)[0] == pytest.approx(stagemodel.target(0.5, 0, p),
                                                                                abs=1e-6)


# SUMMING NODE AND LATE TAIL
@pytest.mark.parametrize("tau", [1.4, 2.8])
def test_tail_returns_the_time_constant(tau):
    steps = steps_of(without_doublet(replace(KNOWN, TAU=tau)))
    found, settled = stagemodel.late_tail(steps)
    assert found == pytest.approx(tau, rel=1e-3)
    assert settled == pytest.approx([stagemodel.target(s.vin, s.level, KNOWN) for s in steps], abs=2e-6)


def test_tail_of_small_steps_fails():
    p = without_doublet()
    steps = [stagemodel.Step(vin, 0, SAMPLES, stagemodel.waveform(vin, 0, SAMPLES, p), SAMPLES * 0.0)
             for vin in (0.001, -0.002, 0.003)]
    with pytest.raises(stagemodel.FitError):
        stagemodel.late_tail(steps)


@pytest.mark.parametrize("landing", [0.4, 0.8])
def test_summing_node_gives_landing_feedback_and_kick(landing):
    p = replace(KNOWN, LANDING=landing, DEAD_TIME=landing + 0.2, SHORT_GAIN=0.0)
    steps = steps_of(p)
    found = stagemodel.landing_instant(steps)
    assert found == pytest.approx(landing, abs=0.01)
    feedback, kick = stagemodel.summing_node(steps, found)
    assert feedback == pytest.approx(0.17, rel=1e-2)
    assert kick == pytest.approx(0.3, rel=1e-2)


def test_summing_node_of_the_wrong_sign_fails():
    steps = steps_of(KNOWN)
    for s in steps:
        s.summing[:] = -s.summing
    with pytest.raises(stagemodel.FitError):
        stagemodel.summing_node(steps, stagemodel.landing_instant(steps))


# FIT
def test_fit_returns_known_parameters():
    fitted = stagemodel.fit(steps_of(KNOWN))
    # The fast doublet is still 0.7 % of the tail where the time constant is read, so TAU comes out
    # about 1 % short and the settled values follow.
    assert fitted.TAU == pytest.approx(1.4, rel=2e-2)
    assert fitted.SLEW == pytest.approx(0.55, rel=2e-2)
    assert fitted.DEAD_TIME == pytest.approx(0.6, abs=0.01)
    assert fitted.DWELL == pytest.approx(0.3, abs=0.02)
    assert fitted.DOUBLET_TAU == pytest.approx(0.7, rel=0.2)
    assert fitted.GAIN_ERROR == pytest.approx(0.0012, abs=3e-5)
    assert fitted.DAC_ERROR == pytest.approx(0.0006, abs=3e-5)
    assert fitted.OFFSET == pytest.approx(-0.4e-3, abs=3e-5)
    assert fitted.CUBIC == pytest.approx(-0.6e-3, abs=5e-5)
    for vin, level in FITTED:
        assert stagemodel.waveform(vin, level, stagemodel.INSTANTS, fitted) == pytest.approx(
            stagemodel.waveform(vin, level, stagemodel.INSTANTS, KNOWN), abs=5e-5)


@pytest.mark.parametrize("tau", [0.7, 1.4])
def test_fit_tells_time_constants_a_factor_of_two_apart(tau):
    assert stagemodel.fit(steps_of(replace(KNOWN, TAU=tau))).TAU == pytest.approx(tau, rel=2e-2)


@pytest.mark.parametrize("slew", [0.55, 1.1])
def test_fit_tells_slew_rates_a_factor_of_two_apart(slew):
    assert stagemodel.fit(steps_of(replace(KNOWN, SLEW=slew))).SLEW == pytest.approx(slew, rel=2e-2)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fit_keeps_signs(sign):
    p = replace(KNOWN, GAIN_ERROR=sign * 0.001, DAC_ERROR=-sign * 0.0006, OFFSET=sign * 0.5e-3, CUBIC=sign * 0.8e-3)
    fitted = stagemodel.fit(steps_of(p))
    assert fitted.GAIN_ERROR == pytest.approx(sign * 0.001, abs=3e-5)
    assert fitted.DAC_ERROR == pytest.approx(-sign * 0.0006, abs=3e-5)
    assert fitted.OFFSET == pytest.approx(sign * 0.5e-3, abs=3e-5)
    assert fitted.CUBIC == pytest.approx(sign * 0.8e-3, abs=5e-5)


def test_fit_that_ends_on_a_bound_fails():
    # The short opens 3.5 ns into the phase at every input, past the range of the dead time.
    with pytest.raises(stagemodel.FitError, match="DEAD_TIME"):
        stagemodel.fit(steps_of(replace(KNOWN, DEAD_TIME=3.5, DWELL=0.0)))


@pytest.mark.parametrize("value, ended", [(1.0, ["DOUBLET"]), (-0.99999, ["DOUBLET"]), (0.99, []), (-0.99, [])])
def test_parameter_on_either_bound_is_found(value, ended):
    lower, upper = stagemodel.bounds_of()
    assert stagemodel.on_bounds(replace(KNOWN, DOUBLET=value), lower, upper) == ended


def test_fit_needs_several_dac_levels():
    with pytest.raises(stagemodel.FitError):
        stagemodel.fit(steps_of(KNOWN, [(-0.1, 0), (0.2, 0), (0.025, 0), (-0.2, 0)]))


@pytest.mark.parametrize("vector", ["v", "summing"])
def test_fit_refuses_non_finite_samples(vector):
    steps = steps_of(KNOWN)
    getattr(steps[3], vector)[40] = np.nan
    with pytest.raises(stagemodel.FitError):
        stagemodel.fit(steps)


# FIGURES
def test_agreement_is_the_worst_magnitude_in_both_orders():
    measured = np.zeros((3, 3))
    modelled = np.array([[1e-3, -4e-4, 1e-5], [-3e-3, 2e-4, -2e-5], [2e-3, 1e-4, 3e-6]])
    forward = model.agreement(measured, modelled)
    backward = model.agreement(measured[::-1], modelled[::-1])
    assert forward == backward
    assert forward == pytest.approx({5.0: 3.0, 10.0: 0.4, 20.0: 0.02})


@pytest.mark.parametrize("row, judged", [(model.FITTED, "held_out"), (model.FITTED - 1, "fitted")])
def test_rows_judge_the_held_out_steps_only(row, judged):
    measured = np.zeros((len(CYCLES), 3))
    modelled = np.full((len(CYCLES), 3), 1e-6)
    modelled[row] = [4e-3, -2e-3, 1e-3]
    held_out, fitted = model.split_agreement(measured, modelled)
    large = {5.0: 4.0, 10.0: 2.0, 20.0: 1.0}
    small = {5.0: 1e-3, 10.0: 1e-3, 20.0: 1e-3}
    assert held_out == pytest.approx(large if judged == "held_out" else small)
    assert fitted == pytest.approx(large if judged == "fitted" else small)


def test_agreement_of_a_short_table_fails():
    with pytest.raises(model.measure.MeasureError):
        model.split_agreement(np.zeros((model.FITTED, 3)), np.zeros((model.FITTED, 3)))


# SV MODEL
def test_sv_model_computes_the_python_equations(tmp_path):
    phases = [(stagemodel.Step(vin, level, np.zeros(1), np.zeros(1), np.zeros(1)),
               [level >= k for k in (1, 2, 3)], [level <= -k for k in (1, 2, 3)]) for vin, level in CYCLES]
    # The fit returns numpy scalars, whose repr iverilog's -P would not read as numbers
    as_numpy = replace(KNOWN, GAIN_ERROR=np.float64(KNOWN.GAIN_ERROR), FEEDBACK=np.float64(KNOWN.FEEDBACK))
    modelled = model.model_steps(tmp_path, as_numpy.as_dict(), phases)
    expected = np.array([stagemodel.waveform(vin, level, np.array(model.INSTANTS_NS), KNOWN)
                         for vin, level in CYCLES])
    assert modelled == pytest.approx(expected, abs=1e-7)


def test_sv_model_without_its_input_fails(tmp_path):
    with pytest.raises(model.SimulationError):
        icarus("model_tb", model.model_sources(), tmp_path, {}, ["+steps=missing.txt"])


# RECORDS
def stage_record(path, p=KNOWN):
    """Whole-stage record of the deck's cycles with the model's own residue and the standard phases."""
    time = np.arange(0.0, 50e-9 * (len(CYCLES) + 1), 20e-12)
    cycle = np.minimum((time // 50e-9).astype(int), len(CYCLES))
    levels = np.array([0] + [level for _, level in CYCLES])[cycle]
    vin = np.array([0.0] + [value for value, _ in CYCLES])[cycle]
    since = (np.mod(time, 50e-9) - 25.5e-9) * 1e9
    vout = np.zeros_like(time)
    for k, (value, level) in enumerate(CYCLES, start=1):
        here = cycle == k
        vout[here] = stagemodel.waveform(value, level, since[here], p)
    vout[since > 22.0] = 0.0
    summing = np.zeros_like(time)
    for k, (value, level) in enumerate(CYCLES, start=1):
        here = cycle == k
        summing[here] = summing_of(value, level, since[here], vout[here], p)
    columns = {"time": time, "v(ph1e)": pulse(time, 0.0, 22e-9, 50e-9), "v(ph2)": pulse(time, 25.5e-9, 45.5e-9, 50e-9),
               "v(vinp,vinn)": vin, "v(voutp,voutn)": vout, "v(xstage.sump,xstage.sumn)": summing}
    for k in (1, 2, 3):
        columns[f"v(up{k})"] = np.where(levels >= k, 1.8, 0.0)
    for k in (1, 2, 3):
        columns[f"v(dn{k})"] = np.where(levels <= -k, 1.8, 0.0)
    write_record(path, columns)


def test_amplify_phases_read_inputs_levels_and_residues(tmp_path):
    stage_record(tmp_path / "model_stage.dat")
    phases = model.amplify_phases(read_record(tmp_path / "model_stage.dat", model.STAGE_VECTORS))
    assert [(round(step.vin, 6), step.level) for step, _, _ in phases] == CYCLES
    for (step, _, _), (vin, level) in zip(phases, CYCLES):
        assert np.interp(10.0, step.t, step.v) == pytest.approx(
            stagemodel.waveform(vin, level, np.array([10.0]), KNOWN)[0], abs=2e-4)


def test_stage_record_without_its_last_cycle_fails(tmp_path):
    stage_record(tmp_path / "model_stage.dat")
    columns = read_record(tmp_path / "model_stage.dat", model.STAGE_VECTORS)
    keep = columns["time"] < 50e-9 * len(CYCLES)
    with pytest.raises(model.measure.MeasureError):
        model.amplify_phases({name: values[keep] for name, values in columns.items()})


def test_a_unit_selected_both_ways_fails(tmp_path):
    stage_record(tmp_path / "model_stage.dat")
    columns = read_record(tmp_path / "model_stage.dat", model.STAGE_VECTORS)
    columns["v(dn1)"] = columns["v(up1)"].copy()
    with pytest.raises(model.measure.MeasureError):
        model.amplify_phases(columns)


def test_garbled_stage_record_fails(tmp_path):
    shutil.copy(CASES / "garbled_model_stage.dat", tmp_path / "model_stage.dat")
    with pytest.raises(RecordError):
        read_record(tmp_path / "model_stage.dat", model.STAGE_VECTORS)


def test_missing_comparator_record_fails(tmp_path):
    stage_record(tmp_path / "model_stage.dat")
    with pytest.raises(RecordError):
        model.evaluate(tmp_path, tmp_path / "model_stage.dat", tmp_path / "model_comp.dat")


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "arnstage.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


# LINEARITY INPUTS
PRINTED = ("model tt: agreement_mv=0.1068, agreement5_mv=3.729, agreement10_mv=0.4789, fit_agreement_mv=0.1, "
           "fit_agreement5_mv=4.2, fit_agreement10_mv=0.98, sndr_db=61.56, "
           "gain_error_pct=0.12, dac_error_pct=0.06, offset_mv=-0.4, cubic_mv=-0.6, feedback_factor=0.17, "
           "kick_v_per_v=0.3, landing_ns=0.4, dead_time_ns=0.6, dwell_ns_per_v=0.3, short_gain=0.1, "
           "slew_v_per_ns=0.55, tau_ns=1.4, knee_mv=130.9, "
           "doublet_pct=20, doublet_tau_ns=0.7, doublet_input_pct=0.5, comp_offset_mv=-2.749")


def test_parameters_from_printed_figures():
    figures = linearity.printed_figures({"corner": "tt", "output": "== run\n" + PRINTED + "\nrow ...\n"})
    parameters = linearity.fitted(figures)
    expected = model.sv_parameters(KNOWN, -2.749e-3)
    assert parameters == pytest.approx(expected, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("status, rows, missed", [
    (0, "row model_agreement, met on the schematic: 0.1 mV (at most 0.5) at tt\n", []),
    (1, "row model_agreement_5ns, missed on the schematic: 22.8 mV (at most 5) at tt\n"
        "row model_agreement, met on the schematic: 0.1 mV (at most 0.5) at tt\n", ["model_agreement_5ns"]),
])
def test_missed_rows_are_listed(status, rows, missed):
    assert linearity.missed_rows({"exit": status, "output": PRINTED + "\n" + rows}) == missed


@pytest.mark.parametrize("status, rows", [(1, "row model_agreement, met on the schematic\n"), (2, "")])
def test_failed_bench_run_fails(status, rows):
    with pytest.raises(linearity.LinearityError):
        linearity.missed_rows({"exit": status, "output": PRINTED + "\n" + rows})


def test_figures_of_another_corner_are_not_taken():
    with pytest.raises(linearity.LinearityError):
        linearity.printed_figures({"corner": "ss_hot", "output": PRINTED})


@pytest.mark.parametrize("broken", [PRINTED.replace("tau_ns=1.4, ", ""), PRINTED.replace("1.4", "nan?"),
                                    PRINTED.replace("1.4", "nan")])
def test_missing_or_garbled_parameter_fails(broken):
    with pytest.raises(linearity.LinearityError):
        linearity.fitted(linearity.printed_figures({"corner": "tt", "output": broken}))


# SIMULATION
def tiny_deck(folder, body):
    deck = folder / "benches" / "tiny.sp"
    deck.parent.mkdir()
    (folder / "benches" / "lib.inc").write_text("vsource a 0 1\n")
    deck.write_text("tiny\n.include lib.inc\n" + body + "\n.end\n")
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    run = folder / "run"
    run.mkdir()
    return deck, run


def test_deck_runs_with_header_cells_and_its_own_includes(tmp_path):
    deck, run = tiny_deck(tmp_path, "rload a 0 1k\n.control\ntran 1n 10n\nset wr_singlescale\n"
                                    "set wr_vecnames\nwrdata tiny.dat v(a)\n.endc")
    record = ngspice(deck, run, tmp_path / "header.spice", tmp_path / "cells.spice", "tiny.dat")
    assert read_record(record, ["v(a)"])["v(a)"] == pytest.approx(1.0)
    lines = (run / "tiny.sp").read_text().splitlines()
    assert lines[1:4] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                          f".include {tmp_path / 'benches' / 'lib.inc'}"]


def test_failed_simulation_fails(tmp_path):
    deck, run = tiny_deck(tmp_path, "xmissing a 0 no_such_cell\n.control\ntran 1n 10n\n"
                                    "wrdata tiny.dat v(a)\n.endc")
    with pytest.raises(SimulationError):
        ngspice(deck, run, tmp_path / "header.spice", tmp_path / "cells.spice", "tiny.dat")


def test_deck_that_writes_no_record_fails(tmp_path):
    deck, run = tiny_deck(tmp_path, "rload a 0 1k\n.control\ntran 1n 10n\n.endc")
    with pytest.raises(SimulationError):
        ngspice(deck, run, tmp_path / "header.spice", tmp_path / "cells.spice", "tiny.dat")


def test_missing_include_fails(tmp_path):
    deck, run = tiny_deck(tmp_path, ".include nowhere.inc")
    with pytest.raises(SimulationError):
        ngspice(deck, run, tmp_path / "header.spice", tmp_path / "cells.spice", "tiny.dat")


def test_select_change_inside_ph2_restarts_from_the_present_output(tmp_path):
    change = 10.005
    output = icarus("model_restart_tb", [model.MODEL / "arnstage_model.sv", CASES / "model_restart_tb.sv"],
                    tmp_path, {"CHANGE": change})
    values = dict(line.split() for line in output.splitlines() if line.split()[0] in ("restart", "held"))
    p = replace(KNOWN, GAIN_ERROR=0.0, DAC_ERROR=0.0, OFFSET=0.0, CUBIC=0.0)
    origin = stagemodel.waveform(0.1, 1, np.array([change]), p)[0]
    expected = origin + stagemodel.response(0.4 - origin, 0.8, np.array([20.0 - change]), p)[0]
    assert float(values["restart"]) == pytest.approx(origin, abs=1e-7)
    assert float(values["held"]) == pytest.approx(expected, abs=1e-7)
    assert abs(expected - stagemodel.waveform(0.1, 1, np.array([20.0]), p)[0]) > 0.5
