import numpy as np
import pytest

from reecap.codes import code_error_lsb, dac_level, ideal_code, read_codes, sar_code

LSB = 2.0 / 1024


def test_ideal_code_known_answers():
    vdiff = [0.0, 0.5, -0.5, -0.25, 2.5e-3, -2.5e-3, 0.999, -1.0]
    assert ideal_code(vdiff).tolist() == [512, 768, 256, 384, 513, 510, 1023, 0]


def test_ideal_code_scales_with_reference():
    assert ideal_code(0.25, vref=0.5).tolist() == 768
    assert ideal_code(0.25, vref=2.0).tolist() == 576


def test_ideal_code_clips_at_both_ends():
    assert ideal_code([-3.0, -1.0001, 1.0, 3.0]).tolist() == [0, 0, 1023, 1023]


def test_ideal_code_rejects_bad_input():
    with pytest.raises(ValueError):
        ideal_code([0.0, np.nan])
    with pytest.raises(ValueError):
        ideal_code(0.1, vref=0.0)


def test_dac_levels_are_odd_half_lsbs():
    assert dac_level(512) == pytest.approx(LSB / 2)
    assert dac_level(511) == pytest.approx(-LSB / 2)
    assert dac_level(1023) == pytest.approx(1.0 - LSB / 2)
    assert dac_level(0, vref=0.5) == pytest.approx(-0.5 + LSB / 4)


def test_sar_code_is_half_an_lsb_below_ideal():
    vdiff = [0.0, 0.5, -0.5, 0.3 * LSB, 0.7 * LSB, -0.999, 0.999]
    assert sar_code(vdiff).tolist() == [511, 767, 255, 511, 512, 0, 1022]
    assert ideal_code(0.7 * LSB).tolist() == 512


def test_sar_code_keeps_a_bit_only_above_its_level():
    for code in (1, 2, 255, 256, 511, 512, 513, 1023):
        level = dac_level(code)
        assert sar_code(level) == code - 1
        assert sar_code(np.nextafter(level, 2.0)) == code


def test_sar_code_matches_a_search_over_all_levels():
    rng = np.random.default_rng(7)
    vdiff = rng.uniform(-1.1, 1.1, 500)
    levels = dac_level(np.arange(1024))
    below = np.array([np.count_nonzero(levels[1:] < v) for v in vdiff])
    assert np.array_equal(sar_code(vdiff), below)
    assert np.array_equal(sar_code(vdiff, vref=0.5), sar_code(2 * vdiff))


def test_code_error_removes_the_mean():
    worst, errors = code_error_lsb([10, 12, 11], [10, 10, 10])
    assert worst == pytest.approx(1.0)
    assert errors.tolist() == pytest.approx([-1.0, 1.0, 0.0])


@pytest.mark.parametrize("codes", [[13, 10, 10, 10], [10, 10, 10, 13], [7, 10, 10, 10], [10, 10, 10, 7]])
def test_code_error_finds_the_worst_in_any_order_and_sign(codes):
    worst, _ = code_error_lsb(codes, [10, 10, 10, 10])
    assert worst == pytest.approx(2.25)


def test_code_error_picks_larger_of_unequal_errors_both_orders():
    ideal = [100, 100, 100, 100]
    assert code_error_lsb([102, 99, 100, 99], ideal)[0] == pytest.approx(2.0)
    assert code_error_lsb([99, 100, 99, 102], ideal)[0] == pytest.approx(2.0)
    assert code_error_lsb([98, 101, 100, 101], ideal)[0] == pytest.approx(2.0)


def test_code_error_accepts_integral_floats():
    worst, _ = code_error_lsb(np.array([5.0, 7.0]), [5, 5])
    assert worst == pytest.approx(1.0)


@pytest.mark.parametrize("codes, ideal", [
    ([], []),
    ([1, 2], [1]),
    ([1], [1, 2]),
    ([1.5, 2], [1, 2]),
    ([1024, 2], [1, 2]),
    ([-1, 2], [1, 2]),
    (["1", "2"], [1, 2]),
    ([[1, 2]], [[1, 2]]),
    ([1, 2], [1, 1024]),
    ([np.nan, 2], [1, 2]),
])
def test_code_error_rejects_bad_input(codes, ideal):
    with pytest.raises(ValueError):
        code_error_lsb(codes, ideal)


def _bridged(codes, vdd, points=40, period=1e-7):
    """Bits and a strobe as dac_bridge outputs: each code held for a period, strobe high in its middle."""
    time = np.arange(len(codes) * points) * period / points
    bits = np.zeros((10, time.size))
    strobe = np.zeros(time.size)
    for slot, code in enumerate(codes):
        span = slice(slot * points, (slot + 1) * points)
        for bit in range(10):
            bits[bit, span] = vdd if code >> bit & 1 else 0.0
        strobe[slot * points + points // 4: slot * points + 3 * points // 4] = vdd
    return time, list(bits), strobe


def test_read_codes_bit_order_and_times():
    codes = [1, 512, 0x2AA, 0x155, 1023, 0]
    time, bits, strobe = _bridged(codes, 1.2)
    times, read = read_codes(time, bits, strobe, 1.2)
    assert read.tolist() == codes
    period = 1e-7
    step = period / 40
    expected = [(slot * 40 + 29.5) * step for slot in range(len(codes))]
    assert times == pytest.approx(expected, rel=1e-9)


def test_read_codes_interpolates_the_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    strobe = np.array([0.0, 1.2, 0.0, 0.0])
    bits = [np.array([0.0, 1.2, 1.2, 0.0])] + [np.zeros(4)] * 9
    times, read = read_codes(time, bits, strobe, 1.2)
    assert times == pytest.approx([1.5])
    assert read.tolist() == [1]


def test_read_codes_ignores_rising_edges_and_a_strobe_left_high():
    time = np.arange(6.0)
    strobe = np.array([0.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    bits = [np.ones(6)] * 10
    times, read = read_codes(time, bits, strobe, 1.0)
    assert times.size == 0 and read.size == 0


def test_read_codes_uses_vdd_for_its_threshold():
    codes = [3]
    time, bits, strobe = _bridged(codes, 1.2)
    bits = [bit * (0.25 / 1.2) if index == 1 else bit for index, bit in enumerate(bits)]
    assert read_codes(time, bits, strobe, 1.2)[1].tolist() == [1]
    with pytest.raises(ValueError):
        read_codes(time, bits, strobe, 0.6)


def test_read_codes_rejects_a_bit_between_levels():
    time, bits, strobe = _bridged([5], 1.2)
    bits[2] = np.full(time.size, 0.6)
    with pytest.raises(ValueError):
        read_codes(time, bits, strobe, 1.2)


def test_read_codes_rejects_mismatched_input():
    time, bits, strobe = _bridged([5, 6], 1.2)
    with pytest.raises(ValueError):
        read_codes(time, bits[:9], strobe, 1.2)
    with pytest.raises(ValueError):
        read_codes(time[:-1], bits, strobe, 1.2)
    with pytest.raises(ValueError):
        read_codes(time, bits, strobe[:-1], 1.2)
    short = list(bits)
    short[4] = short[4][:-1]
    with pytest.raises(ValueError):
        read_codes(time, short, strobe, 1.2)
    with pytest.raises(ValueError):
        read_codes(time, bits, strobe, 0.0)
