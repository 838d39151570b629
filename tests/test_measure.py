import numpy as np
import pytest

from model import measure

NS = 1e-9
PS = 1e-12


def sine(level=0.0, amplitude=1.0, frequency=1e9):
    t = np.linspace(0.1 * NS, 5.1 * NS, 5001)
    return t, level + amplitude * np.sin(2 * np.pi * frequency * t)


def pulses(levels, widths, ramp=PS):
    # the mid level is crossed halfway up each ramp, so crossings are exactly widths apart
    t, v, now = [0.0], [levels[0]], 0.0
    for level, width in zip(levels[1:], widths):
        now += width - ramp
        t += [now, now + ramp]
        v += [v[-1], level]
        now += ramp
    t.append(now + 1 * NS)
    v.append(v[-1])
    return np.array(t), np.array(v)


# crossings

def test_sine_rise_and_fall():
    t, v = sine()
    assert np.allclose(measure.crossings(t, v, 0.0, "rise"), np.arange(1, 6) * NS, rtol=0, atol=1e-15)
    assert np.allclose(measure.crossings(t, v, 0.0, "fall"), np.arange(0.5, 5, 1) * NS, rtol=0, atol=1e-15)


def test_crossing_level():
    t, v = sine(level=0.6, amplitude=0.3)
    rises = measure.crossings(t, v, 0.75, "rise")
    falls = measure.crossings(t, v, 0.75, "fall")
    assert np.allclose(rises, (np.arange(1, 6) + 1 / 12) * NS, rtol=0, atol=1e-15)
    assert np.allclose(falls, (np.arange(0, 5) + 5 / 12) * NS, rtol=0, atol=1e-15)


def test_crossing_interpolation():
    assert measure.crossings([0.0, 1.0], [-1.0, 3.0], 0.0, "rise") == pytest.approx([0.25])
    assert measure.crossings([0.0, 1.0], [3.0, -1.0], 0.0, "fall") == pytest.approx([0.75])
    assert measure.crossings([0.0, 1.0], [3.0, -1.0], 0.0, "rise").size == 0


def test_differential_crossings():
    t, s = sine()
    vp, vn = 2.3 + 0.2 * s, 2.3 - 0.2 * s
    assert np.allclose(measure.differential_crossings(t, vp, vn, "rise"), np.arange(1, 6) * NS, rtol=0, atol=1e-15)
    assert np.allclose(measure.differential_crossings(t, vn, vp, "rise"), np.arange(0.5, 5, 1) * NS, rtol=0, atol=1e-15)


@pytest.mark.parametrize(
    "t, v, edge",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "rise"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "rise"),
        ([0.0], [0.0], "rise"),
        ([], [], "rise"),
        ([0.0, 1.0], ["a", "b"], "rise"),
        ([0.0, 1.0], [0.0, 1.0], "up"),
    ],
)
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


def test_differential_lengths():
    with pytest.raises(ValueError):
        measure.differential_crossings([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [0.0, 1.0])


# periods, counts and ratios

def test_periods():
    assert np.allclose(measure.periods([1.0, 3.0, 6.0]), [2.0, 3.0])
    for edges in ([1.0], [], [1.0, 3.0, 2.0], [1.0, np.nan, 3.0]):
        with pytest.raises(ValueError):
            measure.periods(edges)


def test_edges_between():
    assert measure.edges_between([1.0, 2.0, 3.0, 4.0], 2.0, 4.0) == 2
    assert measure.edges_between([1.0, 2.0, 3.0, 4.0], 0.5, 1.5) == 1
    for edges, start, stop in (([], 0.0, 1.0), ([1.0], 2.0, 1.0), ([np.nan], 0.0, 1.0)):
        with pytest.raises(ValueError):
            measure.edges_between(edges, start, stop)


S_SEQUENCE = np.array([8, 1, 8, 8, 1, 1, 4, 8, 1, 4])
RATIOS = 23 + 0.375 * S_SEQUENCE
RING_PERIOD = 1 / 2.97e9


def test_ratios():
    edges = 5 * NS + RING_PERIOD * np.concatenate([[0.0], np.cumsum(RATIOS)])
    assert np.allclose(measure.ratios(edges, RING_PERIOD), RATIOS, rtol=0, atol=1e-9)
    assert np.allclose(measure.ratios(edges, RING_PERIOD / 2), 2 * RATIOS, rtol=0, atol=1e-9)
    for period in (0.0, -RING_PERIOD, np.nan):
        with pytest.raises(ValueError):
            measure.ratios(edges, period)


def test_count_errors():
    assert measure.count_errors(RATIOS, RATIOS) == 0
    for offset, errors in ((0.125, 1), (-0.125, 1), (0.01, 0), (-0.01, 0), (0.375, 1)):
        measured = RATIOS.copy()
        measured[3] += offset
        assert measure.count_errors(measured, RATIOS) == errors


def test_count_errors_missing_cycles():
    assert measure.count_errors(RATIOS[:-2], RATIOS) == 2
    assert measure.count_errors([], RATIOS) == RATIOS.size
    measured = RATIOS[:-1].copy()
    measured[0] += 0.125
    assert measure.count_errors(measured, RATIOS) == 2
    assert measure.count_errors(np.append(RATIOS, 24.5), RATIOS) == 1


def test_count_errors_bad_input():
    for measured, expected, tolerance in (
        (RATIOS, [], 1 / 16),
        ([np.nan], RATIOS, 1 / 16),
        (RATIOS, RATIOS, 0.0),
        (RATIOS, RATIOS, np.nan),
    ):
        with pytest.raises(ValueError):
            measure.count_errors(measured, expected, tolerance)


# frequency and loop sign

def test_ppm_error():
    assert measure.ppm_error(2.97e9 * (1 + 120e-6), 2.97e9) == pytest.approx(120.0)
    assert measure.ppm_error(2.97e9 * (1 - 40e-6), 2.97e9) == pytest.approx(-40.0)
    for measured, target in ((2.97e9, 0.0), (np.nan, 2.97e9), (None, 2.97e9)):
        with pytest.raises(ValueError):
            measure.ppm_error(measured, target)


@pytest.mark.parametrize(
    "charge, phase_error, gain_sign, sign",
    [
        (-1e-15, 10 * PS, -1, 1),
        (1e-15, 10 * PS, -1, -1),
        (1e-15, -10 * PS, -1, 1),
        (-1e-15, -10 * PS, -1, -1),
        (1e-15, 10 * PS, 1, 1),
        (-1e-15, 10 * PS, 1, -1),
        (0.0, 10 * PS, -1, 0),
    ],
)
def test_correction_sign(charge, phase_error, gain_sign, sign):
    assert measure.correction_sign(charge, phase_error, gain_sign) == sign


def test_correction_sign_bad_input():
    for charge, phase_error, gain_sign in ((1e-15, 0.0, -1), (np.nan, PS, -1), (1e-15, PS, 2), (None, PS, -1)):
        with pytest.raises(ValueError):
            measure.correction_sign(charge, phase_error, gain_sign)


# pulses

def test_narrowest_high_pulse_first_and_last():
    first = pulses([0, 1.2, 0, 1.2, 0, 1.2, 0], [1 * NS, 200 * PS, 1 * NS, 500 * PS, 1 * NS, 600 * PS])
    last = pulses([0, 1.2, 0, 1.2, 0, 1.2, 0], [1 * NS, 600 * PS, 1 * NS, 500 * PS, 1 * NS, 200 * PS])
    assert measure.narrowest_pulse(*first, 0.6) == pytest.approx(200 * PS, abs=1e-15)
    assert measure.narrowest_pulse(*last, 0.6) == pytest.approx(200 * PS, abs=1e-15)


def test_narrowest_low_pulse():
    t, v = pulses([1.2, 0, 1.2, 0, 1.2], [1 * NS, 500 * PS, 300 * PS, 150 * PS])
    assert measure.narrowest_pulse(t, v, 0.6) == pytest.approx(150 * PS, abs=1e-15)


def test_narrowest_pulse_needs_two_crossings():
    for t, v in (pulses([0, 1.2], [1 * NS]), ([0.0, 1.0], [0.0, 0.0])):
        with pytest.raises(ValueError):
            measure.narrowest_pulse(t, v, 0.6)


# power

def test_average_power():
    t = np.array([0.0, 0.1, 0.4, 1.0]) * 1e-6
    analog = np.full(t.size, 10e-3)
    logic = 2e-3 * t / t[-1]
    assert measure.average_power_mw(t, [(2.5, analog)]) == pytest.approx(25.0)
    assert measure.average_power_mw(t, [(2.5, analog), (1.2, logic)]) == pytest.approx(26.2)
    assert measure.average_power_mw(t + 2e-6, [(1.2, logic)]) == pytest.approx(1.2)


def test_average_power_bad_input():
    t = np.array([0.0, 1e-6, 2e-6])
    for supplies in ([], [(2.5, [1e-3, 1e-3])], [(2.5, [1e-3, np.nan, 1e-3])], [(np.nan, [1e-3] * 3)]):
        with pytest.raises(ValueError):
            measure.average_power_mw(t, supplies)
    with pytest.raises(ValueError):
        measure.average_power_mw([0.0, 2e-6, 1e-6], [(2.5, [1e-3] * 3)])


# worst

def test_worst_both_orders():
    assert measure.worst([1.0, 5.0, 3.0], "max") == 5.0
    assert measure.worst([5.0, 1.0, 3.0], "max") == 5.0
    assert measure.worst([1.0, 5.0, 3.0], "min") == 1.0
    assert measure.worst([5.0, 3.0, 1.0], "min") == 1.0
    assert measure.worst([-2.0, -7.0]) == -2.0


def test_worst_bad_input():
    for values, kind in (([], "max"), ([1.0, np.nan], "max"), ([1.0], "mean")):
        with pytest.raises(ValueError):
            measure.worst(values, kind)
