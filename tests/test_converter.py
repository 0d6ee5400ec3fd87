import numpy as np
import pytest

from arnstage import converter


def ideal_words(vin):
    """The stage with ideal thresholds and residue, then the ideal back end."""
    code = np.sum(np.asarray(vin)[:, None] > np.array([-0.5, -0.3, -0.1, 0.1, 0.3, 0.5])[None, :], axis=1)
    residue = 4.0 * vin - (code - 3) * 0.8
    return converter.output_code(code, converter.back_end(residue))


# BACK END
def test_back_end_codes_and_clipping():
    lsb = 1.6 / 256
    residue = np.array([-0.9, -0.8, -0.8 + 1.5 * lsb, -1e-9, 1e-9, 0.8 - 0.5 * lsb, 0.9])
    assert list(converter.back_end(residue)) == [0, 0, 1, 127, 128, 255, 255]


def test_back_end_refuses_non_finite():
    with pytest.raises(converter.ConverterError):
        converter.back_end([0.1, np.nan])


def test_output_word_spans_ten_bits():
    assert list(ideal_words(np.array([-0.8, -1e-6, 1e-6, 0.7999]))) == [0, 511, 512, 1023]
    with pytest.raises(converter.ConverterError):
        converter.output_code([7], [0])


def test_redundant_codes_give_the_same_word():
    vin = np.array([0.1 + 1e-4])
    residue_high = 4.0 * vin - 1 * 0.8
    residue_low = 4.0 * vin
    assert converter.output_code([4], converter.back_end(residue_high)) == \
        converter.output_code([3], converter.back_end(residue_low))


def test_ideal_stage_is_an_ideal_ten_bit_quantiser():
    vin = np.linspace(-0.799, 0.799, 5001)
    expected = np.floor((vin + 0.8) / (1.6 / 1024)).astype(int)
    assert np.array_equal(ideal_words(vin), expected)
    assert np.allclose(converter.output_volts(expected), vin, atol=1.6 / 1024 / 2 + 1e-12)


# SPECTRUM
def test_two_tones_give_their_ratio():
    n = np.arange(4096)
    signal = np.sin(2 * np.pi * 101 * n / 4096)
    spur = 0.01 * np.sin(2 * np.pi * 333 * n / 4096)
    assert converter.sndr_db(signal + spur, 101) == pytest.approx(40.0, abs=1e-6)
    assert converter.sndr_db(signal + spur, 333) == pytest.approx(-40.0, abs=1e-6)


def test_ideal_ten_bits_and_one_bit_less():
    points, cycles = 8192, converter.coherent_cycles(8192, 411)
    vin = 0.79 * np.sin(2 * np.pi * cycles * np.arange(points) / points)
    ten = converter.sndr_db(ideal_words(vin), cycles)
    nine = converter.sndr_db(ideal_words(vin) // 2, cycles)
    assert ten == pytest.approx(6.02 * 10 + 1.76 + 20 * np.log10(0.79 / 0.8), abs=0.3)
    assert ten - nine == pytest.approx(6.02, abs=0.4)


def test_coherent_cycles_are_odd_and_prime_to_the_record():
    cycles = converter.coherent_cycles(1024, 100)
    assert cycles % 2 == 1 and np.gcd(cycles, 1024) == 1 and abs(cycles - 100) == 1


@pytest.mark.parametrize("record", [np.ones(4), np.r_[np.sin(np.arange(64)), np.inf]])
def test_short_or_broken_record_fails(record):
    with pytest.raises(converter.ConverterError):
        converter.sndr_db(record, 1)


def test_noiseless_record_fails():
    n = np.arange(64)
    with pytest.raises(converter.ConverterError):
        converter.sndr_db(np.sin(2 * np.pi * 3 * n / 64), 3)


# CODE DENSITY
def test_ideal_ramp_has_no_dnl():
    words = np.repeat(np.arange(1024), 16)
    dnl, inl = converter.linearity(words)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("wide, missing", [(300, 301), (701, 700)])
def test_a_wide_code_beside_a_missing_one(wide, missing):
    hits = np.full(1024, 16)
    hits[wide], hits[missing] = 32, 0
    dnl, inl = converter.linearity(np.repeat(np.arange(1024), hits))
    assert dnl[wide - 1] == pytest.approx(1.0, abs=0.01)
    assert dnl[missing - 1] == pytest.approx(-1.0, abs=0.01)
    assert np.max(np.abs(inl)) == pytest.approx(1.0, abs=0.01)


def test_code_density_needs_hits():
    with pytest.raises(converter.ConverterError):
        converter.linearity(np.arange(1024))
    with pytest.raises(converter.ConverterError):
        converter.linearity(np.array([0, 1024]))
