import pytest

from kerf.encoder import bubble_filter, encode


def thermometer(count):
    return [1] * count + [0] * (32 - count)


@pytest.mark.parametrize("count", range(32))
def test_clean_thermometer(count):
    assert encode(thermometer(count)) == (count, 0)


def test_overflow():
    assert encode(thermometer(32)) == (31, 1)


def test_clearing_pattern_reads_early():
    bits = [0] * 20 + [1] * 12
    assert encode(bits) == (0, 0)


def test_bubbles_are_filtered():
    bits = thermometer(20)
    bits[10] = 0
    assert encode(bits) == (20, 0)
    bits = thermometer(20)
    bits[25] = 1
    assert encode(bits) == (20, 0)


def test_filter_edges():
    assert bubble_filter([1] + [0] * 31)[0] == 1
    assert bubble_filter([0] * 31 + [1])[31] == 0


@pytest.mark.parametrize("bits", [[1] * 31, [2] + [0] * 31])
def test_bad_bits_fail(bits):
    with pytest.raises(ValueError):
        encode(bits)
