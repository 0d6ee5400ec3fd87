from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy.optimize import least_squares

VREF = 0.8


class FitError(Exception):
    pass


@dataclass
class Parameters:
    """The model's parameters, named and scaled as in model/arnstage_model.sv (V, ns)."""

    GAIN_ERROR: float = 0.0
    DAC_ERROR: float = 0.0
    OFFSET: float = 0.0
    TAU: float = 1.3
    SLEW: float = 1.0
    DELAY: float = 0.2
    DOUBLET: float = 0.0
    DOUBLET_TAU: float = 5.0
    DOUBLET_INPUT: float = 0.0

    def vector(self):
        return np.array([getattr(self, field.name) for field in fields(self)])

    @classmethod
    def from_vector(cls, vector):
        return cls(*[float(value) for value in vector])

    def as_dict(self):
        return asdict(self)


# Loose physical bounds, in the order of the fields above
LOWER = np.array([-1.0, -1.0, -0.5, 0.05, 0.01, -2.0, -0.5, 0.05, -0.5])
UPPER = np.array([1.0, 1.0, 0.5, 50.0, 50.0, 5.0, 0.5, 200.0, 0.5])


# EQUATIONS
def target(vin, level, p):
    """Residue that the phase settles to: 4 (1 - g) (vin - d VREF (1 - e) / 4) + offset."""
    return 4.0 * (1.0 - p.GAIN_ERROR) * (vin - level * VREF * (1.0 - p.DAC_ERROR) / 4.0) + p.OFFSET


def slewed(step, t, p):
    """Step response of de/dt = -SLEW tanh(e / (SLEW TAU)): sinh(e / (SLEW TAU)) decays as exp(-t / TAU)."""
    knee = p.SLEW * p.TAU
    x0 = abs(step) / knee
    late = x0 - t / p.TAU
    with np.errstate(over="ignore"):
        if x0 > 30.0:
            x = np.where(late > 30.0, late, np.arcsinh(0.5 * np.exp(np.minimum(late, 30.0))))
        else:
            x = np.where(late > 30.0, late, np.arcsinh(np.sinh(x0) * np.exp(-t / p.TAU)))
    return step - np.copysign(knee, step) * x


def response(step, input_part, t, p):
    """Output at T (ns) after the response starts, for a final value STEP, as the SV model computes it.

    The doublet takes (DOUBLET step + DOUBLET_INPUT input_part) (exp(-t / DOUBLET_TAU) - exp(-t / TAU))
    off the step, where INPUT_PART is 4 vin, the swing of all four bottom plates.
    """
    t = np.asarray(t, dtype=float)
    positive = np.maximum(t, 0.0)
    doublet = (p.DOUBLET * step + p.DOUBLET_INPUT * input_part) * (
        np.exp(-positive / p.DOUBLET_TAU) - np.exp(-positive / p.TAU))
    return np.where(t > 0.0, slewed(step, positive, p) - doublet, 0.0)


def waveform(vin, level, t, p):
    """Residue at T (ns) after ph2 rises."""
    return response(target(vin, level, p), 4.0 * vin, np.asarray(t) - p.DELAY, p)


# FIT
def tolerance(t):
    """Agreement asked of the model at T (ns): 5 mV at 5 ns, under 1 mV at 10 ns, 0.5 mV from 20 ns (V)."""
    return 0.5e-3 + 50e-3 * np.exp(-np.asarray(t) / 2.08)


@dataclass
class Step:
    """One amplify phase of the transistor run: input, DAC level and the residue against time (ns)."""

    vin: float
    level: int
    t: np.ndarray
    v: np.ndarray


def static_guess(steps, at=20.0):
    """Gain error, DAC error and offset from a straight-line fit of the residue at AT ns."""
    rows = np.array([[s.vin, s.level, 1.0] for s in steps])
    final = np.array([np.interp(at, s.t, s.v) for s in steps])
    if np.linalg.matrix_rank(rows) < 3:
        raise FitError("the steps need two inputs and two DAC levels to tell gain, DAC step and offset apart")
    slope, dac, offset = np.linalg.lstsq(rows, final, rcond=None)[0]
    gain_error = 1.0 - slope / 4.0
    return gain_error, 1.0 + dac / ((1.0 - gain_error) * VREF), offset


def slew_guess(steps):
    largest = max(steps, key=lambda s: abs(s.v[-1]))
    slope = np.max(np.abs(np.gradient(largest.v, largest.t)))
    return float(np.clip(slope, LOWER[4] * 2, UPPER[4] / 2))


# The rows read the model at these instants (ns)
INSTANTS = np.array([5.0, 10.0, 20.0])


def residuals(vector, steps, instant_weight):
    p = Parameters.from_vector(vector)
    waveforms = [(waveform(s.vin, s.level, s.t, p) - s.v) / tolerance(s.t) for s in steps]
    instants = [(waveform(s.vin, s.level, INSTANTS, p) - np.interp(INSTANTS, s.t, s.v)) / tolerance(INSTANTS)
                for s in steps]
    return np.concatenate(waveforms + [instant_weight * np.concatenate(instants)])


def worst_instant(p, steps):
    """Largest error at INSTANTS over every step, as a fraction of the tolerance there."""
    return max(np.max(np.abs(waveform(s.vin, s.level, INSTANTS, p) - np.interp(INSTANTS, s.t, s.v))
                      / tolerance(INSTANTS)) for s in steps)


def fit(steps, doublet_starts=(0.3, 3.0, 10.0), instant_weights=(10.0, 30.0, 100.0)):
    """Least-squares fit of every parameter to the amplify-phase waveforms, each sample weighted by its tolerance.

    The instants that the rows read are added with INSTANT_WEIGHTS times their weight. The doublet
    time constant can settle on either side of TAU, so the fit starts from each of DOUBLET_STARTS.
    Of all these fits, the one whose worst error at the instants is least is kept.
    """
    if len(steps) < 3:
        raise FitError("fewer than three amplify phases to fit")
    for s in steps:
        if s.t.size < 10 or not np.all(np.isfinite(s.v)):
            raise FitError("an amplify phase has too few or non-finite samples")
    gain_error, dac_error, offset = static_guess(steps)
    best, best_worst = None, np.inf
    for doublet_tau in doublet_starts:
        for weight in instant_weights:
            start = Parameters(gain_error, dac_error, offset, SLEW=slew_guess(steps), DOUBLET=1e-3,
                               DOUBLET_TAU=doublet_tau, DOUBLET_INPUT=1e-3)
            vector = np.clip(start.vector(), LOWER, UPPER)
            result = least_squares(residuals, vector, args=(steps, weight), bounds=(LOWER, UPPER),
                                   x_scale="jac", max_nfev=4000)
            if not result.success:
                continue
            candidate = Parameters.from_vector(result.x)
            worst = worst_instant(candidate, steps)
            if worst < best_worst:
                best, best_worst = candidate, worst
    if best is None:
        raise FitError("the fit did not converge from any start")
    return best
