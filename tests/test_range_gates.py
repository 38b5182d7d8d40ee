import pytest

from iguana_tick.sizing.loop import carry_weight


def test_carry_weight_of_two_bits_by_hand():
    # Elmore sums 5, 2, 3, 0 for codes 0 to 3: changes -3, +1, -3 with a mean of -5/3, so the carry
    # from code 1 to 2 departs from the mean by 8/3
    assert carry_weight((1, 2)) == pytest.approx(8 / 3)


def test_carry_weight_of_four_bits_peaks_at_the_top_carry():
    # code 0 sums 37 and code 15 sums 0, so the mean change is -37/15; code 7 sums 8 and code 8 sums 29
    assert carry_weight((1, 2, 4, 8)) == pytest.approx(21 + 37 / 15)


def test_carry_weight_grows_with_the_bits():
    weights = [carry_weight(tuple(2 ** bit for bit in range(bits))) for bits in (2, 3, 4, 5)]
    assert weights == sorted(weights) and len(set(weights)) == 4
