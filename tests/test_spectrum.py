import numpy as np
import pytest

from reecap.codes import ideal_code
from reecap.spectrum import coherent_sine, sndr_db

SAMPLES = 8192
CYCLES = 4093


def test_ideal_quantiser_gives_61_96_db():
    sine = coherent_sine(SAMPLES, CYCLES, amplitude=1.0 - 1e-9, phase=0.3)
    assert sndr_db(ideal_code(sine), CYCLES) == pytest.approx(61.96, abs=0.1)


def test_each_bit_lost_costs_6_db():
    sine = coherent_sine(SAMPLES, CYCLES, amplitude=1.0 - 1e-9, phase=0.3)
    nine_bits = ideal_code(sine) // 2 * 2
    assert sndr_db(nine_bits, CYCLES) == pytest.approx(61.96 - 6.02, abs=0.2)


def test_noise_of_known_power():
    rng = np.random.default_rng(3)
    sine = coherent_sine(SAMPLES, 101, amplitude=1.0)
    noise = rng.normal(0.0, 0.01, SAMPLES)
    expected = 10 * np.log10(0.5 / 1e-4)
    assert sndr_db(sine + noise, 101) == pytest.approx(expected, abs=0.2)
    assert sndr_db(sine + 2 * noise, 101) == pytest.approx(expected - 6.02, abs=0.2)


def test_wrong_signal_bin_is_not_the_sine():
    rng = np.random.default_rng(5)
    record = coherent_sine(SAMPLES, 101, amplitude=1.0) + rng.normal(0.0, 0.01, SAMPLES)
    assert sndr_db(record, 100) < -40


def test_bad_records_fail():
    with pytest.raises(ValueError):
        sndr_db([1.0, 2.0, np.nan] * 10, 3)
    with pytest.raises(ValueError):
        sndr_db(np.ones(8), 1)
    with pytest.raises(ValueError):
        sndr_db(coherent_sine(64, 5, 1.0), 40)
    with pytest.raises(ValueError):
        sndr_db(np.zeros(64), 5)
    with pytest.raises(ValueError):
        coherent_sine(SAMPLES, 4096, 1.0)
