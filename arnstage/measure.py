import numpy as np

VREF = 0.8
THRESHOLDS = np.array([-0.5, -0.3, -0.1, 0.1, 0.3, 0.5])


class MeasureError(Exception):
    pass


# EDGES
def crossings(time, signal, rising=True):
    """Times at which a logic waveform crosses half its swing, interpolated."""
    level = 0.5 * (np.max(signal) + np.min(signal))
    if np.max(signal) - np.min(signal) < 0.1:
        raise MeasureError("the clock does not switch")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, signal, level, after, rising=True):
    """First instant after AFTER at which SIGNAL crosses LEVEL in the given direction, interpolated."""
    beyond = signal > level if rising else signal < level
    index = np.nonzero(~beyond[:-1] & beyond[1:] & (time[1:] > after))[0]
    if index.size == 0:
        raise MeasureError("the signal never crosses the level")
    k = index[0]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def sample(time, signal, at):
    at = np.atleast_1d(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(at, time, signal)


def cycles(time, start_clock, end_clock):
    """Pairs (sample instant, hold instant): each falling start edge and the next falling end edge."""
    starts = crossings(time, start_clock, rising=False)
    ends = crossings(time, end_clock, rising=False)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            pairs.append((start, later[0]))
    if not pairs:
        raise MeasureError("no complete cycle in the record")
    return np.array(pairs)


# SETTLING
def settling_error(time, signal, start, after):
    """|v(start + after) - v(end)|, the end of a long phase standing for the final value."""
    if start + after > time[-1]:
        raise MeasureError("the record ends before the settling instant")
    value = sample(time, signal, start + after)[0]
    return abs(value - signal[-1])


def landed(time, signal, start, until, tolerance=1e-3):
    """Instant after START from which SIGNAL stays within TOLERANCE of its last value up to UNTIL.

    Where it is outside the band at UNTIL, its first entry after UNTIL, so a late landing reads as late.
    """
    distance = np.abs(signal - signal[-1]) - tolerance
    inside = distance <= 0.0
    after = np.nonzero(time >= start)[0]
    if after.size == 0 or not inside[after].any():
        raise MeasureError("the signal never lands within its tolerance")
    first = after[0]
    last = np.searchsorted(time, until, side="right") - 1
    if last >= first and inside[last]:
        entry = last
        while entry > first and inside[entry - 1]:
            entry -= 1
    else:
        later = np.nonzero(inside & (np.arange(time.size) > max(last, first)))[0]
        if later.size == 0:
            raise MeasureError("the signal never lands within its tolerance")
        entry = later[0]
    if entry == first:
        return float(time[first])
    d0, d1 = distance[entry - 1], distance[entry]
    return float(time[entry - 1] + d0 * (time[entry] - time[entry - 1]) / (d0 - d1))


# GAIN
def gain_error_pct(vin, vout, nominal=4.0):
    vin = np.asarray(vin)
    if vin.size < 2 or np.ptp(vin) < 1e-3:
        raise MeasureError("the gain needs two inputs at least 1 mV apart")
    slope = np.polyfit(vin, np.asarray(vout), 1)[0]
    return abs(slope / nominal - 1.0) * 100.0


# RESIDUE
def ideal_code(vin):
    return np.sum(np.asarray(vin)[:, None] > THRESHOLDS[None, :], axis=1)


def residue(vin, code, vout, vref=VREF):
    """Signed error against 4 vin - (code - 3) vref, with the code the stage itself chose."""
    vin, code, vout = np.asarray(vin), np.asarray(code), np.asarray(vout)
    return vout - (4.0 * vin - (code - 3) * vref)


def residue_errors(vin, code, vout, vref=VREF):
    return np.abs(residue(vin, code, vout, vref))


def worst(values):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError("nothing to take the worst of")
    return float(np.max(np.abs(values)))


# COMPARATOR
def threshold(vin, decisions):
    """Input at which the decisions change from 0 to 1, the fewest decisions disagreeing."""
    vin = np.asarray(vin, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        raise MeasureError("the decisions never change over the input range")
    order = np.argsort(vin)
    vin, decisions = vin[order], decisions[order]

    # Disagreements if the threshold sits just below sample k.
    ones_below = np.concatenate(([0], np.cumsum(decisions)))
    zeros_above = np.concatenate((np.cumsum((~decisions)[::-1])[::-1], [0]))
    cost = ones_below + zeros_above
    k = int(np.argmin(cost))
    if k == 0 or k == vin.size:
        raise MeasureError("the threshold lies at an end of the input range")
    return 0.5 * (vin[k - 1] + vin[k])
