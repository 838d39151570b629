import numpy as np
import pytest

from tb import ring


def differential(f_hz, stop_s, step_s=2e-12, phase=0.0):
    t = np.arange(0.0, stop_s, step_s)
    v = 0.2 * np.sin(2 * np.pi * f_hz * t + phase)
    return t, 2.3 + v, 2.3 - v


def test_step_frequency_reads_a_known_tone():
    t, vp, vn = differential(2.97e9, 6e-9)
    assert ring.step_frequency(t, vp, vn, 2e-9, 5e-9) == pytest.approx(2.97e9, rel=1e-5)


def test_step_frequency_counts_only_its_window():
    t = np.arange(0.0, 8e-9, 2e-12)
    f = np.where(t < 4e-9, 2.0e9, 3.0e9)
    v = 0.2 * np.sin(2 * np.pi * np.cumsum(f) * 2e-12)
    assert ring.step_frequency(t, 2.3 + v, 2.3 - v, 0.5e-9, 3.9e-9) == pytest.approx(2.0e9, rel=2e-3)
    assert ring.step_frequency(t, 2.3 + v, 2.3 - v, 4.5e-9, 7.9e-9) == pytest.approx(3.0e9, rel=2e-3)


def test_step_frequency_ignores_the_pair_order():
    t, vp, vn = differential(3.3e9, 6e-9)
    assert ring.step_frequency(t, vn, vp, 1e-9, 5e-9) == pytest.approx(3.3e9, rel=1e-5)


def test_step_frequency_fails_without_cycles_or_samples():
    t, vp, vn = differential(2.97e9, 6e-9)
    with pytest.raises(ValueError, match="crossings"):
        ring.step_frequency(t, vp, vp, 1e-9, 5e-9)
    with pytest.raises(ValueError, match="spans"):
        ring.step_frequency(t, vp, vn, 1e-9, 7e-9)
    with pytest.raises(ValueError, match="after"):
        ring.step_frequency(t, vp, vn, 5e-9, 1e-9)
    with pytest.raises(ValueError):
        ring.step_frequency(t, vp[:-5], vn, 1e-9, 5e-9)


def test_band_law_recovers_a_binary_bank():
    intercept, slope = 0.24, 0.011
    codes = (4, 11)
    ghz = [1 / (intercept + slope * c) for c in codes]
    assert ring.band_law(codes, ghz) == pytest.approx((intercept, slope))
    assert ring.band_law(codes[::-1], ghz[::-1]) == pytest.approx((intercept, slope))


def test_band_law_rejects_a_rising_or_flat_bank():
    with pytest.raises(ValueError, match="does not fall"):
        ring.band_law((4, 11), (2.6, 3.4))
    with pytest.raises(ValueError):
        ring.band_law((4, 4), (3.4, 3.4))
    with pytest.raises(ValueError):
        ring.band_law((4, 11), (0.0, 3.4))


def test_law_band_picks_the_nearest_code():
    intercept, slope = 0.24, 0.011
    f = 1 / (intercept + slope * np.arange(16))
    assert ring.law_band(intercept, slope, f[7]) == 7
    assert ring.law_band(intercept, slope, 0.6 * f[7] + 0.4 * f[8]) == 7
    assert ring.law_band(intercept, slope, 0.4 * f[7] + 0.6 * f[8]) == 8
    assert ring.law_band(intercept, slope, 10.0) == 0
    assert ring.law_band(intercept, slope, 1.0) == 15


def test_secant_follows_a_negative_gain():
    assert ring.secant(1.2, 3.0, 1.3, 2.9, 2.97) == pytest.approx(1.23)
    assert ring.secant(1.3, 2.9, 1.2, 3.0, 2.97) == pytest.approx(1.23)
    with pytest.raises(ValueError):
        ring.secant(1.2, 3.0, 1.3, 3.0, 2.97)


def test_schedule_places_every_window_inside_its_step():
    first_ns, step_ns, windows = ring.schedule([(7, 1.2)] * 3)
    assert windows[0] == (0.0, ring.FIRST_SETTLE_NS, first_ns)
    assert windows[1][0] == pytest.approx(first_ns)
    assert windows[2][2] == pytest.approx(first_ns + 2 * step_ns)
    for start, begin, end in windows:
        assert start < begin < end
    with pytest.raises(ValueError):
        ring.schedule([])
    with pytest.raises(ValueError):
        ring.schedule([(7, 1.2)] * (ring.STEPS + 1))


def test_schedule_with_a_shorter_first_settle():
    first_ns, _, windows = ring.schedule([(7, 1.2)], first_settle_ns=1.2)
    assert windows == [(0.0, 1.2, pytest.approx(1.2 + ring.WINDOW_NS))]
    assert first_ns == pytest.approx(1.2 + ring.WINDOW_NS)
    with pytest.raises(ValueError):
        ring.schedule([(7, 1.2)], first_settle_ns=0.0)


def test_band_bits_and_their_range():
    assert ring.band_bits(11) == [1, 1, 0, 1]
    assert ring.band_bits(4) == [0, 0, 1, 0]
    for band in (-1, 16, 2.5, True):
        with pytest.raises(ValueError):
            ring.band_bits(band)


def test_analyse_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        ring.analyse(tmp_path / "ring.dat", [(0.0, 2.0, 4.7)])


def synthetic_ring(monkeypatch, gain=-1.0, runs=None):
    """A bank law and a straight tuning line in place of the simulator."""
    def ghz(band, vctrl):
        return 1 / (0.24 + 0.011 * band) + gain * (vctrl - 1.2)

    def measure_each(header, netlist, folder, points, **options):
        if runs is not None:
            runs.extend(points)
        return [ghz(band, vctrl) for band, vctrl in points]

    def frequency(header, netlist, folder, band, vctrl, **options):
        if runs is not None:
            runs.append((band, vctrl))
        return ghz(band, vctrl)

    monkeypatch.setattr(ring, "measure_each", measure_each)
    monkeypatch.setattr(ring, "frequency", frequency)
    return ghz


def test_find_band_lands_on_the_nearest_band_and_its_vctrl(monkeypatch):
    runs = []
    ghz = synthetic_ring(monkeypatch, runs=runs)
    band, vctrl = ring.find_band("h", "n", "f", 2.97)
    nearest = min(range(16), key=lambda b: abs(ghz(b, 1.2) - 2.97))
    assert band == nearest
    assert ghz(band, vctrl) == pytest.approx(2.97, abs=ring.TOLERANCE_GHZ)
    assert len(runs) <= 6


def test_find_band_without_confirm_skips_the_last_run(monkeypatch):
    confirmed, estimated = [], []
    synthetic_ring(monkeypatch, runs=confirmed)
    ring.find_band("h", "n", "f", 2.97)
    synthetic_ring(monkeypatch, runs=estimated)
    band, vctrl = ring.find_band("h", "n", "f", 2.97, tolerance_ghz=1e-6, confirm=False)
    assert len(estimated) == 4 < len(confirmed) + 1
    assert 1 / (0.24 + 0.011 * band) - (vctrl - 1.2) == pytest.approx(2.97, abs=1e-9)


def test_find_band_fails_when_the_window_misses(monkeypatch):
    synthetic_ring(monkeypatch, gain=-0.01)
    with pytest.raises(ring.spice.SimulationError, match="misses"):
        ring.find_band("h", "n", "f", 3.3)


def test_parabola_vctrl_reads_a_bent_curve():
    def ghz(v):
        return 3.4 - 0.9 * (v - 1.2) + 0.6 * (v - 1.2) ** 2

    points = [(v, ghz(v)) for v in (1.2, 1.55, 1.45)]
    assert ring.parabola_vctrl(points, ghz(1.5)) == pytest.approx(1.5, abs=1e-9)
    assert ring.parabola_vctrl(points[::-1], ghz(1.3)) == pytest.approx(1.3, abs=1e-9)
    assert abs(ring.secant(1.55, ghz(1.55), 1.45, ghz(1.45), ghz(1.3)) - 1.3) > 1e-3
    assert ring.parabola_vctrl(points, ghz(1.8)) is None
    assert ring.parabola_vctrl([(1.2, 3.0), (1.2, 3.1), (1.4, 2.9)], 2.95) is None


def test_find_band_on_a_bent_curve_needs_fewer_runs(monkeypatch):
    def ghz(band, vctrl):
        return 1 / (0.24 + 0.011 * band) - 1.2 * (vctrl - 1.2) + 1.5 * (vctrl - 1.2) ** 2

    def search(target):
        runs = []

        def measure_each(header, netlist, folder, points, **options):
            runs.extend(points)
            return [ghz(band, vctrl) for band, vctrl in points]

        def frequency(header, netlist, folder, band, vctrl, **options):
            runs.append((band, vctrl))
            return ghz(band, vctrl)

        monkeypatch.setattr(ring, "measure_each", measure_each)
        monkeypatch.setattr(ring, "frequency", frequency)
        band, vctrl = ring.find_band("h", "n", "f", target)
        assert ghz(band, vctrl) == pytest.approx(target, abs=ring.TOLERANCE_GHZ)
        return band, vctrl, len(runs)

    band, vctrl, runs = search(2.30)
    assert (band, runs) == (15, 6)
    assert vctrl == pytest.approx(1.3827, abs=2e-3)
    monkeypatch.setattr(ring, "parabola_vctrl", lambda points, target: None)
    assert search(2.30)[2] == 7


def test_find_band_settles_when_the_law_hands_the_search_back(monkeypatch):
    # bands 11 and 12 sit off the law, so each predicts the other to be nearer the target
    measured = {11: 3.345, 12: 3.250}

    def ghz(band, vctrl):
        base = measured.get(band, 1 / (0.24 + 0.0055 * band))
        return base - 1.0 * (vctrl - 1.2)

    def measure_each(header, netlist, folder, points, **options):
        return [ghz(band, vctrl) for band, vctrl in points]

    def frequency(header, netlist, folder, band, vctrl, **options):
        return ghz(band, vctrl)

    monkeypatch.setattr(ring, "measure_each", measure_each)
    monkeypatch.setattr(ring, "frequency", frequency)
    band, vctrl = ring.find_band("h", "n", "f", 3.30)
    assert band == 11
    assert ghz(band, vctrl) == pytest.approx(3.30, abs=ring.TOLERANCE_GHZ)
    measured[11] = 3.355
    assert ring.find_band("h", "n", "f", 3.30)[0] == 12
