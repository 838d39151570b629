import math

import numpy as np
import pytest

from model import noise

PERIOD = 1 / 2.97e9


def ring_wave(shift_at, step=PERIOD / 400, stop=40 * PERIOD):
    """ph0 and ph4 of a ring whose phase moves by shift_at(t) (s of delay)."""
    t = np.arange(0, stop, step)
    delay = shift_at(t)
    phase = 2 * np.pi * (t - delay) / PERIOD
    return {"time": t, "v(ph0)": 1.9 + 0.2 * np.sin(phase), "v(ph4)": 1.9 - 0.2 * np.sin(phase),
            **{f"v(ph{k})": 1.9 + 0.2 * np.sin(phase - k * np.pi / 4) for k in (1, 2, 3, 5, 6, 7)}}


def test_kick_sensitivity_reads_each_delay_and_phase():
    first, spacing, kicks, charge = 5.1 * PERIOD, (2 + 9 / 32) * PERIOD, 8, 1e-15
    delays = np.array([0.5, -1.0, 2.0, 0.0, -0.25, 1.5, -2.0, 0.75]) * 1e-12
    times = first + spacing * np.arange(kicks)

    # each delay builds up over 20 ps, as a kick's does
    def shift(t):
        return sum(d * np.clip((t - k) / 20e-12, 0, 1) for d, k in zip(delays, times))

    quiet = ring_wave(lambda t: 0 * t)
    kicked = ring_wave(shift)
    phases, gamma, period = noise.kick_sensitivity(quiet, kicked, first, spacing, kicks, charge)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    # a delay is a negative phase step
    assert gamma == pytest.approx(-2 * np.pi * delays / PERIOD / charge, rel=0.02, abs=2e10)
    assert phases == pytest.approx(((times - 0.0) / PERIOD) % 1.0, abs=2e-3)


def test_kicked_run_that_slips_fails():
    quiet = ring_wave(lambda t: 0 * t)
    slipped = ring_wave(lambda t: (t > 10 * PERIOD) * 0.4 * PERIOD)
    with pytest.raises(ValueError):
        noise.kick_sensitivity(quiet, slipped, 5 * PERIOD, 2.3 * PERIOD, 8, 1e-15)
    with pytest.raises(ValueError):
        noise.kick_sensitivity(quiet, quiet, 5 * PERIOD, 2.3 * PERIOD, 8, 0.0)


def test_bias_points_cover_half_a_cycle():
    quiet = ring_wave(lambda t: 0 * t)
    times, phases, voltages = noise.bias_points(quiet, 8)
    assert phases == pytest.approx(np.arange(8) / 16)
    assert np.diff(times) == pytest.approx(np.full(7, PERIOD / 16), rel=1e-3)
    # the first point is the rising crossing of ph0 - ph4, the fifth a quarter cycle later
    assert voltages[0]["vph0"] == pytest.approx(voltages[0]["vph4"], abs=2e-3)
    assert voltages[4]["vph0"] - voltages[4]["vph4"] == pytest.approx(0.4, abs=2e-3)


def test_mirror_flips_differential_and_keeps_common_mode():
    phases, gamma = noise.mirrored([0.1, 0.7], [2.0, -3.0], -1.0)
    assert phases == pytest.approx([0.1, 0.7, 0.6, 0.2])
    assert gamma == pytest.approx([2.0, -3.0, -2.0, 3.0])
    _, gamma = noise.mirrored([0.1], [2.0], 1.0)
    assert gamma == pytest.approx([2.0, 2.0])


def test_ring_noise_counts_four_stages_and_both_modes():
    f = np.array([1e6, 1e7])
    freqs = np.array([1e4, 1e9])
    rows = np.full((8, 2), 1e-22)
    flat = (np.arange(8) / 8, np.full(8, 1e13))
    zero = (np.arange(8) / 8, np.zeros(8))
    common_only, parts = noise.ring_phase_noise(f, {"diff": zero, "common": flat},
                                                {"diff": rows, "common": rows}, freqs)
    assert common_only == pytest.approx(4 * 1e26 * 1e-22 / (2 * math.pi * f)**2, rel=1e-9)
    assert parts["diff"] == pytest.approx(np.zeros(2))
    with pytest.raises(KeyError):
        noise.ring_phase_noise(f, {"diff": zero}, {"diff": rows, "common": rows}, freqs)


def test_read_columns_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency  onoise_spectrum\n 1e4 2e-11\n 1e5 1e-11\n")
    assert noise.read_columns(good, "frequency")["onoise_spectrum"] == pytest.approx([2e-11, 1e-11])
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency  onoise_spectrum\n 1e4 nan\n")
    with pytest.raises(ValueError):
        noise.read_columns(bad, "frequency")
    bad.write_text(" frequency  onoise_spectrum\n 1e4\n")
    with pytest.raises(ValueError):
        noise.read_columns(bad, "frequency")
    with pytest.raises(ValueError):
        noise.read_columns(good, "v-sweep")
    with pytest.raises(ValueError):
        noise.read_columns(tmp_path / "missing.txt", "frequency")
