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


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(pump.spice.SimulationError):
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


def test_ring_windows_follow_the_deck():
    # the deck switches at start + measure and every settle + measure after that
    windows = np.array(pump.ring_windows(2, (2.0, 1.5, 1.0)))
    assert windows.ravel() == pytest.approx([2.0e-9, 3.0e-9, 4.5e-9, 5.5e-9])
    assert np.array(pump.ring_windows(1, (1.5, 0.0, 1.2))).ravel() == pytest.approx([1.5e-9, 2.7e-9])


@pytest.mark.parametrize("steps, timing", [(0, (2.0, 1.5, 1.5)), (3, (2.0, 1.5, 1.5)), (2, (2.0, -1.0, 1.5)),
                                           (2, (2.0, 1.5, 0.0))])
def test_garbled_ring_timing_fails(steps, timing):
    with pytest.raises(ValueError):
        pump.ring_windows(steps, timing)


def write_ring_data(path, pieces, step=1e-12):
    """A pump_ring.dat whose ph0 - ph4 runs at each (stop, GHz) in turn, with continuous phase."""
    t = np.arange(0, pieces[-1][0] + step / 2, step)
    ghz = np.select([t <= stop for stop, _ in pieces], [f for _, f in pieces])
    phase = 2 * math.pi * np.cumsum(ghz * 1e9) * step
    rows = np.column_stack([t, 0.3 * np.sin(phase), -0.3 * np.sin(phase)])
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, rows, header="time v(ph0) v(ph4)", comments="")


@pytest.mark.parametrize("first, second", [(3.0, 2.9), (2.9, 3.0)])
def test_ring_run_reads_each_window(tmp_path, monkeypatch, first, second):
    timing = (2.0, 1.5, 1.5)
    write_ring_data(tmp_path / "pair" / "pump_ring.dat", [(3.5e-9, first), (6.5e-9, second)])
    decks = []
    monkeypatch.setattr(pump.spice, "run_deck", lambda *args, **kwargs: decks.append(args) or ("", 3.0))
    hertz, cpu = pump.ring_run("header", "netlist", tmp_path, "pair", 10, [1.2, 1.3], timing, 1.03)
    assert hertz == pytest.approx([first * 1e9, second * 1e9], rel=1e-4)
    assert cpu == 3.0
    assert decks[0][-1]["vbn_v"] == 1.03


def test_ring_run_without_data_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump.spice, "run_deck", lambda *args, **kwargs: ("", 3.0))
    with pytest.raises(pump.spice.SimulationError):
        pump.ring_run("header", "netlist", tmp_path, "pair", 10, [1.2, 1.3], pump.GAIN_TIMING, 1.03)
    with pytest.raises(ValueError):
        pump.ring_run("header", "netlist", tmp_path, "pair", 16, [1.2], pump.LAW_TIMING, 1.03)


def test_nearest_band_known_answer():
    # 1/f = 0.2 + 0.015 band (1/GHz), so 2.97 GHz sits at band 9.12
    law = (0.2, 0.015)
    assert pump.nearest_band(law) == 9
    assert pump.nearest_band(law, 1e9 / (0.2 + 0.015 * 12.4)) == 12
    assert pump.law_ratio(law, 9, 10) == pytest.approx(0.335 / 0.35)


def test_chord_known_answer_in_both_orders():
    low, high = (1.2, 3.00e9), (1.3, 2.94e9)
    for first, second in [(low, high), (high, low)]:
        gain, vlock = pump.chord(first, second)
        assert gain == pytest.approx(-0.6e9)
        assert vlock == pytest.approx(1.25)
    gain, _ = pump.chord((1.2, 3.00e9), (1.3, 2.88e9))
    assert gain == pytest.approx(-1.2e9)


@pytest.mark.parametrize("low, high", [((1.2, 2.94e9), (1.3, 3.0e9)), ((1.2, 2.97e9), (1.2, 2.9e9)),
                                       ((1.2, float("nan")), (1.3, 2.9e9))])
def test_garbled_chord_fails(low, high):
    with pytest.raises(ValueError):
        pump.chord(low, high)


class Ring:
    """A ring whose band law holds at 1.2 V, with gain at 1.2 V and a change of gain with vctrl; the
    bands in skewed run the given fraction faster than the law."""

    def __init__(self, law=(0.2, 0.015), gain=-0.7e9, bend=0.0, skewed=(), skew=0.0):
        self.law, self.gain, self.bend, self.skewed, self.skew = law, gain, bend, skewed, skew
        self.names = []

    def hertz(self, band, vctrl):
        base = 1e9 / (self.law[0] + self.law[1] * band) * (1 + (self.skew if band in self.skewed else 0))
        return base + self.gain * (vctrl - 1.2) + self.bend * (vctrl - 1.2) ** 2

    def slope(self, band, vctrl):
        return self.gain + 2 * self.bend * (vctrl - 1.2)

    def lock(self, band):
        """vctrl of the target in a band, by Newton steps."""
        vctrl = 1.2
        for _ in range(50):
            vctrl -= (self.hertz(band, vctrl) - pump.TARGET_HZ) / self.slope(band, vctrl)
        return vctrl

    def __call__(self, header, netlist, folder, name, band, vctrls, timing):
        self.names.append(name)
        return [self.hertz(band, vctrl) for vctrl in vctrls], 2.0


@pytest.mark.parametrize("gain", [-0.7e9, -0.35e9, -0.9e9])
def test_ring_lock_finds_band_lock_point_and_gain(tmp_path, gain):
    ring = Ring(gain=gain)
    lock = pump.ring_lock("header", "netlist", tmp_path, measure=ring)
    assert lock["band"] == 9
    assert lock["vctrl"] == pytest.approx(ring.lock(9), abs=1e-6)
    assert lock["kvco"] == pytest.approx(gain)
    assert lock["runs"] == len(ring.names) and lock["cpu"] == pytest.approx(2.0 * len(ring.names))
    assert abs(lock["centre"] - lock["vctrl"]) <= pump.GAIN_STEP / 2


def test_ring_lock_gain_is_taken_at_the_lock_point(tmp_path):
    ring = Ring(gain=-0.7e9, bend=0.4e9)
    lock = pump.ring_lock("header", "netlist", tmp_path, measure=ring)
    assert lock["kvco"] == pytest.approx(ring.slope(lock["band"], lock["vctrl"]), rel=0.03)


def test_ring_lock_hands_over_to_the_neighbour(tmp_path):
    # band 9 runs 4 % faster than the law says, so band 10 is nearer the target at 1.2 V
    ring = Ring(skewed=(9,), skew=0.04)
    truth = min(range(16), key=lambda band: abs(ring.hertz(band, 1.2) - pump.TARGET_HZ))
    assert truth == 10
    lock = pump.ring_lock("header", "netlist", tmp_path, measure=ring)
    assert lock["band"] == 10
    assert lock["vctrl"] == pytest.approx(ring.lock(10), abs=1e-6)
    ring = Ring(skewed=(8, 9, 10, 11, 12), skew=-0.04)
    lock = pump.ring_lock("header", "netlist", tmp_path, measure=ring)
    assert lock["band"] == min(range(16), key=lambda band: abs(ring.hertz(band, 1.2) - pump.TARGET_HZ))


def test_ring_lock_outside_the_window_fails(tmp_path):
    # every band far too fast: the slowest needs vctrl above 1.7 V
    with pytest.raises(pump.spice.SimulationError):
        pump.ring_lock("header", "netlist", tmp_path, measure=Ring(law=(0.1, 0.005), gain=-0.3e9))


def test_ring_lock_rising_gain_fails(tmp_path):
    with pytest.raises(pump.spice.SimulationError):
        pump.ring_lock("header", "netlist", tmp_path, measure=Ring(gain=0.7e9))


class PumpDeck:
    def __init__(self, failing_starts=()):
        self.failing_starts = set(failing_starts)
        self.starts = []

    def __call__(self, deck, header, netlist, folder, name, params):
        self.starts.append(params["start_hint"])
        folder.mkdir(parents=True, exist_ok=True)
        if params["start_hint"] in self.failing_starts:
            (folder / "pump.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise pump.spice.SimulationError("no operating point")
        rows = "\n".join(f"{k * 1e-10:.3e} 1.285 0 0 0 1.43" for k in range(5))
        (folder / "pump.dat").write_text("time v(vctrl) i(vcharge) v(up) v(dn) v(iptat)\n" + rows + "\n")
        return "", 1.0


def test_pump_run_retries_from_the_hint_once(tmp_path, monkeypatch):
    deck = PumpDeck(failing_starts=[0])
    monkeypatch.setattr(pump.spice, "run_deck", deck)
    _, _, start = pump.run("header", "netlist", tmp_path, 4, 1.285, 1, 0.0, "aligned")
    assert start == 1 and deck.starts == [0, 1]
    _, _, start = pump.run("header", "netlist", tmp_path, 4, 1.285, 1, 1e-11, "offset", start)
    assert start == 1 and deck.starts == [0, 1, 1]


def test_pump_run_falls_back_to_fine_gmin_steps(tmp_path, monkeypatch):
    deck = PumpDeck(failing_starts=[0, 1])
    monkeypatch.setattr(pump.spice, "run_deck", deck)
    _, _, start = pump.run("header", "netlist", tmp_path, 4, 1.285, 2, 0.0, "aligned")
    assert start == 2 and deck.starts == [0, 1, 2]
    _, _, start = pump.run("header", "netlist", tmp_path, 4, 1.285, 2, 1e-11, "offset", start)
    assert start == 2 and deck.starts == [0, 1, 2, 2]


def test_pump_run_without_a_hint_needed(tmp_path, monkeypatch):
    deck = PumpDeck()
    monkeypatch.setattr(pump.spice, "run_deck", deck)
    _, _, start = pump.run("header", "netlist", tmp_path, 4, 1.285, 1, 0.0, "aligned")
    assert start == 0 and deck.starts == [0]


def test_pump_run_failing_from_every_start_fails(tmp_path, monkeypatch):
    deck = PumpDeck(failing_starts=pump.STARTS)
    monkeypatch.setattr(pump.spice, "run_deck", deck)
    with pytest.raises(pump.spice.SimulationError):
        pump.run("header", "netlist", tmp_path, 4, 1.285, 1, 0.0, "aligned")
    assert deck.starts == list(pump.STARTS)


def test_pump_run_other_failure_is_not_retried(tmp_path, monkeypatch):
    starts = []

    def failing(deck, header, netlist, folder, name, params):
        starts.append(params["start_hint"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "pump.log").write_text("Error: no such vector v(vctrl)\n")
        raise pump.spice.SimulationError("ngspice exit 1")

    monkeypatch.setattr(pump.spice, "run_deck", failing)
    with pytest.raises(pump.spice.SimulationError):
        pump.run("header", "netlist", tmp_path, 4, 1.285, 1, 0.0, "aligned")
    assert starts == [0]


def test_pump_run_unknown_start_fails(tmp_path):
    with pytest.raises(ValueError):
        pump.run("header", "netlist", tmp_path, 4, 1.285, 1, 0.0, "aligned", 3)


def test_deck_reads_every_start():
    text = pump.DECK.read_text().lower()
    assert ".param start_hint = 0" in text and ".csparam start = {start_hint}" in text
    assert ".if (start_hint == 1)" in text
    assert "if start = 2\n  option gminfactor=2\nend\nrun" in text
