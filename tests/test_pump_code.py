import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import pump_code


def crossover_hz(icp_kvco):
    """Unity-gain frequency of Icp |Kvco| Z(s) / (N s) with the loop filter and 0.2 pF of gate load."""
    r1, c1, c2, r3, c3 = 4.85e3, 73e-12, 3.9e-12, 4e3, 1.2e-12

    def gain(f):
        s = 2j * math.pi * f
        admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
        z = 1 / admittance / (1 + s * r3 * c3)
        return abs(icp_kvco * z / (24.75 * s)) - 1

    return brentq(gain, 1e5, 1e8)


def boundary_gains():
    currents = pump_code.CODE_CURRENTS_A
    return [pump_code.ICP_KVCO / math.sqrt(low * high) for low, high in zip(currents, currents[1:])]


def test_design_product_gives_2_mhz():
    assert crossover_hz(pump_code.ICP_KVCO) == pytest.approx(2e6, rel=0.005)


def test_typical_gain_picks_code_1_within_5_percent():
    # ring gain at the typical lock point (band 7, 1.140 V), and the sequencer's secant over vpreset -+ 0.25 V
    for gain in (-0.5265e9, -0.5325e9):
        code = pump_code.pick(gain)
        assert code == 1
    assert crossover_hz(pump_code.CODE_CURRENTS_A[code] * 0.5265e9) == pytest.approx(2e6, rel=0.05)


# sequencer gains at fast and -40 C, tt, tt at 125 C, and slow at 125 C
@pytest.mark.parametrize("gain, code", [(-0.673e9, 0), (-0.5325e9, 1), (-0.434e9, 2), (-0.358e9, 3)])
def test_corner_gains(gain, code):
    assert pump_code.pick(gain) == code
    assert pump_code.pick(-gain) == code


def test_levels_about_1_19_apart():
    steps = np.diff(np.log(pump_code.CODE_CURRENTS_A))
    assert np.all(steps > math.log(1.12))
    assert np.all(steps < math.log(1.25))


@pytest.mark.parametrize("index", [0, 1, 2])
def test_both_sides_of_each_boundary(index):
    # code index + 1 carries more current, so it takes the lower gain
    gain = boundary_gains()[index]
    assert pump_code.pick(-gain * 1.001) == index
    assert pump_code.pick(-gain * 0.999) == index + 1


def test_delta_count_known_answer():
    # 1 GHz/V over 0.5 V at S = 4 is 20.41 MHz at fdiv, 174.15 counts in 1024 refclk periods
    assert pump_code.delta_count(-1e9) == pytest.approx(1e9 * 0.5 / 24.5 * 1024 / 120e6, rel=1e-12)
    assert pump_code.delta_count(-2e9) == pytest.approx(2 * pump_code.delta_count(-1e9), rel=1e-12)


def test_thresholds_rise_and_agree_with_pick():
    thresholds = pump_code.count_thresholds()
    assert len(thresholds) == 3
    assert thresholds == sorted(thresholds)
    per_count = pump_code.delta_count(1.0)
    for index, threshold in enumerate(thresholds):
        code_below = 3 - index
        assert pump_code.pick(threshold * 0.999 / per_count) == code_below
        assert pump_code.pick(threshold * 1.001 / per_count) == code_below - 1


@pytest.mark.parametrize("garbled", [0.0, float("nan"), float("inf"), -float("inf")])
def test_garbled_gain_fails(garbled):
    with pytest.raises(ValueError):
        pump_code.pick(garbled)


@pytest.mark.parametrize("garbled", [None, "-0.99e9"])
def test_wrong_type_fails(garbled):
    with pytest.raises((TypeError, ValueError)):
        pump_code.pick(garbled)
