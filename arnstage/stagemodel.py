from dataclasses import asdict, dataclass, replace

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

VREF = 0.8


class FitError(Exception):
    pass


@dataclass
class Parameters:
    """The model's parameters, named and scaled as in model/arnstage_model.sv (V, ns)."""

    GAIN_ERROR: float = 0.0
    DAC_ERROR: float = 0.0
    OFFSET: float = 0.0
    CUBIC: float = 0.0
    FEEDBACK: float = 0.17
    KICK: float = 0.0
    LANDING: float = 0.4
    DEAD_TIME: float = 0.3
    SHORT_GAIN: float = 0.0
    DWELL: float = 0.0
    SLEW: float = 0.5
    TAU: float = 1.5
    DOUBLET: float = 0.0
    DOUBLET_TAU: float = 10.0
    DOUBLET_INPUT: float = 0.0

    def as_dict(self):
        return {name: float(value) for name, value in asdict(self).items()}


# Read from the record before the fit, and held fixed in it
MEASURED = ("GAIN_ERROR", "DAC_ERROR", "OFFSET", "CUBIC", "FEEDBACK", "KICK", "LANDING", "TAU")

# Physical ranges of the fitted parameters. A fit that ends on one of them has not found the quantity
# that the parameter names, so it fails.
BOUNDS = {
    "DEAD_TIME": (0.0, 3.0),
    "SHORT_GAIN": (-1.0, 1.0),
    "DWELL": (-2.0, 5.0),
    "SLEW": (0.05, 5.0),
    "DOUBLET": (-1.0, 1.0),
    "DOUBLET_TAU": (0.1, 100.0),
    "DOUBLET_INPUT": (-1.0, 1.0),
}
FITTED = tuple(BOUNDS)

# Fraction of a parameter's range within which it counts as ended on its bound
ON_BOUND = 1e-3


# EQUATIONS
def target(vin, level, p):
    """Settled residue: 4 (1 - g) (vin - d VREF (1 - e) / 4) + offset + cubic (vin / VREF)^3."""
    return (4.0 * (1.0 - p.GAIN_ERROR) * (vin - level * VREF * (1.0 - p.DAC_ERROR) / 4.0) + p.OFFSET
            + p.CUBIC * (vin / VREF) ** 3)


def knee(p):
    """Summing-node error at which the input pair steers tanh(1) of its tail (V)."""
    return p.FEEDBACK * p.SLEW * p.TAU


def slewed(step, t, p):
    """Step response of dv/dt = SLEW tanh(FEEDBACK e / knee) with knee = FEEDBACK SLEW TAU.

    The remaining error e obeys de/dt = -SLEW tanh(e / (SLEW TAU)), so sinh(e / (SLEW TAU)) decays as
    exp(-t / TAU). The branches keep sinh within range.
    """
    scale = p.SLEW * p.TAU
    x0 = abs(step) / scale
    late = x0 - t / p.TAU
    with np.errstate(over="ignore"):
        if x0 > 30.0:
            x = np.where(late > 30.0, late, np.arcsinh(0.5 * np.exp(np.minimum(late, 30.0))))
        else:
            x = np.where(late > 30.0, late, np.arcsinh(np.sinh(x0) * np.exp(-t / p.TAU)))
    return step - np.copysign(scale, step) * x


def doublet(step, input_part, t, p):
    """Slow part of the settling: (DOUBLET step + DOUBLET_INPUT input_part) (exp(-t/DOUBLET_TAU) - exp(-t/TAU))."""
    return (p.DOUBLET * step + p.DOUBLET_INPUT * input_part) * (np.exp(-t / p.DOUBLET_TAU) - np.exp(-t / p.TAU))


def response(step, input_part, t, p):
    """Output T (ns) after the OTA starts towards a final value STEP, excited by INPUT_PART (V)."""
    t = np.asarray(t, dtype=float)
    positive = np.maximum(t, 0.0)
    return np.where(t > 0.0, slewed(step, positive, p) - doublet(step, input_part, positive, p), 0.0)


def early_target(vin, p):
    """Output that the freed OTA heads for while the plates float: the summing node sits at KICK vin."""
    return -p.KICK * vin / p.FEEDBACK


def release(vin, p):
    """Instant (ns) at which the OTA starts to move: the short's dead time plus its own dwell, which
    grows with the overdrive it was held at."""
    return p.DEAD_TIME + p.DWELL * abs(vin)


def settling_start(vin, p):
    return max(release(vin, p), p.LANDING)


def held_output(vin, level, t, p):
    """Output across the closed short: -SHORT_GAIN times the summing node, KICK vin before the plates
    land and -FEEDBACK target after."""
    kicked = np.where(np.asarray(t) < p.LANDING, p.KICK * vin, -p.FEEDBACK * target(vin, level, p))
    return -p.SHORT_GAIN * kicked


def landed_output(vin, level, p):
    """Output when the response towards target starts, at the later of the release and the landing."""
    released = float(held_output(vin, level, release(vin, p), p))
    if release(vin, p) >= p.LANDING:
        return released
    return released + float(slewed(early_target(vin, p) - released, p.LANDING - release(vin, p), p))


def waveform(vin, level, t, p):
    """Residue at T (ns) after ph2 rises.

    The output short holds the output near zero until DEAD_TIME. If it opens before the plates land
    at LANDING, the output first heads for early_target. From the later of the two, it settles towards
    target from where it is.
    """
    t = np.asarray(t, dtype=float)
    start = settling_start(vin, p)
    released = float(held_output(vin, level, release(vin, p), p))
    landed = landed_output(vin, level, p)
    output = held_output(vin, level, t, p).astype(float)
    early = (t > release(vin, p)) & (t <= start)
    output[early] = released + slewed(early_target(vin, p) - released, t[early] - release(vin, p), p)
    late = t > start
    output[late] = landed + response(target(vin, level, p) - landed, 4.0 * vin, t[late] - start, p)
    return output


# TRANSISTOR STEPS
@dataclass
class Step:
    """One amplify phase of the transistor run: input, DAC level, residue and summing node against time (ns)."""

    vin: float
    level: int
    t: np.ndarray
    v: np.ndarray
    summing: np.ndarray


def check_steps(steps):
    if len(steps) < 3:
        raise FitError("fewer than three amplify phases to fit")
    for s in steps:
        if s.t.size < 10 or s.v.shape != s.t.shape or s.summing.shape != s.t.shape:
            raise FitError("an amplify phase has too few samples or unequal vectors")
        if not (np.all(np.isfinite(s.v)) and np.all(np.isfinite(s.summing))):
            raise FitError("an amplify phase has non-finite samples")


# SUMMING NODE
def landing_instant(steps, within=2.0, least=0.05):
    """Median instant (ns) of the summing node's steepest move in the first WITHIN ns, over the steps
    whose summing node moves by at least LEAST (V) there."""
    instants = []
    for s in steps:
        inside = s.t <= within
        t, x = s.t[inside], s.summing[inside]
        if np.ptp(x) < least:
            continue
        slope = np.abs(np.gradient(x, t))
        k = int(np.argmax(slope))
        if 0 < k < t.size - 1:
            # Vertex of the parabola through the three samples around the peak
            a, b, c = slope[k - 1], slope[k], slope[k + 1]
            curvature = a - 2.0 * b + c
            shift = 0.5 * (a - c) / curvature if curvature < 0.0 else 0.0
            instants.append(t[k] + shift * (t[k + 1] - t[k]))
        else:
            instants.append(t[k])
    if len(instants) < 3:
        raise FitError("the summing node moves on fewer than three steps, so the plates' landing is not seen")
    return float(np.median(instants))


def summing_node(steps, landing, settled=0.5, until=4.0):
    """FEEDBACK and KICK from the summing node.

    After the plates land, the summing node is -FEEDBACK (final - output), read from SETTLED ns after
    the landing to UNTIL ns. Before, it holds KICK vin, read as ph2 rises.
    """
    error, summing = [], []
    for s in steps:
        window = (s.t >= landing + settled) & (s.t <= until)
        error.append(s.v[-1] - s.v[window])
        summing.append(s.summing[window])
    error, summing = np.concatenate(error), np.concatenate(summing)
    if error.size < 10 or np.ptp(error) < 0.1:
        raise FitError("the steps leave too small an error after the landing to read the feedback factor")
    slope, _ = np.linalg.lstsq(np.column_stack([error, np.ones_like(error)]), summing, rcond=None)[0]
    feedback = -slope
    if not 0.02 < feedback < 0.5:
        raise FitError(f"feedback factor {feedback:.4g} read from the summing node is not that of this stage")
    vin = np.array([s.vin for s in steps])
    kick, _ = np.polyfit(vin, np.array([s.summing[0] for s in steps]), 1)
    return feedback, float(kick)


# LATE TAIL
# The tail starts at 5 mV, where the fast part of the settling has died out at every corner. From 20 mV
# it biased TAU by up to 0.3 ns, and the settled values with it.
def late_tail(steps, upper=5e-3, lower=0.5e-3, span=1.5):
    """Main settling time constant (ns) and the settled value (V) of every step, from their late tails.

    Each step's tail starts where its error to the 20 ns value last exceeds UPPER (V). The time
    constant is shared, read on the tails down to where the error first falls below LOWER, over the
    steps whose tail lasts SPAN ns there. The settled value of each step is then the constant of an
    exponential with that time constant through its whole tail.
    """
    tails, windows = [], []
    for s in steps:
        error = np.abs(s.v - s.v[-1])
        above = np.nonzero(error > upper)[0]
        first = above[-1] + 1 if above.size else 0
        tails.append((s.t[first:], s.v[first:]))
        below = np.nonzero(error[first:] < lower)[0]
        last = first + below[0] if below.size else s.t.size
        if above.size and s.t[last - 1] - s.t[first] >= span:
            windows.append((s.t[first:last], s.v[first:last]))
    if len(windows) < 3:
        raise FitError("fewer than three steps have a late tail to read the time constant from")

    def solve(t, v, tau):
        rows = np.column_stack([np.ones_like(t), np.exp(-(t - t[0]) / tau)])
        coefficients = np.linalg.lstsq(rows, v, rcond=None)[0]
        return np.sum((rows @ coefficients - v) ** 2), coefficients[0]

    result = minimize_scalar(lambda tau: sum(solve(t, v, tau)[0] for t, v in windows), bounds=(0.1, 20.0),
                             method="bounded", options={"xatol": 1e-5})
    if not result.success or not 0.11 < result.x < 19.9:
        raise FitError("the late tail gives no time constant between 0.1 and 20 ns")
    tau = float(result.x)
    return tau, np.array([solve(t, v, tau)[1] if t.size >= 3 else np.nan for t, v in tails])


# STATIC TRANSFER
def static_transfer(steps, settled):
    """Gain error, DAC error, offset and cubic term fitted to the settled values of the steps."""
    known = np.isfinite(settled)
    rows = np.array([[s.vin, s.level, 1.0, (s.vin / VREF) ** 3] for s in steps])[known]
    if rows.shape[0] < 5 or np.linalg.matrix_rank(rows) < 4:
        raise FitError("the settled steps need several inputs and two DAC levels to tell gain, DAC step, "
                       "offset and the cubic term apart")
    slope, dac, offset, cubic = np.linalg.lstsq(rows, settled[known], rcond=None)[0]
    gain_error = 1.0 - slope / 4.0
    return gain_error, 1.0 + dac / ((1.0 - gain_error) * VREF), offset, cubic


# FIT
def tolerance(t):
    """Agreement asked of the model at T (ns): 5 mV at 5 ns, under 1 mV at 10 ns, 0.5 mV from 20 ns (V)."""
    return 0.5e-3 + 50e-3 * np.exp(-np.asarray(t) / 2.08)


# The rows read the model at these instants (ns)
INSTANTS = np.array([5.0, 10.0, 20.0])


def bounds_of():
    lower = np.array([BOUNDS[name][0] for name in FITTED], dtype=float)
    upper = np.array([BOUNDS[name][1] for name in FITTED], dtype=float)
    return lower, upper


def with_fitted(base, vector):
    return replace(base, **{name: float(value) for name, value in zip(FITTED, vector)})


def residuals(vector, base, steps, instant_weight):
    p = with_fitted(base, vector)
    waveforms = [(waveform(s.vin, s.level, s.t, p) - s.v) / tolerance(s.t) for s in steps]
    instants = [(waveform(s.vin, s.level, INSTANTS, p) - np.interp(INSTANTS, s.t, s.v)) / tolerance(INSTANTS)
                for s in steps]
    return np.concatenate(waveforms + [instant_weight * np.concatenate(instants)])


def worst_instant(p, steps):
    """Largest error at INSTANTS over every step, as a fraction of the tolerance there."""
    return max(np.max(np.abs(waveform(s.vin, s.level, INSTANTS, p) - np.interp(INSTANTS, s.t, s.v))
                      / tolerance(INSTANTS)) for s in steps)


def on_bounds(p, lower, upper):
    """Fitted parameters that ended within ON_BOUND of their range from a bound."""
    values = np.array([getattr(p, name) for name in FITTED])
    margin = ON_BOUND * (upper - lower)
    return [name for name, value, low, high, room in zip(FITTED, values, lower, upper, margin)
            if value - low < room or high - value < room]


def measured_parameters(steps):
    landing = landing_instant(steps)
    feedback, kick = summing_node(steps, landing)
    tau, settled = late_tail(steps)
    gain_error, dac_error, offset, cubic = static_transfer(steps, settled)
    return Parameters(GAIN_ERROR=gain_error, DAC_ERROR=dac_error, OFFSET=offset, CUBIC=cubic, FEEDBACK=feedback,
                      KICK=kick, LANDING=landing, TAU=tau)


def fit_once(steps, base, starts, instant_weights):
    """Best of the fits from every start that ends inside every range, and the parameters that ended on a bound."""
    lower, upper = bounds_of()
    room = ON_BOUND * (upper - lower)
    best, best_worst, bounded = None, np.inf, set()
    for dead_time, doublet_tau in starts:
        for weight in instant_weights:
            start = replace(base, DEAD_TIME=dead_time, SHORT_GAIN=0.0, SLEW=0.5, DOUBLET=0.0,
                            DOUBLET_TAU=doublet_tau, DOUBLET_INPUT=0.0)
            vector = np.clip([getattr(start, name) for name in FITTED], lower + 2 * room, upper - 2 * room)
            result = least_squares(residuals, vector, args=(base, steps, weight), bounds=(lower, upper),
                                   x_scale="jac", max_nfev=4000)
            if not result.success:
                continue
            candidate = with_fitted(base, result.x)
            ended = on_bounds(candidate, lower, upper)
            if ended:
                bounded.update(ended)
                continue
            worst = worst_instant(candidate, steps)
            if worst < best_worst:
                best, best_worst = candidate, worst
    return best, bounded


def fit(steps, dead_times=(0.2, 0.6), doublet_taus=(0.5, 3.0), instant_weights=(10.0, 30.0, 100.0)):
    """The measured parameters, then a least-squares fit of the others to the amplify-phase waveforms.

    Each sample is weighted by the agreement asked at its instant, and the instants that the rows read
    are added with INSTANT_WEIGHTS times their weight. The fit starts with the release DEAD_TIMES (ns)
    after the landing and the doublet DOUBLET_TAUS times TAU, and keeps, of the fits that end
    inside every range, the one whose worst error at the instants is least.
    """
    check_steps(steps)
    base = measured_parameters(steps)
    starts = [(base.LANDING + dead, base.TAU * ratio) for dead in dead_times for ratio in doublet_taus]
    best, bounded = fit_once(steps, base, starts, instant_weights)
    if best is None:
        if bounded:
            raise FitError(f"every fit ended with {', '.join(sorted(bounded))} on its bound")
        raise FitError("the fit did not converge from any start")
    return best
