import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from arnstage import measure, ramp
from conftest import CASES, ROOT, post, pulse, write_record


# SETTLE
START = 125.5e-9


def settle_record(folder, step=0.8, tau=4e-9):
    time = np.arange(0.0, 250e-9, 10e-12)
    ph2 = np.where(time > START, 1.8, 0.0)
    vout = np.where(time > START, step * (1.0 - np.exp(-(time - START) / tau)), 0.0)
    write_record(folder / "settle.dat", {"time": time, "v(ph2)": ph2, "v(voutp,voutn)": vout})


def edges_record(folder, release=0.5e-9, slow_plate="bottomp1", plate_tau=50e-12, kick=0.05):
    """Plates from 0.7 V to vcm, which droops by 5 mV and recovers slowly; the slow plate at twice the time
    constant. Landing within 1 mV of vcm takes tau ln 100."""
    time = np.arange(0.0, 250e-9, 5e-12)
    after = np.clip(time - START, 0.0, None)
    columns = {"time": time, "v(ph2)": np.where(time > START, 1.8, 0.0)}
    columns["v(vcm)"] = np.where(time > START, 0.8 - 5e-3 * np.exp(-after / 2e-9), 0.8)
    columns["v(xstage.short)"] = np.where(time > START + release, 0.0, 1.8)
    columns["v(xstage.shortb)"] = np.where(time > START + release + 20e-12, 1.8, 0.0)
    columns["v(xstage.sump)"] = np.where(time < START, 1.0 + kick / 2, 1.0)
    columns["v(xstage.sumn)"] = np.where(time < START, 1.0 - kick / 2, 1.0)
    for side in "pn":
        for unit in range(1, 5):
            name = f"bottom{side}{unit}"
            tau = 2 * plate_tau if name == slow_plate else plate_tau
            columns[f"v(xstage.xmdac.{name})"] = np.where(time > START, columns["v(vcm)"] - 0.1 * np.exp(-after / tau), 0.7)
    write_record(folder / "settle_edges.dat", columns)


@pytest.mark.parametrize("step", [0.8, -0.8])
def test_settle_prints_both_instants(tmp_path, step):
    settle_record(tmp_path, step=step)
    edges_record(tmp_path)
    code, figures, _ = post("settle", tmp_path)
    assert code == 0
    assert figures["error_mv"] == pytest.approx(800 * np.exp(-5.0), rel=2e-3)
    assert figures["error10_mv"] == pytest.approx(800 * np.exp(-2.5), rel=2e-3)


@pytest.mark.parametrize("slow_plate", ["bottomp1", "bottomn4"])
def test_release_gap_from_the_slowest_plate(tmp_path, slow_plate):
    settle_record(tmp_path)
    edges_record(tmp_path, slow_plate=slow_plate)
    code, figures, _ = post("settle", tmp_path)
    assert code == 0
    landing = 2 * 50e-12 * np.log(100.0)
    assert figures["landing_ns"] == pytest.approx(1e9 * landing, abs=0.005)
    assert figures["release_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["release_gap_ns"] == pytest.approx(1e9 * (0.5e-9 - landing), abs=0.01)


def test_release_before_landing_reads_negative(tmp_path):
    settle_record(tmp_path)
    edges_record(tmp_path, release=0.1e-9)
    code, figures, _ = post("settle", tmp_path)
    assert code == 0
    assert figures["release_gap_ns"] == pytest.approx(0.1 - 1e9 * 2 * 50e-12 * np.log(100.0), abs=0.01)


@pytest.mark.parametrize("kick", [0.05, -0.05])
def test_summing_node_kick_is_a_magnitude(tmp_path, kick):
    settle_record(tmp_path)
    edges_record(tmp_path, kick=kick)
    code, figures, _ = post("settle", tmp_path)
    assert code == 0
    assert figures["sum_kick_mv"] == pytest.approx(50.0, rel=1e-6)


def test_settle_without_record_fails(tmp_path):
    code, figures, message = post("settle", tmp_path)
    assert code != 0 and not figures
    assert "no such record" in message


def test_settle_without_edges_fails(tmp_path):
    settle_record(tmp_path)
    code, figures, message = post("settle", tmp_path)
    assert code != 0 and not figures
    assert "settle_edges.dat" in message


@pytest.mark.parametrize("case", ["garbled_settle.dat", "short_row_settle.dat", "wrong_vector_settle.dat"])
def test_settle_with_broken_record_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "settle.dat")
    code, figures, message = post("settle", tmp_path)
    assert code != 0 and not figures
    assert "settle.dat" in message


@pytest.mark.parametrize("case", ["garbled_settle.dat", "short_row_settle.dat", "wrong_vector_settle.dat"])
def test_settle_with_broken_edges_fails(tmp_path, case):
    settle_record(tmp_path)
    shutil.copy(CASES / case, tmp_path / "settle_edges.dat")
    code, figures, message = post("settle", tmp_path)
    assert code != 0 and not figures
    assert "settle_edges.dat" in message


def test_settle_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "arnstage.settle"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# GAIN
def test_gain_from_cycles(tmp_path):
    time = np.arange(0.0, 200e-9, 10e-12)
    vin = np.where(time < 97e-9, 0.02, np.where(time < 147e-9, 0.05, 0.08))
    vout = 3.99 * (vin - 0.0) + 0.001
    write_record(tmp_path / "gain.dat", {
        "time": time,
        "v(ph1e)": pulse(time, 0.0, 22e-9, 50e-9),
        "v(ph2)": pulse(time, 25.5e-9, 45.5e-9, 50e-9),
        "v(vinp,vinn)": vin,
        "v(voutp,voutn)": vout,
    })
    code, figures, _ = post("gain", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0.25, rel=1e-3)
    assert figures["cycles"] == 3


# COMPARATOR
@pytest.mark.parametrize("offset", [0.015, -0.015])
def test_comparator_offset_is_signed(tmp_path, offset):
    period, steps = 50e-9, 80
    time = np.arange(0.0, steps * period, 20e-12)
    cycle = np.floor(time / period)
    vin = 0.46 + 0.001 * cycle
    clkc = pulse(time, 22e-9, 50e-9 - 1e-12, period)
    # Decision of each cycle from its clock edge at 22 ns on.
    decided = np.floor((time - 22.5e-9) / period)
    q = np.where(0.46 + 0.001 * decided > 0.5 + offset, 1.8, 0.0)
    write_record(tmp_path / "comp.dat", {
        "time": time, "v(clkc)": clkc, "v(inp,inn)": vin, "v(refp,refn)": np.full_like(time, 0.5), "v(q)": q,
    })
    code, figures, message = post("comp", tmp_path)
    assert code == 0, message
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.6)


# RAMP
def test_ramp_uses_the_registered_code(tmp_path):
    period, count = 50e-9, 12
    time = np.arange(0.0, count * period, 20e-12)
    cycle = np.floor(time / period)
    vin = -0.75 + 1.5 * cycle / (count - 1)
    # One cycle decides against the ideal thresholds within the redundancy.
    code = np.sum(vin[:, None] > np.array([-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]), axis=1)
    code = np.where(cycle == 6, code + 1, code)
    vout = 4.0 * vin - (code - 3) * 0.8
    vout = np.where(cycle == 9, vout - 0.002, vout)
    high = 1.8
    columns = {
        "time": time,
        "v(ph1e)": pulse(time, 0.0, 22e-9, period),
        "v(ph2)": pulse(time, 25.5e-9, 45.5e-9, period),
        "v(xstage.xdrivers.ph2late)": pulse(time, 25.8e-9, 45.8e-9, period),
        "v(vinp,vinn)": vin,
        "v(voutp,voutn)": vout,
        "v(xnext.holdp,xnext.holdn)": vout - 1e-3 - np.where(cycle == 4, 0.5e-3, 0.0),
    }
    for bit, name in zip((4, 2, 1), ("v(code2)", "v(code1)", "v(code0)")):
        columns[name] = high * ((code & bit) > 0)
    select = pulse(time, 24.2e-9, 49e-9, period)
    for name in ("v(up1)", "v(up2)", "v(up3)", "v(dn1)", "v(dn2)", "v(dn3)"):
        columns[name] = select
    write_record(tmp_path / "ramp.dat", columns)
    code, figures, message = post("ramp", tmp_path)
    assert code == 0, message
    assert figures["residue_error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["code_misses"] == 0
    assert figures["select_margin_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["residue_peak_mv"] <= 800.0 + 1e-6
    assert figures["hold_injection_mv"] == pytest.approx(-1.0 - 0.5 / 12, abs=1e-4)
    assert figures["hold_error_mv"] == pytest.approx(0.5 - 0.5 / 12, abs=1e-4)


def hold_columns(kicks, period=50e-9):
    """Residue steps each cycle; the held value is off by KICKS[k] in cycle k, 1 mV of injection beside."""
    count = len(kicks)
    time = np.arange(0.0, count * period, 20e-12)
    cycle = np.floor(time / period).astype(int)
    vout = 0.1 * cycle
    return {
        "time": time,
        "v(ph1e)": pulse(time, 0.0, 22e-9, period),
        "v(ph2)": pulse(time, 25.5e-9, 45.5e-9, period),
        "v(voutp,voutn)": vout,
        "v(xnext.holdp,xnext.holdn)": vout + 1e-3 + np.asarray(kicks)[cycle],
    }


@pytest.mark.parametrize("kicks", [(0.0, 0.6e-3, 0.0, -0.3e-3), (0.0, -0.3e-3, 0.0, 0.6e-3)])
def test_hold_error_is_the_worst_in_either_order(kicks):
    error, injection = ramp.hold_error(hold_columns(kicks))
    assert injection == pytest.approx(1e-3 + 0.075e-3, abs=1e-7)
    assert error == pytest.approx(0.6e-3 - 0.075e-3, abs=1e-7)


def select_columns(changes, period=50e-9, count=4):
    """ph2late and one select line that changes at CHANGES[k] in cycle k (times in the cycle)."""
    time = np.arange(0.0, count * period, 10e-12)
    select = np.zeros_like(time)
    for cycle, change in enumerate(changes):
        level = 1.8 * (cycle % 2 == 0)
        select = np.where(time >= cycle * period + change, level, select)
    columns = {"time": time, "v(xstage.xdrivers.ph2late)": pulse(time, 25.8e-9, 45.8e-9, period)}
    for name in ("v(up1)", "v(up2)", "v(up3)", "v(dn1)", "v(dn2)", "v(dn3)"):
        columns[name] = select if name == "v(up2)" else np.zeros_like(time)
    return columns


@pytest.mark.parametrize("changes", [(24.2e-9, 25.0e-9, 24.2e-9), (25.0e-9, 24.2e-9, 24.2e-9)])
def test_select_margin_is_the_least_in_either_order(changes):
    assert ramp.select_margin(select_columns(changes)) == pytest.approx(0.8e-9, abs=0.02e-9)


def test_select_change_after_ph2late_is_a_negative_margin():
    assert ramp.select_margin(select_columns((24.2e-9, 26.1e-9, 24.2e-9))) == pytest.approx(-0.3e-9, abs=0.02e-9)


def test_select_margin_without_ph2late_edges_fails():
    columns = select_columns((24.2e-9, 24.2e-9))
    columns["v(xstage.xdrivers.ph2late)"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        ramp.select_margin(columns)


def sine_record(folder, lag, name="sine.dat"):
    """A stage that samples its input LAG before the ph1e edge, with its own ideal code."""
    period, count = 50e-9, 20
    time = np.arange(0.0, count * period, 20e-12)
    frequency = 19.0 / 40.0 / period
    vin = 0.78 * np.sin(2 * np.pi * frequency * time)
    cycle = np.floor(time / period)
    sampled = 0.78 * np.sin(2 * np.pi * frequency * (cycle * period + 22e-9 - lag))
    code = np.sum(sampled[:, None] > np.array([-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]), axis=1)
    columns = {
        "time": time,
        "v(ph1e)": pulse(time, 0.0, 22e-9, period),
        "v(ph2)": pulse(time, 25.5e-9, 45.5e-9, period),
        "v(xstage.xdrivers.ph2late)": pulse(time, 25.8e-9, 45.8e-9, period),
        "v(vinp,vinn)": vin,
        "v(voutp,voutn)": 4.0 * sampled - (code - 3) * 0.8,
        "v(xnext.holdp,xnext.holdn)": 4.0 * sampled - (code - 3) * 0.8,
    }
    for bit, vector in zip((4, 2, 1), ("v(code2)", "v(code1)", "v(code0)")):
        columns[vector] = 1.8 * ((code & bit) > 0)
    for vector in ("v(up1)", "v(up2)", "v(up3)", "v(dn1)", "v(dn2)", "v(dn3)"):
        columns[vector] = pulse(time, 24.2e-9, 49e-9, period)
    write_record(folder / name, columns)


@pytest.mark.parametrize("lag", [0.2e-9, -0.2e-9])
def test_fast_input_lag_is_fitted(tmp_path, lag):
    sine_record(tmp_path, lag)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "arnstage.ramp", "sine.dat", "--fit-lag"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["lag_ns"]) == pytest.approx(1e9 * lag, abs=0.005)
    assert float(figures["residue_error_mv"]) < 0.5


def test_fast_input_without_fit_shows_the_lag(tmp_path):
    sine_record(tmp_path, 0.2e-9, name="ramp.dat")
    code, figures, message = post("ramp", tmp_path)
    assert code == 0, message
    assert figures["residue_error_mv"] > 30.0


# OVERLOAD
def overload_record(folder, inputs, residues):
    """One held input and residue a cycle."""
    period = 50e-9
    time = np.arange(0.0, len(inputs) * period, 20e-12)
    cycle = np.floor(time / period).astype(int)
    columns = {
        "time": time,
        "v(ph1e)": pulse(time, 0.0, 22e-9, period),
        "v(ph2)": pulse(time, 25.5e-9, 45.5e-9, period),
        "v(vinp,vinn)": np.asarray(inputs)[cycle],
        "v(voutp,voutn)": np.asarray(residues)[cycle],
    }
    for name in ("v(code2)", "v(code1)", "v(code0)"):
        columns[name] = np.zeros_like(time)
    write_record(folder / "overload.dat", columns)


@pytest.mark.parametrize("misses", [(0.5e-3, -0.2e-3), (-0.2e-3, 0.5e-3)])
def test_overload_recovery_is_the_worst_after_either_end(tmp_path, misses):
    inputs = [0.24, 1.2, 0.24, 0.24, -1.2, 0.24]
    residues = [0.16, 0.75, 0.16 + misses[0], 0.16, -0.75, 0.16 + misses[1]]
    overload_record(tmp_path, inputs, residues)
    code, figures, message = post("overload", tmp_path)
    assert code == 0, message
    assert figures["recovery_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["recovered_cycles"] == 2
    assert figures["overrange_peak_mv"] == pytest.approx(750.0, abs=1e-6)


def test_overload_without_an_overrange_cycle_fails(tmp_path):
    overload_record(tmp_path, [0.24] * 4, [0.16] * 4)
    code, figures, message = post("overload", tmp_path)
    assert code != 0 and not figures
    assert "past full scale" in message


def test_overload_without_record_fails(tmp_path):
    code, figures, message = post("overload", tmp_path)
    assert code != 0 and "no such record" in message
