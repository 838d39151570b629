import math

import numpy as np
import pytest

from tb import drift, spice


def line(f_at_1v2, gain):
    """Cubic coefficients of a straight tuning curve through f_at_1v2 at 1.2 V."""
    return np.array([0.0, 0.0, gain, f_at_1v2 - 1.2 * gain])


def test_band_law_and_bracket():
    intercept, slope = 0.178, 0.0132
    ghz = [1 / (intercept + slope * band) for band in drift.LAW_BANDS]
    law = drift.band_law(drift.LAW_BANDS, ghz)
    assert law == pytest.approx((intercept, slope))
    low, high = drift.bracket(law)
    assert high == low + 1
    assert 1 / (intercept + slope * low) > drift.SEARCH_GHZ > 1 / (intercept + slope * high)
    with pytest.raises(ValueError, match="does not fall"):
        drift.band_law(drift.LAW_BANDS, ghz[::-1])


def test_bracket_stays_inside_the_bank():
    assert drift.bracket((0.34, 0.01)) == (0, 1)
    assert drift.bracket((0.01, 0.001)) == (14, 15)


def test_nearest_band_and_sets_of_both_ends():
    cold = (0.178, 0.0132)
    hot = (0.178 * 1.05, 0.0132 * 1.05)
    for law in (cold, hot):
        band = drift.nearest(law)
        ghz = [1 / (law[0] + law[1] * b) for b in range(16)]
        assert abs(ghz[band] - drift.SEARCH_GHZ) == min(abs(f - drift.SEARCH_GHZ) for f in ghz)
    sets = drift.band_sets({-40: cold, 125: hot})
    assert set(drift.bracket(cold)) <= set(sets[-40]) and drift.nearest(hot) in sets[-40]
    assert set(drift.bracket(hot)) <= set(sets[125]) and drift.nearest(cold) in sets[125]
    far = drift.band_sets({-40: cold, 125: (0.178 * 1.4, 0.0132 * 1.4)})
    assert len(far[-40]) == 3 and len(far[125]) == 3


def test_curve_and_vctrl_for_a_known_line():
    levels = drift.LEVELS
    poly = drift.curve(levels, [3.3 - 0.8 * (v - 0.7) for v in levels])
    assert drift.vctrl_for(poly, 2.97) == pytest.approx(0.7 + 0.33 / 0.8)
    # outside the window the line carries on, so the miss reads as a negative margin
    assert drift.vctrl_for(poly, 3.4) == pytest.approx(0.7 - 0.1 / 0.8)
    assert drift.vctrl_for(poly, 2.4) == pytest.approx(1.7 + 0.1 / 0.8)
    assert drift.margin_mv(drift.vctrl_for(poly, 3.4)) == pytest.approx(-125.0)


def test_vctrl_for_rejects_a_rising_curve_and_bad_points():
    with pytest.raises(ValueError, match="rises"):
        drift.vctrl_for(line(3.0, 0.5), 2.97)
    with pytest.raises(ValueError):
        drift.curve(drift.LEVELS[:2], [3.0, 2.9])
    with pytest.raises(ValueError):
        drift.curve(drift.LEVELS, [3.0, float("nan"), 2.8])
    with pytest.raises(ValueError, match="rise"):
        drift.curve(drift.LEVELS[::-1], [3.0, 2.9, 2.8])


def test_margin_takes_the_nearer_edge():
    assert drift.margin_mv(0.75) == pytest.approx(50.0)
    assert drift.margin_mv(1.62) == pytest.approx(80.0)
    assert drift.margin_mv(1.75) == pytest.approx(-50.0)


LAW = (0.178, 0.0132)


def test_chosen_band_is_the_nearest_and_checks_its_neighbours():
    curves = {6: line(3.05, -0.8), 7: line(2.90, -0.8)}
    assert drift.chosen_band(curves, 1.2, LAW) == 7
    assert drift.chosen_band(curves, 1.3, LAW) == 6
    # at 0.5 V both run fast, and band 8 beyond the set would be nearer
    with pytest.raises(ValueError, match="band 8"):
        drift.chosen_band(curves, 0.5, LAW)
    with pytest.raises(ValueError, match="band 5"):
        drift.chosen_band(curves, 1.9, LAW)


def test_icp_kvco_ratio_follows_current_and_gain():
    cold, hot = line(3.0, -1.0), line(2.9, -0.5)
    assert drift.icp_kvco_ratio(100e-6, hot, 100e-6, cold) == pytest.approx(0.5)
    assert drift.icp_kvco_ratio(200e-6, hot, 100e-6, cold) == pytest.approx(1.0)
    assert drift.icp_kvco_ratio(100e-6, cold, 100e-6, hot) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        drift.icp_kvco_ratio(0.0, hot, 100e-6, cold)


def test_worst_ratio_on_a_log_scale_in_either_order():
    assert drift.worst_ratio([0.7, 1.3]) == pytest.approx(0.7)
    assert drift.worst_ratio([1.3, 0.7]) == pytest.approx(0.7)
    assert drift.worst_ratio([0.9, 1.5]) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        drift.worst_ratio([])
    with pytest.raises(ValueError):
        drift.worst_ratio([1.1, -0.5])


def test_evaluate_a_drifting_ring():
    # the ring slows by 6% from cold to hot; vpreset falls with temperature
    cold = {6: line(3.02, -1.0), 7: line(2.90, -1.0)}
    hot = {6: line(3.02 * 0.94, -0.8), 7: line(2.90 * 0.94, -0.8)}
    vpreset = {-40: 1.25, 125: 1.0}
    icp = {-40: 80e-6, 125: 90e-6}
    result = drift.evaluate({-40: cold, 125: hot}, vpreset, icp, {-40: LAW, 125: LAW})
    assert result["chosen"] == {-40: 6, 125: 6}
    cases = {c["picked"]: c for c in result["cases"]}
    assert cases[-40]["vctrl"] == pytest.approx([1.2 + (f - 3.02 * 0.94) / -0.8 for f in drift.LOCK_GHZ])
    assert cases[125]["vctrl"] == pytest.approx([1.2 + (f - 3.02) / -1.0 for f in drift.LOCK_GHZ])
    assert result["margin_mv"] == pytest.approx(min(c["margin_mv"] for c in cases.values()))
    assert result["margin_mv"] == pytest.approx(1e3 * (1.2 + (2.97 - 3.02 * 0.94) / -0.8 - 0.7))
    assert result["icp_kvco_ratio"] == pytest.approx(90e-6 * 0.8 / (80e-6 * 1.0))


@pytest.mark.parametrize("slow_end", [125, -40])
def test_evaluate_finds_a_miss_at_either_end(slow_end):
    fast_end = -40 if slow_end == 125 else 125
    fast = {6: line(3.05, -0.3), 7: line(2.95, -0.3)}
    slow = {6: line(3.05 * 0.88, -0.3), 7: line(2.95 * 0.88, -0.3)}
    result = drift.evaluate({fast_end: fast, slow_end: slow}, {fast_end: 1.2, slow_end: 0.25},
                            {-40: 1e-4, 125: 1e-4}, {-40: LAW, 125: LAW})
    cases = {c["picked"]: c["margin_mv"] for c in result["cases"]}
    # the band picked where the ring is fast misses at the slow end, the other one holds
    assert cases[fast_end] < -500 and cases[slow_end] > 100
    assert math.isclose(result["margin_mv"], cases[fast_end])


def test_schedule_and_deck_parameters_agree():
    windows, stop_ns = drift.schedule(2, 3)
    assert len(windows) == 2 and len(windows[0]) == 3
    assert windows[1][2][1] == pytest.approx(stop_ns)
    start, settle, hold, measure = drift.SEARCH_TIMING
    windows, stop_ns = drift.schedule(2, 1, drift.SEARCH_TIMING)
    assert windows[0][0] == pytest.approx((start + settle + hold - measure, start + settle + hold))
    assert stop_ns == pytest.approx(start + 2 * (settle + hold))
    parameters = spice.deck_parameters(drift.DECK)
    for name in ("temp_c", "preset", "bands", "points", "band1", "band2", "band3", "vbn_v", "vpreset_v", "v1", "v3"):
        assert name in parameters
    assert {"temp_c", "band", "code"} <= set(spice.deck_parameters(drift.BIAS_DECK))
    assert (parameters["v1"], parameters["v2"], parameters["v3"]) == drift.LEVELS
    assert drift.visiting_order(1) == list(drift.LEVELS[::-1])


def test_thresholds_inside_the_window_narrow_it():
    cold = {6: line(3.02, -1.0), 7: line(2.90, -1.0)}
    hot = {6: line(3.02 * 0.94, -0.8), 7: line(2.90 * 0.94, -0.8)}
    args = ({-40: cold, 125: hot}, {-40: 1.25, 125: 1.0}, {-40: 80e-6, 125: 90e-6}, {-40: LAW, 125: LAW})
    wide = drift.evaluate(*args, {-40: (0.65, 1.75), 125: (0.6, 1.8)})
    assert wide["margin_mv"] == pytest.approx(drift.evaluate(*args)["margin_mv"])
    narrow = drift.evaluate(*args, {-40: (0.7, 1.7), 125: (0.8, 1.7)})
    assert narrow["margin_mv"] == pytest.approx(wide["margin_mv"] - 100.0)


def test_chosen_band_takes_the_end_of_the_bank():
    fast = {14: line(3.25, -0.8), 15: line(3.10, -0.8)}
    assert drift.chosen_band(fast, 1.2, LAW) == 15
    slow = {0: line(2.90, -0.8), 1: line(2.80, -0.8)}
    assert drift.chosen_band(slow, 1.2, LAW) == 0
    with pytest.raises(ValueError, match="band 15"):
        drift.chosen_band({13: line(3.25, -0.8), 14: line(3.10, -0.8)}, 1.2, LAW)


def test_curve_timing_follows_the_top():
    start, settle, hold, measure = drift.curve_timing(5.0)
    assert (start, settle) == drift.CURVE_TIMING[:2]
    assert (hold, measure) == pytest.approx((drift.osc.STEP_SETTLE_NS + 0.8, 0.8))
    windows, stop_ns = drift.schedule(2, 3, drift.curve_timing(5.0))
    assert windows[0][0] == pytest.approx((start + settle + hold - measure, start + settle + hold))
    assert stop_ns == pytest.approx(start + 2 * (settle + 3 * hold))
    assert drift.curve_timing(2.0) == pytest.approx(drift.CURVE_TIMING)


def test_bias_point_fails_without_its_measures(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: ("vpreset_v = 1.25\nvbn_v = 0.93\n", 1.0))
    with pytest.raises(spice.SimulationError, match="icp_a"):
        drift.bias_point("h", "n", tmp_path, -40)
    log = "vpreset_v = 1.25\nvbn_v = 0.93\nicp_a = -8e-05\nvth_lo_v = 0.69\nvth_hi_v = 1.69\n"
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: (log, 1.0))
    point = drift.bias_point("h", "n", tmp_path, -40)
    assert point["icp"] == pytest.approx(8e-05)
    assert point["thresholds"] == (0.69, 1.69)
    assert (point["vpreset"], point["vbn"]) == (1.25, 0.93)
