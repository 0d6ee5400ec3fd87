import numpy as np

VREF = 0.8
BACK_END_BITS = 8
RESIDUE_RANGE = 0.8
OUTPUT_BITS = 10


class ConverterError(Exception):
    pass


# IDEAL BACK END
def back_end(residue, bits=BACK_END_BITS, full_scale=RESIDUE_RANGE):
    """Code 0 .. 2^bits - 1 of an ideal quantiser over +-FULL_SCALE, clipped at both ends."""
    residue = np.asarray(residue, dtype=float)
    if not np.all(np.isfinite(residue)):
        raise ConverterError("a residue is not finite")
    levels = 2 ** bits
    step = 2.0 * full_scale / levels
    return np.clip(np.floor((residue + full_scale) / step), 0, levels - 1).astype(int)


def output_code(stage_code, back_end_code, bits=BACK_END_BITS):
    """10-bit word of (code - 3) VREF / 4 + quantised residue / 4, counted from the bottom of +-0.8 V.

    A stage step of VREF is half of the back end's range, so it weighs 2^bits / 2 codes.
    """
    stage_code = np.asarray(stage_code)
    if np.any((stage_code < 0) | (stage_code > 6)):
        raise ConverterError("a stage code lies outside 0 .. 6")
    half = 2 ** bits // 2
    return half * stage_code + np.asarray(back_end_code)


def output_volts(word, bits=OUTPUT_BITS, full_scale=RESIDUE_RANGE):
    step = 2.0 * full_scale / 2 ** bits
    return (np.asarray(word) - (2 ** bits - 1) / 2.0) * step


# SPECTRUM
def coherent_cycles(points, wanted):
    """Odd cycle count nearest WANTED with no factor in common with POINTS, for a coherent record."""
    for offset in range(points):
        for cycles in (wanted - offset, wanted + offset):
            if 0 < cycles < points // 2 and np.gcd(cycles, points) == 1:
                return cycles
    raise ConverterError(f"no coherent cycle count for {points} points")


def sndr_db(samples, cycles):
    """SNDR of a coherent record with CYCLES whole periods, from the bins of its FFT.

    The signal is its one bin. Noise and distortion are every other bin but DC.
    """
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    if points < 16 or not np.all(np.isfinite(samples)):
        raise ConverterError("the record is too short or holds a non-finite sample")
    if not 0 < cycles < points // 2:
        raise ConverterError(f"{cycles} cycles do not fit a record of {points} points")
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if signal <= 0.0:
        raise ConverterError("the record holds no signal at its own frequency")
    if rest <= 0.0:
        raise ConverterError("the record holds no noise at all, so its SNDR is not finite")
    return 10.0 * np.log10(signal / rest)


# CODE DENSITY
def linearity(words, bits=OUTPUT_BITS):
    """DNL and INL (LSB) of every inner code from a ramp's histogram; the two end codes are left out."""
    words = np.asarray(words)
    codes = 2 ** bits
    if words.size == 0:
        raise ConverterError("no output words")
    if np.any((words < 0) | (words >= codes)):
        raise ConverterError(f"an output word lies outside 0 .. {codes - 1}")
    hits = np.bincount(words, minlength=codes)[1:-1].astype(float)
    if np.mean(hits) < 4.0:
        raise ConverterError(f"{np.mean(hits):.1f} hits a code on average, too few for code density")
    dnl = hits / np.mean(hits) - 1.0
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl
