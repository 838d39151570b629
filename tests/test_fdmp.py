from fractions import Fraction

import pytest

from model import fdmp

SEQUENCE = [8, 1, 8, 8, 1, 1, 4, 8, 1, 4]


@pytest.mark.parametrize("start", range(8))
def test_every_period_is_one_of_two(start):
    periods = fdmp.fdmp_periods(fdmp.mc_sequence(SEQUENCE), start)
    assert len(periods) == 8 * len(SEQUENCE)
    assert set(periods) == {Fraction(23, 8), Fraction(13, 4)}


@pytest.mark.parametrize("start", range(8))
def test_mc_sense(start):
    assert fdmp.fdmp_periods([True] * 16, start) == [Fraction(23, 8)] * 16
    assert fdmp.fdmp_periods([False] * 16, start) == [Fraction(13, 4)] * 16


def test_wrap_takes_the_carry():
    # 0 + 7 stays in the period, 1 + 7 wraps to 0 and adds a count; a mux-clocked counter gives 1.875
    assert fdmp.step(True, 0) == (Fraction(23, 8), 7, False)
    assert fdmp.step(True, 1) == (Fraction(23, 8), 0, True)
    assert fdmp.step(False, 6) == (Fraction(13, 4), 0, True)
    assert fdmp.step(False, 5) == (Fraction(13, 4), 7, False)


@pytest.mark.parametrize("s, expected", [(1, 23.375), (4, 24.5), (8, 26.0)])
def test_known_ratios(s, expected):
    assert fdmp.ratio(s) == expected
    for start in range(8):
        assert fdmp.division_ratios([s], start) == [expected]


def test_sequence_ratios():
    ratios = fdmp.division_ratios(SEQUENCE, 3)
    assert ratios == [23 + Fraction(3, 8) * s for s in SEQUENCE]
    assert float(sum(ratios)) == 246.5


def test_swallow_holds_mc_low_first():
    assert fdmp.swallow_mc(3) == [False, False, False, True, True, True, True, True]
    assert fdmp.swallow_mc(8) == [False] * 8


@pytest.mark.parametrize("s", [0, 9, 2.5, "4", None, True])
def test_garbled_s_raises(s):
    with pytest.raises(ValueError):
        fdmp.ratio(s)
    with pytest.raises(ValueError):
        fdmp.division_ratios([4, s])


@pytest.mark.parametrize("phase", [-1, 8, 1.0, None])
def test_garbled_phase_raises(phase):
    with pytest.raises(ValueError):
        fdmp.fdmp_periods([True], phase)


def test_garbled_mc_raises():
    with pytest.raises(ValueError):
        fdmp.step(1, 0)
