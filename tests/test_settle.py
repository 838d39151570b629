import numpy as np
import pytest

from tb import settle


def test_ratio_and_target():
    assert settle.mean_ratio(11184811) == pytest.approx(24.75, abs=1e-7)
    assert settle.mean_ratio(5592405) == pytest.approx(24.625, abs=1e-7)
    assert settle.target_frequency(11184811) == pytest.approx(2.97e9, rel=1e-8)


def test_lock_vctrl_uses_negative_gain():
    vctrl = settle.lock_vctrl(11184811, 3.0e9, 1.2, -0.45e9)
    assert vctrl > 1.2
    assert settle.ring_frequency(vctrl, 3.0e9, 1.2, -0.45e9) == pytest.approx(2.97e9, rel=1e-9)


def test_read_edges(tmp_path):
    listing = tmp_path / "events.txt"
    listing.write_text("Time or Step\nfdiv_logic\n\n0.0e+00 0s\n1.0e-9 1s\n5.0e-9 0s\n"
                       "9.5e-9 1s\n1.4e-8 0s\n1.8e-8 1s\n")
    assert np.allclose(settle.read_edges(listing), [1.0e-9, 9.5e-9, 1.8e-8])


def test_read_edges_fails_on_missing_or_empty(tmp_path):
    with pytest.raises(RuntimeError):
        settle.read_edges(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Time or Step\nfdiv_logic\nnot a number\n")
    with pytest.raises(RuntimeError):
        settle.read_edges(garbled)


def test_phase_error_sign_and_size():
    cycles = np.arange(20)
    reference = settle.FIRST_REF_EDGE + cycles * settle.REF_PERIOD
    lag = 300e-12 - 10e-12 * cycles
    fdiv = reference + lag - settle.FDIV_EDGE / 2
    times, error = settle.phase_errors(fdiv)
    assert np.allclose(times, reference)
    assert np.allclose(error, lag, atol=1e-15)
    _, lead = settle.phase_errors(reference - 400e-12 - settle.FDIV_EDGE / 2)
    assert np.all(lead < -399e-12)


def test_settling_time_of_a_decay():
    reference = settle.FIRST_REF_EDGE + np.arange(600) * settle.REF_PERIOD
    error = 1e-9 * np.exp(-(reference - reference[0]) / 0.5e-6)
    stop = reference[-1]
    at, final = settle.settling_time(reference, error, stop)
    # 1 ns decays to the 20 ps band after 0.5 us ln(50), and the average lags 3.5 cycles
    expected = reference[0] + 0.5e-6 * np.log(1e-9 / settle.SETTLE_BAND)
    assert at == pytest.approx(expected + 3.5 * settle.REF_PERIOD, abs=2 * settle.REF_PERIOD)
    assert abs(final) < 1e-12


def test_settling_time_none_when_still_moving():
    reference = settle.FIRST_REF_EDGE + np.arange(600) * settle.REF_PERIOD
    error = 1e-9 * np.sin(2 * np.pi * 1e6 * reference)
    at, _ = settle.settling_time(reference, error, reference[-1])
    assert at is None


def test_read_lock_ppm(tmp_path):
    good = tmp_path / "lock.txt"
    good.write_text("ppm_mean = -3.2500000000e+00\n")
    assert settle.read_lock_ppm(good) == -3.25
    with pytest.raises(RuntimeError):
        settle.read_lock_ppm(tmp_path / "missing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("nothing here\n")
    with pytest.raises(RuntimeError):
        settle.read_lock_ppm(bad)


def test_first_edge_must_follow_hold():
    with pytest.raises(ValueError):
        settle._initial_phase(2.97e9, 1.2, -0.45e9, 0.6e-9, 1.2, -4.5e-9)
