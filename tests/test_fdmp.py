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


def test_timed_model_gives_base_plus_step_for_every_pair():
    # every (p, d) pair after either MC, so each MC change meets each phase
    seen = set()
    for start in range(8):
        for previous in (True, False):
            for mc_high in (True, False):
                sequence = [previous] * 9 + [mc_high] * 9
                edges = fdmp.edge_steps(sequence + [True], start)
                phase = start
                for k, value in enumerate(sequence):
                    period, following, _ = fdmp.step(value, phase)
                    assert edges[k + 1] - edges[k] == 8 * fdmp.BASE[value] + fdmp.STEP[value]
                    assert period == Fraction(edges[k + 1] - edges[k], 8)
                    seen.add((phase, value, sequence[k - 1] if k else previous))
                    phase = following
    assert len(seen) == 8 * 2 * 2


def test_timed_model_gives_the_sequence_ratios():
    for start in range(8):
        assert fdmp.timed_ratios(SEQUENCE, start) == [23 + Fraction(3, 8) * s for s in SEQUENCE]
    assert fdmp.timed_ratios([1, 4, 8]) == [Fraction(187, 8), Fraction(49, 2), Fraction(26)]


def test_the_fdmp_edge_keeps_the_first_cut_timing():
    for phase in range(8):
        assert fdmp.sampling_edge(0, phase) == 2 + phase
        assert fdmp.sampling_edge(0, phase, "relatch_all") == 6 + phase


def test_each_path_samples_two_to_five_steps_after_its_data():
    delays = [fdmp.sampling_edge(0, p) - fdmp.data_edge(0, p) for p in range(8)]
    assert delays == [2, 3, 4, 5, 2, 3, 4, 5]
    assert [fdmp.data_edge(16, p) for p in (3, 4)] == [16, 20]


def test_relatching_every_phase_breaks_the_count():
    # MC low to high at p = 0 takes one ring period too many, MC low at p = 7 one too few
    late_mc = fdmp.edge_steps([False, True, True], 6, "relatch_all")
    assert Fraction(late_mc[2] - late_mc[1], 8) == Fraction(31, 8)
    late_carry = fdmp.edge_steps([False, False, True], 5, "relatch_all")
    assert Fraction(late_carry[2] - late_carry[1], 8) == Fraction(9, 4)
    periods = set(fdmp.timed_periods(fdmp.mc_sequence(SEQUENCE), 0, "relatch_all"))
    assert {Fraction(31, 8), Fraction(9, 4)} <= periods
    assert fdmp.timed_ratios(SEQUENCE, 0, "relatch_all")[5] == Fraction(195, 8)


def test_the_same_latencies_pass_the_two_step_path():
    # the variant fails on timing alone: with instant MC and carry it counts right too
    assert fdmp.timed_ratios(SEQUENCE, 0, "relatch_all", mc_steps=0, carry_steps=0) == \
        [23 + Fraction(3, 8) * s for s in SEQUENCE]
    assert fdmp.timed_ratios(SEQUENCE, 0, mc_steps=5.5, carry_steps=6.5) == \
        [23 + Fraction(3, 8) * s for s in SEQUENCE]
    assert fdmp.timed_ratios(SEQUENCE, 0, mc_steps=6.5) != [23 + Fraction(3, 8) * s for s in SEQUENCE]


@pytest.mark.parametrize("path", ["single", "", None])
def test_unknown_path_raises(path):
    with pytest.raises(ValueError):
        fdmp.edge_steps([True], 0, path)


def test_garbled_timed_input_raises():
    with pytest.raises(ValueError):
        fdmp.edge_steps([], 0)
    with pytest.raises(ValueError):
        fdmp.edge_steps([True, 1], 0)
    with pytest.raises(ValueError):
        fdmp.edge_steps([True], 8)
