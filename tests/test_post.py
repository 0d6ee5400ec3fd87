import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from arnstage import measure, ramp
from conftest import CASES, ROOT, post, pulse, write_record


# SETTLE
def settle_record(folder, step=0.8, tau=4e-9):
    time = np.arange(0.0, 200e-9, 10e-12)
    ph2 = np.where(time > 25.5e-9, 1.8, 0.0)
    vout = np.where(time > 25.5e-9, step * (1.0 - np.exp(-(time - 25.5e-9) / tau)), 0.0)
    write_record(folder / "settle.dat", {"time": time, "v(ph2)": ph2, "v(voutp,voutn)": vout})


@pytest.mark.parametrize("step", [0.8, -0.8])
def test_settle_prints_both_instants(tmp_path, step):
    settle_record(tmp_path, step=step)
    code, figures, _ = post("settle", tmp_path)
    assert code == 0
    assert figures["error_mv"] == pytest.approx(800 * np.exp(-5.0), rel=2e-3)
    assert figures["error10_mv"] == pytest.approx(800 * np.exp(-2.5), rel=2e-3)


def test_settle_without_record_fails(tmp_path):
    code, figures, message = post("settle", tmp_path)
    assert code != 0 and not figures
    assert "no such record" in message


@pytest.mark.parametrize("case", ["garbled_settle.dat", "short_row_settle.dat", "wrong_vector_settle.dat"])
def test_settle_with_broken_record_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "settle.dat")
    code, figures, message = post("settle", tmp_path)
    assert code != 0 and not figures
    assert "settle.dat" in message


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
