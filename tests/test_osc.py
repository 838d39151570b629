import numpy as np
import pytest

from tb import osc, spice


def bank(intercept=0.178, slope=0.0132, gain_per_v=-0.16):
    """Frequencies of 16 bands at 0.7, 1.2 and 1.7 V: a binary law and a fixed relative gain."""
    rows = []
    for band in range(osc.BANDS):
        centre = 1 / (intercept + slope * band)
        rows.append([centre * (1 + gain_per_v * (v - 1.2)) for v in osc.WINDOW])
    return rows


def tone(segments, step_s=2e-12):
    """Differential sine whose frequency is held at each (stop_s, f_hz) in turn."""
    stop = segments[-1][0]
    t = np.arange(0.0, stop, step_s)
    f = np.zeros_like(t)
    begin = 0.0
    for end, f_hz in segments:
        f[(t >= begin) & (t < end)] = f_hz
        begin = end
    v = 0.2 * np.sin(2 * np.pi * np.cumsum(f) * step_s)
    return t, 2.3 + v, 2.3 - v


def test_gains_of_a_line_and_a_parabola():
    assert osc.gains([3.5, 3.0, 2.5]) == pytest.approx((-1.0, -1.0, -1.0))
    # f = 3 - (v - 1.2) - (v - 1.2)^2: slopes 0, -1, -2 at 0.7, 1.2, 1.7
    f = [3 - (v - 1.2) - (v - 1.2) ** 2 for v in osc.WINDOW]
    assert osc.gains(f) == pytest.approx((0.0, -1.0, -2.0))


def test_gains_reject_uneven_points():
    with pytest.raises(ValueError, match="equally spaced"):
        osc.gains([3.5, 3.0, 2.5], window=(0.7, 1.0, 1.7))
    with pytest.raises(ValueError):
        osc.gains([3.5, 3.0])


def test_overlap_of_nested_shifted_and_apart_bands():
    assert osc.overlap_pct((3.2, 2.8), (3.0, 2.6)) == pytest.approx(50.0)
    assert osc.overlap_pct((3.0, 2.6), (3.2, 2.8)) == pytest.approx(50.0)
    # the narrower band sets the share
    assert osc.overlap_pct((3.3, 2.7), (3.1, 2.9)) == pytest.approx(100.0)
    assert osc.overlap_pct((3.2, 3.0), (2.9, 2.6)) == 0.0


def test_overlap_rejects_a_rising_band():
    with pytest.raises(ValueError, match="does not fall"):
        osc.overlap_pct((2.8, 3.2), (3.0, 2.6))


def test_figures_of_a_known_bank():
    rows = bank()
    result = osc.figures(rows)
    assert result["f_hi_ghz"] == pytest.approx(rows[0][0])
    assert result["f_lo_ghz"] == pytest.approx(rows[15][2])
    assert result["gain_ratio_min"] == pytest.approx(1.0)
    assert result["gain_ratio_max"] == pytest.approx(1.0)
    assert result["tuning_min_pct"] == pytest.approx(16.0)
    top = [(r[0], r[2]) for r in rows]
    expected = min(osc.overlap_pct(top[b], top[b + 1]) for b in range(15))
    assert result["overlap_pct"] == pytest.approx(expected)
    assert 30 < expected < 90


def test_figures_find_a_flat_top_and_a_steep_end_in_either_band():
    rows = bank()
    rows[3][2] = rows[3][1] - 0.02 * (rows[3][0] - rows[3][1])
    rows[9][0] = rows[9][1] + 3.0 * (rows[9][1] - rows[9][2])
    result = osc.figures(rows)
    assert result["gain_ratio_min"] < 0.5
    assert result["gain_ratio_max"] > 2.0
    swapped = bank()
    swapped[9][2] = swapped[9][1] - 0.02 * (swapped[9][0] - swapped[9][1])
    swapped[3][0] = swapped[3][1] + 3.0 * (swapped[3][1] - swapped[3][2])
    again = osc.figures(swapped)
    assert again["gain_ratio_min"] == pytest.approx(result["gain_ratio_min"], rel=0.05)
    assert again["gain_ratio_max"] == pytest.approx(result["gain_ratio_max"], rel=0.05)


def test_figures_pick_the_least_overlap_wherever_it_is():
    for pair in (2, 12):
        rows = bank()
        for band in range(pair + 1, osc.BANDS):
            rows[band] = [f * 0.96 for f in rows[band]]
        result = osc.figures(rows)
        assert result["overlap_pair"] == pair


def test_figures_reject_a_positive_gain_and_garbled_input():
    rows = bank()
    rows[5] = rows[5][::-1]
    with pytest.raises(ValueError):
        osc.figures(rows)
    with pytest.raises(ValueError, match="15 bands"):
        osc.figures(bank()[:15])
    garbled = bank()
    garbled[7][1] = float("nan")
    with pytest.raises(ValueError):
        osc.figures(garbled)


def test_window_frequency_reads_each_hold():
    t, vp, vn = tone([(3e-9, 2.5e9), (6e-9, 3.1e9)])
    assert osc.window_frequency(t, vp, vn, 1.2e-9, 2.9e-9) == pytest.approx(2.5e9, rel=2e-3)
    assert osc.window_frequency(t, vp, vn, 4.2e-9, 5.9e-9) == pytest.approx(3.1e9, rel=2e-3)
    with pytest.raises(ValueError, match="spans"):
        osc.window_frequency(t, vp, vn, 4.2e-9, 7e-9)
    with pytest.raises(ValueError, match="crossings"):
        osc.window_frequency(t, vp, vp, 1e-9, 2e-9)


def test_schedule_and_visiting_order_follow_the_deck():
    windows, stop_ns = osc.schedule()
    assert stop_ns == pytest.approx(osc.START_NS + 4 * (osc.SETTLE_NS + 3 * osc.HOLD_NS))
    assert windows[0][0] == pytest.approx((osc.START_NS + osc.SETTLE_NS + osc.HOLD_NS - osc.MEASURE_NS,
                                           osc.START_NS + osc.SETTLE_NS + osc.HOLD_NS))
    assert windows[3][2][1] == pytest.approx(stop_ns)
    assert osc.group_levels(0) == [0.7, 1.2, 1.7]
    assert osc.group_levels(1) == [1.7, 1.2, 0.7]
    parameters = spice.deck_parameters(osc.DECK)
    assert (parameters["vlow"], parameters["vmid"], parameters["vhigh"]) == osc.WINDOW


def test_group_frequencies_from_a_written_run(tmp_path):
    windows, stop_ns = osc.schedule()
    segments, expected = [], []
    for k, band_windows in enumerate(windows):
        row = {}
        for level, (_, end) in zip(osc.group_levels(k), band_windows):
            f = 3.0e9 * (1 - 0.2 * (level - 1.2)) * (1 - 0.05 * k)
            segments.append((end * 1e-9, f))
            row[level] = f / 1e9
        expected.append([row[v] for v in osc.WINDOW])
    t, vp, vn = tone(segments)
    path = tmp_path / "osc.dat"
    rows = np.column_stack([t, vp, vn, np.full_like(t, 1.2)])
    np.savetxt(path, rows, header="time v(ph0) v(ph4) v(vctrl)", comments="")
    measured = osc.group_frequencies(path)
    assert np.allclose(measured, expected, rtol=3e-3)
    np.savetxt(path, rows[: len(rows) // 2], header="time v(ph0) v(ph4) v(vctrl)", comments="")
    with pytest.raises(ValueError, match="stops"):
        osc.group_frequencies(path)


def test_time_step_serves_the_steps_a_cycle():
    law = (1 / 6.0, 0.011)
    assert osc.max_step_ps(4.0) == pytest.approx(10.0)
    assert osc.max_step_ps(4.0) == pytest.approx(2 * osc.max_step_ps(8.0))
    assert osc.expected_top_ghz(0, law) > osc.expected_top_ghz(12, law)
    with pytest.raises(ValueError):
        osc.max_step_ps(0.0)


def test_group_tops_follow_the_pilot_law():
    ghz = [6.0, 4.2]
    law = osc.ring.band_law(osc.PILOT_BANDS, ghz)
    assert osc.expected_top_ghz(0, law) == pytest.approx(osc.PILOT_MARGIN * 6.0)
    assert osc.expected_top_ghz(8, law) == pytest.approx(osc.PILOT_MARGIN * 4.2)
    assert osc.expected_top_ghz(4, law) == pytest.approx(osc.LAW_MARGIN / (0.5 / 6.0 + 0.5 / 4.2))
    assert osc.expected_top_ghz(12, law) < osc.expected_top_ghz(8, law)
    with pytest.raises(ValueError):
        osc.expected_top_ghz(4, (0.2, -0.01))
    with pytest.raises(ValueError):
        osc.expected_top_ghz(4, (0.0, 0.01))


def test_timing_spans_four_cycles_of_the_top_after_the_settling():
    hold, measure = osc.timing(5.0)
    assert measure == pytest.approx(0.8)
    assert hold == pytest.approx(osc.STEP_SETTLE_NS + 0.8)
    assert osc.timing(2.0) == pytest.approx((osc.HOLD_NS, osc.MEASURE_NS))
    assert osc.timing(8.0)[1] < osc.timing(6.0)[1]
    with pytest.raises(ValueError):
        osc.timing(0.0)
    with pytest.raises(ValueError):
        osc.schedule(1.0, 1.5)


def test_group_frequencies_with_a_short_hold(tmp_path):
    hold, measure = osc.timing(6.5)
    windows, stop_ns = osc.schedule(hold, measure)
    assert stop_ns == pytest.approx(osc.START_NS + 4 * (osc.SETTLE_NS + 3 * hold))
    segments, expected = [], []
    for k, band_windows in enumerate(windows):
        row = {}
        for level, (_, end) in zip(osc.group_levels(k), band_windows):
            f = 6.0e9 * (1 - 0.2 * (level - 1.2)) * (1 - 0.05 * k)
            segments.append((end * 1e-9, f))
            row[level] = f / 1e9
        expected.append([row[v] for v in osc.WINDOW])
    segments[-1] = (segments[-1][0] + 0.01e-9, segments[-1][1])
    t, vp, vn = tone(segments)
    path = tmp_path / "osc.dat"
    np.savetxt(path, np.column_stack([t, vp, vn, np.full_like(t, 1.2)]), header="time v(ph0) v(ph4) v(vctrl)",
               comments="")
    assert np.allclose(osc.group_frequencies(path, hold, measure), expected, rtol=3e-3)
    with pytest.raises(ValueError, match="stops"):
        osc.group_frequencies(path)


def test_preset_band_is_nearest_the_search_target():
    rows = bank()
    at_preset = [1 / (0.178 + 0.0132 * band) * (1 - 0.16 * (1.0 - 1.2)) for band in range(osc.BANDS)]
    expected = int(np.argmin([abs(f - osc.SEARCH_GHZ) for f in at_preset]))
    assert osc.preset_band(rows, 1.0) == expected
    # a higher vpreset slows every band, so the search settles on a faster one
    assert osc.preset_band(rows, 1.6) < osc.preset_band(rows, 0.8)


def test_preset_band_reads_the_curve_at_vpreset():
    rows = bank()
    # band 5 alone bends down hard above the middle of the window
    rows[5][2] = rows[5][1] - 3.0 * (rows[5][0] - rows[5][1])
    poly = np.polyfit(osc.WINDOW, rows[5], 2)
    target = float(np.polyval(poly, 1.5))
    assert osc.preset_band(rows, 1.5, target_ghz=target) == 5
    assert osc.preset_band(bank(), 1.5, target_ghz=target) != 5


def test_preset_band_rejects_garbled_input():
    with pytest.raises(ValueError, match="16 rows"):
        osc.preset_band(bank()[:15], 1.2)
    garbled = bank()
    garbled[3][0] = float("nan")
    with pytest.raises(ValueError):
        osc.preset_band(garbled, 1.2)
    with pytest.raises(ValueError, match="outside the window"):
        osc.preset_band(bank(), 1.9)
    with pytest.raises(ValueError, match="outside the window"):
        osc.preset_band(bank(), float("nan"))


def test_band_edge_distance_at_both_ends_of_the_bank():
    assert [osc.edge_distance(band) for band in (0, 1, 7, 8, 14, 15)] == [0, 1, 7, 7, 1, 0]
    for bad in (-1, 16, 1.5, True, None):
        with pytest.raises(ValueError):
            osc.edge_distance(bad)


def test_bias_point_fails_without_its_measures(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: ("vpreset_v = 1.19\nicp_a = -8e-05\n", 1.0))
    with pytest.raises(spice.SimulationError, match="vbn_v"):
        osc.bias_point("h", "n", tmp_path, 27.0)
    log = "vpreset_v = 1.19\nvbn_v = 1.03\nicp_a = -8e-05\nvth_lo_v = 0.69\nvth_hi_v = 1.69\n"
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: (log, 2.0))
    point = osc.bias_point("h", "n", tmp_path, 27.0)
    assert (point["vpreset"], point["vbn"], point["cpu"]) == (1.19, 1.03, 2.0)


def test_corner_temperature_from_the_environment_or_the_header(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.temp 125\n")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert spice.corner_temperature(header) == 125.0
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert spice.corner_temperature(header) == -40.0
    monkeypatch.delenv("SIGNOFF_TEMP")
    header.write_text(".param vdd=2.5\n")
    with pytest.raises(spice.SimulationError, match="no temperature"):
        spice.corner_temperature(header)


def test_deck_takes_the_tail_bias():
    assert "vbn_v" in spice.deck_parameters(osc.DECK)
    assert {"temp_c", "band", "code"} <= set(spice.deck_parameters(osc.BIAS_DECK))
