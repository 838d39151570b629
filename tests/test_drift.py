import math

import numpy as np
import pytest

from tb import drift, spice


def line(f_at_1v2, gain):
    """Cubic coefficients of a straight tuning curve through f_at_1v2 at 1.2 V."""
    return np.array([0.0, 0.0, gain, f_at_1v2 - 1.2 * gain])


def law_of(intercept, slope, bend=0.0):
    """Search law of a bank whose 1/f is intercept + slope code + bend code^2, from the search bands."""
    ghz = [1 / (intercept + slope * band + bend * band ** 2) for band in drift.LAW_BANDS]
    return drift.search_law(drift.LAW_BANDS, ghz)


def test_search_law_and_bracket():
    intercept, slope = 0.178, 0.0132
    law = law_of(intercept, slope)
    assert drift.law_ghz(law) == pytest.approx([1 / (intercept + slope * band) for band in range(16)])
    low, high = drift.bracket(law)
    assert high == low + 1
    assert 1 / (intercept + slope * low) > drift.SEARCH_GHZ > 1 / (intercept + slope * high)
    # a bent law moves the bracket where a line through two bands would not
    bent = law_of(0.178, 0.0120, 0.00012)
    ghz = [1 / (0.178 + 0.0120 * band + 0.00012 * band ** 2) for band in range(16)]
    expected = max(band for band in range(16) if ghz[band] >= drift.SEARCH_GHZ)
    assert drift.bracket(bent) == (expected, expected + 1)
    with pytest.raises(ValueError, match="does not fall"):
        drift.search_law(drift.LAW_BANDS, [1 / (0.178 + 0.0132 * band) for band in drift.LAW_BANDS][::-1])
    with pytest.raises(ValueError, match="three bands"):
        drift.search_law(drift.LAW_BANDS[:2], [3.2, 3.0])
    with pytest.raises(ValueError, match="positive"):
        drift.search_law(drift.LAW_BANDS, [3.2, float("nan"), 2.8])


def test_search_bands_only_switch_bits_on():
    for before, after in zip(drift.LAW_BANDS, drift.LAW_BANDS[1:]):
        assert before & after == before and after > before


def test_bracket_stays_inside_the_bank():
    assert drift.bracket(law_of(0.34, 0.01)) == (0, 1)
    assert drift.bracket(law_of(0.01, 0.001)) == (14, 15)


def test_curve_set_joins_the_brackets_of_both_ends():
    cold = law_of(0.178, 0.0132)
    hot = law_of(0.178 * 1.05, 0.0132 * 1.05)
    slow = law_of(0.178 * 1.4, 0.0132 * 1.4)
    assert drift.curve_set({-40: cold, 125: cold}) == list(drift.bracket(cold))
    joined = drift.curve_set({-40: cold, 125: slow})
    assert set(drift.bracket(cold)) | set(drift.bracket(slow)) == set(joined)
    assert joined == sorted(joined) and len(joined) == 4
    assert set(drift.curve_set({-40: hot, 125: cold})) >= set(drift.bracket(hot))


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


def bank(bands, top=4.1, step=0.95, gain=-0.8):
    """Straight curves of the given bands, each step times the one below it at 1.2 V; with top 4.1 the
    target lies between bands 6 and 7 at 1.2 V and between 7 and 8 at 1.0 V."""
    return {band: line(top * step ** band, gain) for band in bands}


def test_preset_bracket_from_measured_curves():
    curves = bank(range(5, 9))
    assert drift.preset_bracket(curves, 1.2) == ((6, 7), [])
    assert drift.preset_bracket(curves, 1.0) == ((7, 8), [])
    assert drift.preset_bracket({6: curves[6], 7: curves[7]}, 1.2) == ((6, 7), [])


def test_preset_bracket_names_the_bands_it_lacks():
    curves = bank(range(16))

    def subset(*bands):
        return {band: curves[band] for band in bands}

    # a law two bands off takes two more runs, one band each
    assert drift.preset_bracket(subset(4, 5), 1.2) == ((5, 6), [6])
    assert drift.preset_bracket(subset(4, 5, 6), 1.2) == ((6, 7), [7])
    assert drift.preset_bracket(subset(8, 9), 1.2) == ((7, 8), [7])
    assert drift.preset_bracket(subset(7, 8, 9), 1.2) == ((6, 7), [6])
    assert drift.preset_bracket(subset(6, 8), 1.2) == ((6, 7), [7])
    assert drift.preset_bracket(subset(5, 7), 1.2) == ((5, 6), [6])
    assert drift.preset_bracket(subset(5, 6, 7), 1.2) == ((6, 7), [])


def test_preset_bracket_at_the_ends_of_the_bank():
    fast = bank(range(16), top=7.0)
    assert drift.preset_bracket({15: fast[15]}, 1.2) == ((14, 15), [14])
    assert drift.preset_bracket(fast, 1.2) == ((14, 15), [])
    slow = bank(range(16), top=2.5)
    assert drift.preset_bracket({0: slow[0]}, 1.2) == ((0, 1), [1])
    assert drift.preset_bracket(slow, 1.2) == ((0, 1), [])


def test_preset_bracket_rejects_garbled_curves():
    with pytest.raises(ValueError, match="no band"):
        drift.preset_bracket({}, 1.2)
    curves = bank((6, 7))
    with pytest.raises(ValueError, match="not slower"):
        drift.preset_bracket({6: curves[7], 7: curves[6]}, 1.2)


def test_chosen_band_is_the_nearer_of_the_bracket():
    curves = {6: line(3.05, -0.8), 7: line(2.90, -0.8)}
    assert drift.chosen_band(curves, 1.2) == 7
    assert drift.chosen_band(curves, 1.3) == 6
    # at 0.5 V both run fast, and band 8 beyond the set is the bracket's slower band
    with pytest.raises(ValueError, match="8"):
        drift.chosen_band(curves, 0.5)
    with pytest.raises(ValueError, match="5"):
        drift.chosen_band(curves, 1.9)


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
    result = drift.evaluate({-40: cold, 125: hot}, vpreset, icp)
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
                            {-40: 1e-4, 125: 1e-4})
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
    for name in ("temp_c", "preset", "bands", "points", "band1", "band2", "band3", "band4", "vbn_v", "vpreset_v",
                 "push_v", "v1", "v3"):
        assert name in parameters
    assert {"temp_c", "band", "code"} <= set(spice.deck_parameters(drift.BIAS_DECK))
    assert (parameters["v1"], parameters["v2"], parameters["v3"]) == drift.LEVELS
    assert drift.visiting_order(1) == list(drift.LEVELS[::-1])


def test_thresholds_inside_the_window_narrow_it():
    cold = {6: line(3.02, -1.0), 7: line(2.90, -1.0)}
    hot = {6: line(3.02 * 0.94, -0.8), 7: line(2.90 * 0.94, -0.8)}
    args = ({-40: cold, 125: hot}, {-40: 1.25, 125: 1.0}, {-40: 80e-6, 125: 90e-6})
    wide = drift.evaluate(*args, {-40: (0.65, 1.75), 125: (0.6, 1.8)})
    assert wide["margin_mv"] == pytest.approx(drift.evaluate(*args)["margin_mv"])
    narrow = drift.evaluate(*args, {-40: (0.7, 1.7), 125: (0.8, 1.7)})
    assert narrow["margin_mv"] == pytest.approx(wide["margin_mv"] - 100.0)


def test_chosen_band_takes_the_end_of_the_bank():
    fast = {14: line(3.25, -0.8), 15: line(3.10, -0.8)}
    assert drift.chosen_band(fast, 1.2) == 15
    slow = {0: line(2.90, -0.8), 1: line(2.80, -0.8)}
    assert drift.chosen_band(slow, 1.2) == 0
    with pytest.raises(ValueError, match="15"):
        drift.chosen_band({13: line(3.25, -0.8), 14: line(3.10, -0.8)}, 1.2)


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


def test_bracket_margin_finds_the_worse_band_of_the_bracket():
    # the ring slows hot, so band 7 of the cold bracket runs lowest in the window at 125 C
    cold = {6: line(3.02, -1.0), 7: line(2.90, -1.0)}
    hot = {6: line(3.02 * 0.94, -0.8), 7: line(2.90 * 0.90, -0.8)}
    icp = {-40: 1e-4, 125: 1e-4}
    result = drift.evaluate({-40: cold, 125: hot}, {-40: 1.25, 125: 1.0}, icp)
    assert result["brackets"] == {-40: (6, 7), 125: (6, 7)}
    assert result["chosen"] == {-40: 6, 125: 6}
    assert result["bracket_margin_mv"] == pytest.approx(1e3 * (1.2 + (2.97 - 2.90 * 0.90) / -0.8 - 0.7))
    assert result["margin_mv"] == pytest.approx(1e3 * (1.2 + (2.97 - 3.02 * 0.94) / -0.8 - 0.7))
    # with the ends swapped the same case is found in the other direction
    swapped = drift.evaluate({-40: hot, 125: cold}, {-40: 1.0, 125: 1.25}, icp)
    assert swapped["bracket_margin_mv"] == pytest.approx(result["bracket_margin_mv"])
    # the ring speeds up hot, so band 6 of the cold bracket runs highest in the window at 125 C
    cold = {6: line(3.0, -1.0), 7: line(2.9, -1.0)}
    hot = {6: line(3.3, -0.8), 7: line(3.19, -0.8)}
    faster = drift.evaluate({-40: cold, 125: hot}, {-40: 1.2, 125: 1.5}, icp)
    assert faster["brackets"] == {-40: (6, 7), 125: (6, 7)}
    assert faster["bracket_margin_mv"] == pytest.approx(1e3 * (1.7 - (1.2 + (2.955 - 3.3) / -0.8)))


def test_evaluate_needs_every_band_of_both_brackets():
    cold = {6: line(3.02, -1.0), 7: line(2.90, -1.0)}
    hot = {6: line(3.02 * 0.94, -0.8)}
    with pytest.raises(ValueError, match="not measured"):
        drift.evaluate({-40: cold, 125: hot}, {-40: 1.25, 125: 1.0}, {-40: 1e-4, 125: 1e-4})


def test_band_edge_distance_of_both_ends():
    assert drift.osc.edge_distance(0) == 0 and drift.osc.edge_distance(15) == 0
    assert drift.osc.edge_distance(3) == 3 and drift.osc.edge_distance(12) == 3
    with pytest.raises(ValueError):
        drift.osc.edge_distance(16)
    with pytest.raises(ValueError):
        drift.osc.edge_distance(2.0)
    # one end picks band 14, the other band 6
    near_top = bank((6, 7, 14, 15), top=6.2)
    middle = bank((6, 7, 14, 15))
    icp = {-40: 1e-4, 125: 1e-4}
    for cold, hot in ((near_top, middle), (middle, near_top)):
        result = drift.evaluate({-40: cold, 125: hot}, {-40: 1.2, 125: 1.2}, icp)
        assert sorted(result["chosen"].values()) == [6, 14]
        assert result["band_edge_distance"] == 1
    centred = drift.evaluate({-40: middle, 125: middle}, {-40: 1.2, 125: 1.2}, icp)
    assert centred["band_edge_distance"] == 6


def test_pushing_over_the_gain_at_vpreset():
    poly = line(3.0, -0.8)
    # 8 MHz over 50 mV against 0.8 GHz/V
    assert drift.pushing(2.996, 3.004, 0.05, poly, 1.2) == pytest.approx(0.2)
    assert drift.pushing(3.004, 2.996, 0.05, poly, 1.2) == pytest.approx(0.2)
    assert drift.pushing(2.996, 3.004, 0.05, line(3.0, -1.6), 1.2) == pytest.approx(0.1)
    # the gain is read at vpreset on the curve, not at its middle
    bent = np.array([0.0, -0.5, 0.4, 3.0])
    slope = -1.0 * 1.0 + 0.4
    assert drift.pushing(2.996, 3.004, 0.05, bent, 1.0) == pytest.approx(0.16 / abs(slope))
    with pytest.raises(ValueError, match="not negative"):
        drift.pushing(2.996, 3.004, 0.05, line(3.0, 0.8), 1.2)
    with pytest.raises(ValueError):
        drift.pushing(float("nan"), 3.004, 0.05, poly, 1.2)
    with pytest.raises(ValueError):
        drift.pushing(2.996, 3.004, 0.0, poly, 1.2)


def test_time_step_of_each_mode():
    assert drift.max_step_ps("curves", 4.0) == pytest.approx(5.0)
    assert drift.max_step_ps("push", 4.0) == pytest.approx(5.0)
    assert drift.max_step_ps("search", 4.0) == pytest.approx(10.0)
    assert drift.max_step_ps("search", 5.0) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        drift.max_step_ps("curves", 0.0)
