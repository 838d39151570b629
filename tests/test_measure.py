import numpy as np
import pytest

from model import mash, measure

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


# phase slope

REF_PERIOD = 1 / 120e6
K_SPREAD_OFF = 11184811


def mash_phase(cycles, k=K_SPREAD_OFF):
    """PFD phase error of an ideal loop from the MASH 1-1-1 ratio sequence, in seconds."""
    swallow = mash.swallow_sequence([k] * cycles)
    mean_ratio = 24.5 + 0.375 * k / 2**24
    ratios = 23 + 0.375 * np.array(swallow)
    return np.concatenate([[0.0], np.cumsum((ratios - mean_ratio) * REF_PERIOD / mean_ratio)])[:-1]


def lock_sequence(slope, cycles=240, offset=0.0):
    times = 2e-6 + REF_PERIOD * np.arange(cycles)
    return times, offset + slope * (times - times[0]) + mash_phase(cycles)


def test_mash_phase_is_shaped():
    # the sequence spans over 100 ps, so the end points alone would read tens of ppm
    noise = mash_phase(240)
    assert np.ptp(noise) > 100 * PS
    assert abs(noise[-1] - noise[120]) / (119 * REF_PERIOD) > 5e-6


@pytest.mark.parametrize("slope", [3e-6, -3e-6, 12e-6, -12e-6])
def test_phase_slope_under_modulator_noise(slope):
    times, errors = lock_sequence(slope)
    found, _ = measure.phase_slope(times, errors, times[120], times[-1])
    assert found == pytest.approx(slope, abs=0.3e-6)


def test_phase_slope_zero():
    times, errors = lock_sequence(0.0)
    found, _ = measure.phase_slope(times, errors, times[120], times[-1])
    assert abs(found) < 0.3e-6
    flat, mean = measure.phase_slope(times, np.full(times.size, -40 * PS), times[0], times[-1])
    assert flat == 0.0
    assert mean == pytest.approx(-40 * PS, abs=1e-18)


def test_phase_slope_keeps_to_its_window():
    # a settling ramp of 1000 ppm ahead of the window must not leak into it
    times, errors = lock_sequence(2e-6, offset=25 * PS)
    errors = errors.copy()
    errors[:120] += 1e-3 * (times[120] - times[:120])
    found, mean = measure.phase_slope(times, errors, times[120], times[-1])
    assert found == pytest.approx(2e-6, abs=0.3e-6)
    assert mean == pytest.approx(np.mean(errors[120:]), abs=1e-18)
    assert abs(mean - 25 * PS) < 200 * PS


def test_phase_slope_too_few_points():
    times, errors = lock_sequence(3e-6)
    with pytest.raises(ValueError):
        measure.phase_slope(times, errors, times[120], times[-1], minimum_points=121)
    with pytest.raises(ValueError):
        measure.phase_slope(times, errors, times[-2], times[-1])
    with pytest.raises(ValueError):
        measure.phase_slope(times[:2], errors[:2], times[0], times[1], minimum_points=2)
    with pytest.raises(ValueError):
        measure.phase_slope(times, errors, times[-1] + 1e-9, times[-1] + 1e-6)


@pytest.mark.parametrize(
    "times, errors, start, stop",
    [
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0], 0.0, 3.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 2.0, 3.0], 0.0, 3.0),
        ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0], 0.0, 3.0),
        ([0.0, 1.0, 2.0, 3.0], ["a", "b", "c", "d"], 0.0, 3.0),
        ([], [], 0.0, 3.0),
        (None, [0.0, 1.0, 2.0, 3.0], 0.0, 3.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 3.0, 0.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], np.nan, 3.0),
    ],
)
def test_phase_slope_bad_input(times, errors, start, stop):
    with pytest.raises(ValueError):
        measure.phase_slope(times, errors, start, stop, minimum_points=3)


# ten-cycle run

def test_cycle_ratios():
    ring = np.arange(200) * 0.3 * NS
    fdiv = np.array([1.0, 1.0 + 24.5 * 0.3, 1.0 + 49.875 * 0.3]) * NS
    assert np.allclose(measure.cycle_ratios(fdiv, ring), [24.5, 25.375], rtol=0, atol=1e-9)


def test_cycle_ratios_needs_ring_edges():
    with pytest.raises(ValueError):
        measure.cycle_ratios([1 * NS, 2 * NS], [1.5 * NS, 3 * NS])
    with pytest.raises(ValueError):
        measure.cycle_ratios([2 * NS, 1 * NS], np.arange(10) * NS)
    with pytest.raises(ValueError):
        measure.cycle_ratios([1 * NS], np.arange(10) * NS)


def test_bus_value():
    t = np.array([0.0, 1.0, 1.1, 2.0]) * NS
    bits = [np.array([1.2, 1.2, 0.0, 0.0]), np.array([0.0, 0.0, 1.2, 1.2]), np.array([1.2, 1.2, 1.2, 1.2])]
    assert measure.bus_value(t, bits, 0.5 * NS, 0.6) == 5
    assert measure.bus_value(t, bits, 1.5 * NS, 0.6) == 6


def test_bus_value_bad_input():
    t = np.array([0.0, 1.0]) * NS
    with pytest.raises(ValueError):
        measure.bus_value(t, [], 0.5 * NS, 0.6)
    with pytest.raises(ValueError):
        measure.bus_value(t, [np.array([0.0, 1.2])], 2 * NS, 0.6)
    with pytest.raises(ValueError):
        measure.bus_value(t, [np.array([0.0, np.nan])], 0.5 * NS, 0.6)


def test_retime_latency():
    mux = np.array([1.0, 1.3, 1.6, 1.9]) * NS
    fdmp = np.array([1.45, 1.95]) * NS
    assert measure.retime_latency(2.4 * NS, mux, fdmp) == pytest.approx(0.5 * NS, abs=1e-15)
    assert measure.retime_latency(1.9 * NS, mux, fdmp) == pytest.approx(0.6 * NS, abs=1e-15)


def test_retime_latency_missing_edges():
    with pytest.raises(ValueError):
        measure.retime_latency(1 * NS, [0.5 * NS], [1.5 * NS])
    with pytest.raises(ValueError):
        measure.retime_latency(2 * NS, [1.5 * NS], [1 * NS])


def test_net_charge_sign():
    falling = np.array([1.3, 1.29])
    rising = np.array([1.3, 1.31])
    assert measure.net_charge([(73e-12, falling), (1e-12, rising)]) == pytest.approx(-0.72e-12, rel=1e-9)
    assert measure.net_charge([(1e-12, falling), (73e-12, rising)]) == pytest.approx(0.72e-12, rel=1e-9)


def test_net_charge_bad_input():
    with pytest.raises(ValueError):
        measure.net_charge([])
    with pytest.raises(ValueError):
        measure.net_charge([(-1e-12, np.array([1.0, 1.1]))])
    with pytest.raises(ValueError):
        measure.net_charge([(1e-12, np.array([1.0]))])


def test_pair_edges_both_signs_and_missing():
    ref = np.array([10.0, 18.0, 26.0, 34.0]) * NS
    fdiv = np.array([2.0, 10.4, 17.7, 34.2]) * NS
    paired = measure.pair_edges(fdiv, ref, 4 * NS)
    assert np.allclose(paired[[0, 1, 3]], np.array([10.4, 17.7, 34.2]) * NS, rtol=0, atol=1e-15)
    assert np.isnan(paired[2])


def test_pair_edges_bad_input():
    with pytest.raises(ValueError):
        measure.pair_edges([9.0 * NS, 11.0 * NS], [10.0 * NS], 4 * NS)
    with pytest.raises(ValueError):
        measure.pair_edges([10.0 * NS], [10.0 * NS], 0.0)
    with pytest.raises(ValueError):
        measure.pair_edges([10.0 * NS], [], 4 * NS)


def test_analysis_seconds_reads_and_adds_rusage_lines():
    log = "Note: x\nTotal analysis time (seconds) = 37.5\nother\nTotal analysis time (seconds) = 2.5 \n"
    assert measure.analysis_seconds(log) == pytest.approx(40.0)


def test_analysis_seconds_without_a_line_fails():
    with pytest.raises(ValueError, match="no analysis time"):
        measure.analysis_seconds("Total elapsed time (seconds) = 3\n")


def test_analysis_seconds_garbled_line_fails():
    with pytest.raises(ValueError, match="unreadable"):
        measure.analysis_seconds("Total analysis time (seconds) = lots\n")
