import numpy as np
import pytest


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


@pytest.fixture
def record_writer():
    return write_record
