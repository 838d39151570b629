import math

import numpy as np
import pytest

from tb import preset
from tb.drift import SEARCH_GHZ


def step_response(v0, v1, start, tau, stop, points=20001):
    t = np.linspace(0, stop, points)
    v = np.where(t < start, v0, v1 + (v0 - v1) * np.exp(-(t - start) / tau))
    return t, v


def test_settled_known_answer():
    t = np.linspace(0, 1e-6, 1001)
    v = 1.2 + 0.1 * (t > 0.5e-6)
    assert preset.settled(t, v, 1e-6) == pytest.approx(1.3)
    assert preset.settled(t, v, 0.4e-6) == pytest.approx(1.2)
    assert preset.settled(t, 2 * v, 1e-6) == pytest.approx(2.6)


def test_settled_outside_the_waveform_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        preset.settled(t, np.ones_like(t), 1.5e-6)
    with pytest.raises(ValueError):
        preset.settled(t, np.ones(5), 1e-6)


def test_settle_time_of_an_exponential():
    # 0.25 V to within 2.5 mV takes tau ln 100
    tau = 200e-9
    t, v = step_response(1.2, 0.95, 1e-6, tau, 4e-6)
    expected = tau * math.log(0.25 / 2.5e-3)
    assert preset.settle_time(t, v, 1e-6, 4e-6) == pytest.approx(expected, rel=0.01)

    # twice the time constant, twice the time; a rising step the same
    t, v = step_response(1.2, 0.95, 1e-6, 2 * tau, 5e-6)
    assert preset.settle_time(t, v, 1e-6, 5e-6) == pytest.approx(2 * expected, rel=0.01)
    t, v = step_response(0.95, 1.2, 1e-6, tau, 4e-6)
    assert preset.settle_time(t, v, 1e-6, 4e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_past_the_end_reads_the_whole_window():
    t, v = step_response(1.2, 0.7, 1e-6, 2e-6, 3e-6)
    assert preset.settle_time(t, v, 1e-6, 3e-6) > 1.8e-6


def test_settle_time_bad_window_fails():
    t, v = step_response(1.2, 0.95, 1e-6, 200e-9, 4e-6)
    with pytest.raises(ValueError):
        preset.settle_time(t, v, 4e-6, 1e-6)
    with pytest.raises(ValueError):
        preset.settle_time(t, v, 1e-6, 5e-6)
    with pytest.raises(ValueError):
        preset.settle_time(t, v, 1e-6, 4e-6, tolerance=0)


def test_levels_read_each_state():
    times = preset.timing()
    t = np.linspace(0, times["stop"], 200001)
    vpreset = np.full_like(t, 1.19)
    vctrl = np.select([t < times["dn"], t < times["up"], t < times["back"]], [1.19, 0.94, 1.44], 1.19)
    vctrl_levels, vpreset_levels = preset.levels({"time": t, "v(vctrl)": vctrl, "v(vpreset)": vpreset}, times)
    assert vctrl_levels["neither"] == pytest.approx(1.19)
    assert vctrl_levels["dn"] == pytest.approx(0.94)
    assert vctrl_levels["up"] == pytest.approx(1.44)
    assert vctrl_levels["back"] == pytest.approx(1.19)
    assert vpreset_levels["dn"] == pytest.approx(1.19)


def test_timing_follows_the_sequencer():
    times = preset.timing(120e6)
    assert times["wait"] == pytest.approx(256 / 120e6)
    assert times["up"] - times["dn"] == pytest.approx(1280 / 120e6)
    assert times["stop"] - times["back"] == pytest.approx(256 / 120e6)
    with pytest.raises(ValueError):
        preset.timing(0)


def test_counts_gain_sign_and_size():
    # the ring's gain is negative, so the count at the lower voltage is the larger
    assert preset.counts_gain(3.1e9, 2.8e9) == pytest.approx(-0.6e9)
    assert preset.counts_gain(2.8e9, 3.1e9) == pytest.approx(0.6e9)
    assert preset.counts_gain(3.1e9, 2.8e9, offset=0.125) == pytest.approx(-1.2e9)
    with pytest.raises(ValueError):
        preset.counts_gain(3.1e9, 2.8e9, offset=0)


def test_step_gain_known_answer_and_sign():
    assert preset.step_gain(3.0e9, 2.94e9) == pytest.approx(-0.6e9)
    assert preset.step_gain(3.0e9, 2.94e9, step=0.05) == pytest.approx(-1.2e9)
    with pytest.raises(ValueError):
        preset.step_gain(2.94e9, 3.0e9)
    with pytest.raises(ValueError):
        preset.step_gain(3.0e9, float("nan"))


def test_gain_error_both_ways():
    assert preset.gain_error_pct(-0.66e9, -0.6e9) == pytest.approx(10)
    assert preset.gain_error_pct(-0.54e9, -0.6e9) == pytest.approx(10)
    assert preset.gain_error_pct(-0.3e9, -0.6e9) == pytest.approx(50)
    assert preset.gain_error_pct(-1.2e9, -0.6e9) == pytest.approx(100)


def test_gain_error_garbled_fails():
    with pytest.raises(ValueError):
        preset.gain_error_pct(0.6e9, -0.6e9)
    with pytest.raises(ValueError):
        preset.gain_error_pct(-0.6e9, 0)
    with pytest.raises(ValueError):
        preset.gain_error_pct(float("nan"), -0.6e9)


def test_nearer_neighbour_by_the_law():
    # 1/f = 0.3 + 0.005 code (GHz): code 7 runs at 2.985 GHz and code 8 at 2.941 GHz, which is nearer
    law = (0.3, 0.005)
    ghz = {code: 1 / (law[0] + law[1] * code) for code in range(16)}
    assert abs(ghz[8] - SEARCH_GHZ) < abs(ghz[7] - SEARCH_GHZ)
    assert preset.nearer_neighbour(7, ghz[7], law) == 8
    assert preset.nearer_neighbour(8, ghz[8], law) is None

    # a band measured well above the target moves up the bank, one well below moves down
    assert preset.nearer_neighbour(7, 3.02, law) == 8
    assert preset.nearer_neighbour(8, 2.90, law) == 7
    assert preset.nearer_neighbour(0, 2.5, law) is None
    assert preset.nearer_neighbour(15, 3.5, law) is None
    with pytest.raises(ValueError):
        preset.nearer_neighbour(8, 0, law)
