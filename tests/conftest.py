import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def pulse(time, rise, fall, period, high=1.8, edge=100e-12):
    """Trapezoidal clock, high from RISE to FALL in every PERIOD."""
    phase = np.mod(time, period)
    up = np.clip((phase - rise) / edge + 0.5, 0.0, 1.0)
    down = np.clip((phase - fall) / edge + 0.5, 0.0, 1.0)
    return high * (up - down)


def post(module, folder, *arguments):
    """Run a post script on FOLDER as signoff does: return code, printed figures and stderr."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", f"arnstage.{module}", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture
def record_writer():
    return write_record
