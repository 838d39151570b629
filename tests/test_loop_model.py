import math
from dataclasses import replace

import numpy as np
import pytest

from model import loop as model
from model.mash import swallow_sequence


def textbook_loop(b=20.0, **options):
    """Second-order filter whose crossover sits at the geometric mean of zero and pole, where the
    margin peaks at atan((b - 1) / (2 sqrt b)); Icp from the closed form of |Z| there."""
    r1, c1 = 4.85e3, 73e-12
    c2 = c1 / (b - 1)
    tz = r1 * c1
    tp = r1 * c1 * c2 / (c1 + c2)
    wc = math.sqrt(1 / (tz * tp))
    kvco = -1e9
    n = 24.75
    icp = n * wc**2 * (c1 + c2) / abs(kvco) * math.sqrt((1 + (wc * tp)**2) / (1 + (wc * tz)**2))
    values = dict(icp=icp, kvco=kvco, n=n, r1=r1, c1=c1, c2=c2, r3=0.0, c3=0.0, ref_hz=1e15)
    values.update(options)
    return model.Loop(**values), wc / (2 * math.pi)


def test_textbook_crossover_and_margin():
    loop, centre = textbook_loop()
    assert model.crossover_hz(loop) == pytest.approx(centre, rel=1e-4)
    assert model.phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(19 / (2 * math.sqrt(20)))),
                                                         abs=0.02)


def test_crossover_scales_with_pump_current():
    loop, _ = textbook_loop()
    low = model.crossover_hz(replace(loop, icp=loop.icp / 2))
    high = model.crossover_hz(loop)
    assert 1.3 < high / low < 2.0


def test_delay_costs_margin_in_proportion():
    loop, _ = textbook_loop()
    late = model.Loop(**{**loop.__dict__, "ref_hz": 120e6, "latency": 400e-12})
    fc = model.crossover_hz(loop)
    expected = 360 * fc * (0.5 / 120e6 + 400e-12)
    assert model.crossover_hz(late) == pytest.approx(fc, rel=1e-9)
    assert model.phase_margin_deg(loop) - model.phase_margin_deg(late) == pytest.approx(expected, rel=1e-6)


def test_impedance_matches_nodal_solution():
    loop = model.Loop(icp=70e-6, kvco=-1e9, n=24.75, r1=4.85e3, c1=73e-12, c2=3.9e-12, r3=4e3, c3=1e-12,
                      c_load=0.2e-12)
    for f in (1e5, 2e6, 3e7):
        s = 2j * math.pi * f
        # nodes nz, vcp, vctrl
        g1, g3, c3 = 1 / loop.r1, 1 / loop.r3, loop.c3 + loop.c_load
        y = np.array([[g1 + s * loop.c1, -g1, 0], [-g1, g1 + g3 + s * loop.c2, -g3], [0, -g3, g3 + s * c3]])
        v = np.linalg.solve(y, np.array([0, 1, 0]))
        assert model.impedance(loop, s) == pytest.approx(v[2], rel=1e-9)
    third = model.Loop(**{**loop.__dict__, "ref_hz": 1e15})
    second = model.Loop(**{**third.__dict__, "r3": 0.0, "c3": 0.0, "c_load": 0.0})
    assert model.phase_margin_deg(third) < model.phase_margin_deg(second) - 2


def test_no_crossing_fails():
    loop, _ = textbook_loop()
    with pytest.raises(ValueError):
        model.crossover_hz(replace(loop, icp=0.0))
    with pytest.raises(ValueError):
        model.crossover_hz(loop, low=1e8, high=1e9)


def second_order_error(t, e0, wn, zeta):
    wd = wn * math.sqrt(1 - zeta**2)
    return e0 * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t))


@pytest.mark.parametrize("e0", [1e-9, -0.6e-9])
def test_phase_step_matches_second_order_loop(e0):
    # a fast reference, a negligible C2 and R3 C3, and a fixed ratio leave the classic loop
    ref_hz, n = 1e9, 24.5
    loop = model.Loop(icp=40e-6, kvco=-1e9, n=n, r1=2e3, c1=100e-12, c2=1e-16, r3=1.0, c3=1e-17,
                      ref_hz=ref_hz)
    wn = math.sqrt(loop.icp * abs(loop.kvco) / (n * loop.c1))
    zeta = loop.icp * abs(loop.kvco) * loop.r1 / n / (2 * wn)
    assert 0.3 < zeta < 0.9
    f0, v0 = n * ref_hz, 1.2
    cycles = 3000
    run = model.simulate(loop, f0, v0, v0, e0, cycles, s_values=[4] * (cycles + 4))
    t = run.reference - run.reference[0]
    expected = second_order_error(t, e0, wn, zeta)
    assert np.max(np.abs(run.phase_error - expected)) < 0.03 * abs(e0)
    assert run.frequency[-2] == pytest.approx(f0, rel=1e-4)


def test_frequency_offset_settles_to_the_lock_voltage():
    loop = model.Loop(icp=70e-6, kvco=-1e9, n=24.5, r1=4.85e3, c1=73e-12, c2=3.9e-12, r3=4e3,
                      c3=1e-12, latency=400e-12)
    f0, v0 = 24.5 * 120e6, 1.2
    start = v0 + 0.02
    run = model.simulate(loop, f0, v0, start, 0.0, 1500, s_values=[4] * 1504)
    assert run.vctrl[-1] == pytest.approx(v0, abs=2e-4)
    assert abs(run.phase_error[-1]) < 5e-12
    # a vctrl 20 mV high runs the ring 20 MHz slow, so fdiv falls behind first
    assert run.phase_error[3] > 50e-12


def test_relock_from_droop_and_both_restart_signs():
    loop = model.Loop(icp=70e-6, kvco=-1e9, n=model.mean_ratio(model.K_SPREAD_OFF), r1=4.85e3, c1=73e-12,
                      c2=3.9e-12, r3=4e3, c3=1e-12, latency=400e-12)
    f0, v0 = 2.97e9, 1.2
    times = []
    for error in (1.1e-9, -1.1e-9):
        seconds, _ = model.relock_time(loop, f0, v0, v0, v0 + 0.01, error, 1000)
        assert seconds is not None
        times.append(seconds)
    assert 0.2e-6 < min(times) < max(times) < 4e-6
    seconds, _ = model.relock_time(loop, f0, v0, v0, v0 + 0.01, 1.1e-9, 60)
    assert seconds is None


def test_droop_is_charge_over_capacitance():
    loop = model.Loop(icp=70e-6, kvco=-1e9, n=24.75, r1=4.85e3, c1=73e-12, c2=3.9e-12, r3=4e3, c3=1e-12)
    moved = model.droop(loop, 1.2, lambda v: -2e-9, 1e-3)
    assert 1.2 - moved == pytest.approx(2e-9 * 1e-3 / 77.9e-12, rel=1e-9)


def test_short_swallow_sequence_fails():
    loop = model.Loop(icp=70e-6, kvco=-1e9, n=24.5, r1=4.85e3, c1=73e-12, c2=3.9e-12, r3=4e3, c3=1e-12)
    with pytest.raises(ValueError):
        model.simulate(loop, 2.94e9, 1.2, 1.2, 1e-9, 100, s_values=[4] * 50)


def test_white_noise_integral_and_jitter():
    f = np.logspace(5, math.log10(60e6), 400)
    assert model.integrate(f, np.full_like(f, 1e-12)) == pytest.approx(1e-12 * (60e6 - 100e3), rel=1e-9)
    assert model.jitter_s(1e-6, 1e9) == pytest.approx(1e-3 / (2 * math.pi * 1e9))
    with pytest.raises(ValueError):
        model.integrate(f[f < 1e7], np.full(np.count_nonzero(f < 1e7), 1e-12))


def test_random_walk_integral():
    # a 1/f^2 density integrates to a (1/low - 1/high)
    f = np.logspace(5, math.log10(60e6), 4000)
    assert model.integrate(f, 1e-2 / f**2) == pytest.approx(1e-2 * (1 / 100e3 - 1 / 60e6), rel=1e-4)


def test_modulator_noise_follows_third_order_shaping():
    loop = model.Loop(icp=1.0, kvco=-1e9, n=24.6, r1=4.85e3, c1=73e-12, c2=3.9e-12, r3=4e3, c3=1e-12,
                      ref_hz=120e6)
    s = swallow_sequence([1234567 + 7919 * 3] * 2**16)
    f = np.array([5e6, 10e6, 20e6])
    shaped = model.modulator_noise(loop, f, s)
    transfer = np.abs(model.closed_loop(loop, f) / loop.n)**2
    quantised = 2 * 0.375**2 / 12 / 120e6 * (2 * np.sin(np.pi * f / 120e6))**4
    ratio_db = 10 * np.log10(shaped / ((2 * math.pi)**2 * quantised * transfer))
    assert np.all(np.abs(ratio_db) < 1.5)


def test_reference_noise_gains_n_squared_inside_the_loop():
    loop, _ = textbook_loop()
    inside = model.reference_noise(loop, np.array([1e3]), -150)[0]
    assert inside == pytest.approx(2e-15 * loop.n**2, rel=0.02)


def test_resistor_noise_is_thermal_times_gain():
    loop = model.Loop(icp=70e-6, kvco=-1e9, n=24.75, r1=4.85e3, c1=73e-12, c2=3.9e-12, r3=4e3, c3=1e-12)
    f = np.array([3e6])
    # far above the loop, C2 shorts vcp, and R1 reaches vctrl through C2 and the R3 C3 pole
    density = model.resistor_noise(loop, f, loop.r1, 300.0, "r1")
    s = 2j * math.pi * 3e6
    y1 = 1 / (loop.r1 + 1 / (s * loop.c1))
    y_cp = s * loop.c2 + y1 + 1 / (loop.r3 + 1 / (s * loop.c3))
    to_vctrl = abs(y1 / y_cp / (1 + s * loop.r3 * loop.c3))**2
    expected = 4 * model.BOLTZMANN * 300 * loop.r1 * to_vctrl * (1e9 / 3e6)**2
    expected *= abs(model.error_transfer(loop, f)[0])**2
    assert density[0] == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        model.resistor_noise(loop, f, 1e3, 300.0, "r2")


def test_ring_noise_from_sensitivity():
    # a flat sensitivity and white noise give gamma^2 S / w^2 in the baseband alone
    gamma = np.full(16, 2e12)
    freqs = np.array([1e5, 1e8])
    density = np.full((16, 2), 1e-22)
    f = np.array([1e6])
    expected = (2e12)**2 * 1e-22 / (2 * math.pi * 1e6)**2
    got = model.ring_free_running(f, gamma, density, freqs, np.full(16, 1e-22))
    assert got[0] == pytest.approx(expected, rel=1e-9)
    # a sensitivity of zero mean keeps only the folded white noise
    gamma = 2e12 * np.sin(2 * np.pi * np.arange(16) / 16)
    got = model.ring_free_running(f, gamma, density, freqs, np.full(16, 1e-22))
    assert got[0] == pytest.approx(0.5 * expected, rel=1e-9)


def test_carrier_reads_zero_db_and_a_sweep_reads_the_spread():
    fs = 120e6
    carrier = 2.97e9
    t = np.arange(3 * model.TRIANGLE_PERIODS) / fs
    assert model.spectrum_peak(carrier * t, fs, carrier) == pytest.approx(1.0, rel=0.02)
    # a sweep ten times slower puts about thirty lines in the filter, so the reading is its noise
    # bandwidth over the 15 MHz width, plus up to 2 dB of the ripple that a linear sweep has at its ends
    period = 10 * model.TRIANGLE_PERIODS
    k = model.triangle(3 * period, step=model.TRIANGLE_STEP / 10, period=period)
    offset = (np.asarray(k, dtype=float) - model.K_SPREAD_OFF) * 0.375 / 2**24 * 120e6
    phase = np.cumsum(carrier + offset) / fs
    reading = model.spectrum_peak(phase, fs, carrier)
    width = -offset.min()
    assert width == pytest.approx(15e6, rel=0.01)
    expected_db = 10 * math.log10(1.0645 * 100e3 / width)
    assert expected_db - 0.5 < 10 * math.log10(reading) < expected_db + 2.0
    with pytest.raises(ValueError):
        model.spectrum_peak(phase[:2000], fs, carrier)


def test_triangle_turns_at_both_ends():
    k = model.triangle(2 * model.TRIANGLE_PERIODS)
    assert k[0] == model.K_SPREAD_OFF
    assert 0 <= k.min() - model.K_SPREAD_LOW < model.TRIANGLE_STEP
    assert k[model.TRIANGLE_PERIODS] == model.K_SPREAD_OFF
    assert k[1] - k[0] == -model.TRIANGLE_STEP


def test_filter_values_from_ac_response():
    r1, c1, c2, r3, c3 = 4.85e3, 73e-12, 3.9e-12, 4e3, 1.1e-12
    f = np.logspace(3, 8, 11)
    nodes = []
    for frequency in f:
        s = 2j * math.pi * frequency
        g1, g3 = 1 / r1, 1 / r3
        y = np.array([[g1 + s * c1, -g1, 0], [-g1, g1 + g3 + s * c2, -g3], [0, -g3, g3 + s * c3]])
        nodes.append(np.linalg.solve(y, np.array([0, 1, 0])))
    nz, cp, ctrl = np.array(nodes).T
    values = model.filter_from_ac(f, cp, nz, ctrl)
    for name, expected in (("r1", r1), ("c1", c1), ("c2", c2), ("r3", r3), ("c3", c3)):
        assert values[name] == pytest.approx(expected, rel=1e-6)
    # swapped nodes give a non-physical answer, which must fail
    with pytest.raises(ValueError):
        model.filter_from_ac(f, nz, cp, ctrl)
    with pytest.raises(ValueError):
        model.filter_from_ac(f[:2], cp[:2], nz[:2], ctrl[:2])


def damped(t, amplitude=1e-9, decay=0.3e-6, hz=0.8e6):
    return amplitude * np.exp(-t / decay) * np.cos(2 * np.pi * hz * t)


def test_step_difference_of_known_responses():
    t = np.arange(200) / 120e6
    response = damped(t)
    assert model.step_difference_pct(response, response, 1e-9) == 0.0
    assert model.step_difference_pct(1.5 * response, response, 1e-9) == pytest.approx(50.0, rel=1e-9)
    assert model.step_difference_pct(response, 1.5 * response, 2e-9) == pytest.approx(25.0, rel=1e-9)
    assert model.step_difference_pct(-response, response, 1e-9) == pytest.approx(200.0, rel=1e-9)
    # a ramp from 1 ns to zero over 200 cycles, two cycles late, is 2/200 of the step off throughout
    ramp = 1e-9 * (1 - np.arange(200) / 200)
    late = np.concatenate([[1e-9, 1e-9], ramp[:-2]])
    assert model.step_difference_pct(late, ramp, 1e-9) == pytest.approx(1.0, rel=1e-9)
    # the step's sign does not matter, its size does
    assert model.step_difference_pct(1.5 * response, response, -1e-9) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("measured, modelled, step", [
    (np.zeros(10), np.zeros(9), 1e-9),
    (np.zeros(1), np.zeros(1), 1e-9),
    (np.array([0.0, np.nan, 0.0]), np.zeros(3), 1e-9),
    (np.zeros(3), np.array([0.0, np.inf, 0.0]), 1e-9),
    (np.zeros(3), np.zeros(3), 0.0),
    (np.zeros(3), np.zeros(3), float("nan")),
    (np.zeros((3, 2)), np.zeros((3, 2)), 1e-9),
])
def test_step_difference_fails_on_missing_or_garbled_input(measured, modelled, step):
    with pytest.raises(ValueError):
        model.step_difference_pct(measured, modelled, step)


def test_paired_errors_match_edges_and_fail_on_a_missing_one():
    period = 1 / 120e6
    run_times = 6e-9 + period * np.arange(50)
    model_times = run_times[::-1][::-1] + 3e-12
    errors = np.arange(50) * 1e-12
    _, run, paired = model.paired_errors(run_times, errors, model_times, 2 * errors, run_times[10], run_times[20],
                                         period / 100)
    assert np.allclose(run, errors[10:20]) and np.allclose(paired, 2 * errors[10:20])
    with pytest.raises(ValueError):
        model.paired_errors(run_times, errors, np.delete(model_times, 15), np.delete(errors, 15), run_times[10],
                            run_times[20], period / 100)
    with pytest.raises(ValueError):
        model.paired_errors(run_times, errors, model_times + period / 2, errors, run_times[10], run_times[20],
                            period / 100)
    with pytest.raises(ValueError):
        model.paired_errors(run_times, errors[:-1], model_times, errors, 0, 1, period / 100)


def test_phase_and_ratio_step_figures():
    period = 1 / 120e6
    times = 6e-9 + period * np.arange(500)
    step_time = times[400]
    response = damped(times - times[0], 1.5e-9) + 0.2e-9 * (times >= step_time) * np.sin(
        2 * np.pi * 1e6 * (times - step_time))
    scaled = response.copy()
    scaled[times < step_time] *= 1.1
    phase = model.phase_step_pct(times, scaled, times, response, times[0], step_time, 1.5e-9, period / 100)
    expected = 100 * 0.1 * np.max(np.abs(response[times < step_time])) / 1.5e-9
    assert phase == pytest.approx(expected, rel=1e-9)

    # an offset that each response carries through the step is no difference
    window = (step_time - 1e-6, step_time)
    peak = model.ratio_step_peak(times, response, window, times[-1] + period)
    assert peak == pytest.approx(0.2e-9, rel=0.02)
    assert model.ratio_step_pct(times, response + 50e-12, times, response, window, times[-1] + period, peak,
                                period / 100) == pytest.approx(0.0, abs=1e-9)
    wrong = response - 2 * 0.2e-9 * (times >= step_time) * np.sin(2 * np.pi * 1e6 * (times - step_time))
    assert model.ratio_step_pct(times, wrong, times, response, window, times[-1] + period, peak,
                                period / 100) == pytest.approx(200.0, rel=0.03)
    with pytest.raises(ValueError):
        model.ratio_step_peak(times, response, (times[-1], times[-1] + 1e-6), times[-1] + 2e-6)


def test_fractional_swallow_gives_the_mean_ratio():
    assert model.ratio(model.fractional_swallow(24.75)) == pytest.approx(24.75, abs=1e-12)
    assert model.fractional_swallow(24.5) == pytest.approx(4.0)
