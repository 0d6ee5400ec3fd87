import numpy as np
import pytest

from arnstage import plot
from arnstage.records import RecordError


def write_loop(path, frequency, loop):
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.angle(loop))
    lines = ["frequency tdb tph"] + [f"{f:.8e} {g:.8e} {p:.8e}" for f, g, p in zip(frequency, gain, phase)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_two_pole_loop_reads_its_phase_at_unity(tmp_path):
    frequency = np.logspace(3, 10, 200)
    loop = 1e4 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e9))
    _, gain, phase = plot.read_loop(write_loop(tmp_path / "loop.dat", frequency, loop))
    unity = np.nonzero(gain < 0)[0][0]
    # Unity near 100 MHz: -90 from the first pole, about -5.7 from the second
    assert phase[unity] == pytest.approx(-95.7, abs=1.0)
    assert phase[0] == pytest.approx(-5.7, abs=0.5)


def test_phase_beyond_a_half_turn_is_unwrapped(tmp_path):
    frequency = np.logspace(3, 10, 200)
    loop = 1e8 / ((1 + 1j * frequency / 1e2) ** 2 * (1 + 1j * frequency / 1e3)) * (1 + 1j * frequency / 1e5) ** 2
    _, gain, phase = plot.read_loop(write_loop(tmp_path / "loop.dat", frequency, loop))
    assert np.all(np.abs(np.diff(phase)) < 90)
    assert phase.min() < -180


def test_missing_or_garbled_loop_fails(tmp_path):
    with pytest.raises(RecordError):
        plot.read_loop(tmp_path / "loop.dat")
    (tmp_path / "other.dat").write_text("time v(out)\n0 1\n1 2\n")
    with pytest.raises(RecordError):
        plot.read_loop(tmp_path / "other.dat")
    (tmp_path / "high.dat").write_text("frequency tdb tph\n1e3 60 -90\n1e4 40 -90\n")
    with pytest.raises(RecordError):
        plot.read_loop(tmp_path / "high.dat")
