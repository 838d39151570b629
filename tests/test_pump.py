import math

import numpy as np
import pytest

from tb import pump

F = 120e6
T = 1 / F


def pulse_train(charge_up, charge_dn, width=200e-12, cycles=6, steps=2000):
    """Pump current into the filter: an up pulse sinking charge_up and a dn pulse sourcing charge_dn
    at each refclk edge."""
    t = np.linspace(0, pump.FIRST_EDGE + cycles * T, cycles * steps)
    phase = np.mod(t - pump.FIRST_EDGE, T)
    on = (phase < width) & (t >= pump.FIRST_EDGE)
    return t, np.where(on, (charge_dn - charge_up) / width, 0.0)


def test_cycle_charge_known_answer_and_sign():
    t, current = pulse_train(16e-15, 16.5e-15)
    start, stop = pump.windows(2, 3)[0]
    assert pump.cycle_charge(t, current, start, stop) == pytest.approx(0.5e-15, rel=0.02)
    t, current = pulse_train(16.5e-15, 16e-15)
    assert pump.cycle_charge(t, current, start, stop) == pytest.approx(-0.5e-15, rel=0.02)


def test_windows_hold_their_edge():
    for k, (start, stop) in enumerate(pump.windows(1, 4), start=1):
        assert stop - start == pytest.approx(T)
        assert start < pump.FIRST_EDGE + k * T < start + 2e-9


def test_tone_amplitude_known_answer():
    t = np.linspace(0, 60e-9, 30001)
    v = 1.285 + 85e-6 * np.sin(2 * math.pi * F * t + 0.3) + 20e-6 * np.sin(2 * math.pi * 2 * F * t) \
        + 3e3 * t
    assert pump.tone_amplitude(t, v, 10e-9, 3, F) == pytest.approx(85e-6, rel=1e-3)
    assert pump.tone_amplitude(t, 2 * v, 10e-9, 3, F) == pytest.approx(170e-6, rel=1e-3)


def test_tone_amplitude_ignores_a_ramp():
    t = np.linspace(0, 60e-9, 30001)
    v = 1.285 + 1e3 * t + 40e-6 * np.cos(2 * math.pi * F * t)
    assert pump.tone_amplitude(t, v, 10e-9, 3, F) == pytest.approx(40e-6, rel=0.01)


def test_tone_amplitude_on_uneven_steps():
    t = np.sort(np.concatenate([np.linspace(0, 60e-9, 700), np.linspace(20e-9, 20.3e-9, 200)]))
    v = 100e-6 * np.sin(2 * math.pi * F * t)
    assert pump.tone_amplitude(t, v, 10e-9, 4, F) == pytest.approx(100e-6, rel=0.01)


def test_spur_known_answer():
    # 1 GHz/V and 240 uV give 240 kHz of deviation at 120 MHz, a sideband of 1/1000
    assert pump.spur_dbc(-1e9, 240e-6) == pytest.approx(-60.0, abs=1e-9)
    assert pump.spur_dbc(-2e9, 240e-6) == pytest.approx(pump.spur_dbc(-1e9, 240e-6) + 6.0206, abs=1e-3)
    assert pump.spur_dbc(1e9, 240e-6) == pump.spur_dbc(-1e9, 240e-6)


def test_lock_skew_sign_and_size():
    # net charge into the filter needs a later fdiv, whose longer up pulse sinks it
    assert pump.lock_skew(0.69e-15, 69e-6) == pytest.approx(10e-12)
    assert pump.lock_skew(-0.69e-15, 69e-6) == pytest.approx(-10e-12)


@pytest.mark.parametrize("gain, amplitude", [(0.0, 1e-4), (float("nan"), 1e-4), (1e9, 0.0), (1e9, float("nan")),
                                             (1e9, -1e-4)])
def test_spur_garbled_input_fails(gain, amplitude):
    with pytest.raises(ValueError):
        pump.spur_dbc(gain, amplitude)


def test_short_waveform_fails():
    t = np.linspace(0, 20e-9, 1000)
    v = np.zeros_like(t)
    with pytest.raises(ValueError):
        pump.tone_amplitude(t, v, 10e-9, 3, F)
    with pytest.raises(ValueError):
        pump.cycle_charge(t, v, 15e-9, 25e-9)
    with pytest.raises(ValueError):
        pump.tone_amplitude(t, v, 1e-9, 0, F)
    with pytest.raises(ValueError):
        pump.lock_skew(1e-15, 0.0)


def test_missing_data_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump.spice, "run_deck", lambda *args, **kwargs: ("", 1.0))
    with pytest.raises(pump.spice.SimulationError):
        pump.run("header", "netlist", tmp_path, 4, 1.285, 1, 0.0, "aligned")


def test_unknown_corner_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    with pytest.raises(ValueError):
        pump.main()


def test_dead_reference_fails():
    pump.check_reference(1.43, 2.5)
    with pytest.raises(pump.spice.SimulationError):
        pump.check_reference(2.45, 2.5)


def test_no_operating_point_is_read_from_the_log(tmp_path):
    log = tmp_path / "pump.log"
    assert not pump.no_operating_point(log)
    log.write_text("Error: The operating point could not be simulated successfully.\n")
    assert pump.no_operating_point(log)
    log.write_text("Error: Timestep too small at 12 ns\n")
    assert not pump.no_operating_point(log)


def test_tone_phasor_phase():
    t = np.linspace(0, 60e-9, 30001)
    cosine = pump.tone_phasor(t, 50e-6 * np.cos(2 * math.pi * F * t), 10e-9, 3, F)
    sine = pump.tone_phasor(t, 50e-6 * np.sin(2 * math.pi * F * t), 10e-9, 3, F)
    assert cosine == pytest.approx(50e-6, abs=1e-8)
    assert sine == pytest.approx(-50e-6j, abs=1e-8)


def test_zero_charge_interpolation():
    # the tone grows by 10 uV for every fC of net charge, from 80 uV at zero
    def tone(charge):
        return 80e-6 + 10e-6 * charge / 1e-15

    for first, second in [(2e-15, -4e-15), (-4e-15, 2e-15), (3e-15, 1e-15)]:
        assert pump.at_zero_charge(first, tone(first), second, tone(second)) == pytest.approx(80e-6)


def test_equal_charges_fail():
    with pytest.raises(ValueError):
        pump.at_zero_charge(1e-15, 80e-6, 1e-15, 90e-6)


def test_code_currents_read_from_the_log(tmp_path, monkeypatch):
    lines = [f"up_{code} = {-(60 + code) * 1e-6:.6e}\ndn_{code} = {(61 + code) * 1e-6:.6e}" for code in range(4)]
    monkeypatch.setattr(pump.spice, "run_deck", lambda *args, **kwargs: ("\n".join(lines), 2.0))
    currents, cpu = pump.code_currents("header", "netlist", tmp_path)
    assert currents[2] == pytest.approx((62e-6, 63e-6))
    assert cpu == 2.0


def test_missing_code_current_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump.spice, "run_deck", lambda *args, **kwargs: ("up_0 = -6e-05\n", 2.0))
    with pytest.raises(pump.spice.SimulationError):
        pump.code_currents("header", "netlist", tmp_path)
