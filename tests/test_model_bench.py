from pathlib import Path

import numpy as np
import pytest

from tb import model as bench



def test_slowest_relock_in_both_orders():
    assert bench.slowest([1.2e-6, 2.5e-6]) == 2.5e-6
    assert bench.slowest([2.5e-6, 1.2e-6]) == 2.5e-6
    assert bench.slowest([1.2e-6, None]) is None
    assert bench.slowest([None, 1.2e-6]) is None
    assert bench.slowest([]) is None


def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=2.5\n")
    cold = bench.header_at(header, tmp_path / "cold", -40)
    assert ".temp -40\n" in cold.read_text()
    assert ".temp 27" not in cold.read_text()
    assert ".param vdd=2.5" in cold.read_text()
    header.write_text("* no temperature\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.header_at(header, tmp_path / "hot", 125)


def test_wake_wait_counts_the_sequencer_edges(tmp_path, monkeypatch):
    rtl = tmp_path / "standby.sv"
    rtl.write_text("module standby #(\n    parameter int RING_START_CYCLES = 6\n) ();\nendmodule\n")
    monkeypatch.setattr(bench, "STANDBY_RTL", rtl)
    assert bench.wake_wait() == pytest.approx(7.5 / 120e6)
    rtl.write_text("module standby ();\nendmodule\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.wake_wait()
    monkeypatch.setattr(bench, "STANDBY_RTL", tmp_path / "missing.sv")
    with pytest.raises(bench.spice.SimulationError):
        bench.wake_wait()


def test_leakage_follows_the_sweep():
    leak = bench.leakage_function(([0.8, 1.2, 1.6], [1e-10, 3e-10, -1e-10]))
    assert leak(1.0) == pytest.approx(2e-10)
    assert leak(1.4) == pytest.approx(1e-10)


# latency measures on waveforms with known edges
PERIOD = 1 / 2.97e9
STEP = 1e-12


def phase_wave(t, k, swing=0.4):
    return 2.3 + swing / 2 * np.sin(2 * np.pi * (t / PERIOD - k / 8))


def square(t, start, stop, low=0.0, high=1.2, edge=20e-12):
    """A pulse from start to stop with linear edges centred on those times."""
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((t - stop) / edge + 0.5, 0, 1)
    return low + (high - low) * (rise - fall)


def divider_wave(phase, mux_delay, fdmp_delay, fdiv_delay, stop=4e-9):
    """Ring phases, with the selected phase's rising edge at 2 ns followed by the multiplexer,
    FDMP and fdiv edges after the given delays."""
    t = np.arange(0, stop, STEP)
    wave = {"time": t}
    shift = 2e-9 - (phase / 8 + round(2e-9 / PERIOD)) * PERIOD
    for k in range(8):
        wave[f"v(ph{k})"] = phase_wave(t - shift, k)
    first = 2e-9 - PERIOD * round(2e-9 / PERIOD)
    mux_edges = first + mux_delay + PERIOD * np.arange(-1, 12)
    mux = sum(square(t, edge, edge + PERIOD / 2) for edge in mux_edges if edge + PERIOD / 2 < stop)
    wave["v(mux_p)"], wave["v(mux_n)"] = mux, 1.2 - mux
    clock = 2e-9 + mux_delay
    fdmp = square(t, clock + fdmp_delay, clock + fdmp_delay + 0.5e-9)
    wave["v(fdmp_p)"], wave["v(fdmp_n)"] = fdmp, 1.2 - fdmp
    wave["v(fdiv)"] = square(t, clock + fdiv_delay, stop + 1e-9)
    for k in range(8):
        wave[f"v(sel{k})"] = np.full(t.size, 2.5 if k == phase else 2.1)
    return wave


@pytest.mark.parametrize("phase", [0, 3, 4, 7])
def test_divider_latency_spans_the_selected_phase_to_fdiv(phase):
    wave = divider_wave(phase, 40e-12, 80e-12, 420e-12)
    latency, found, mux_delay = bench.divider_latency(wave, 0.6, 1.5e-9)
    assert found == phase
    assert mux_delay == pytest.approx(40e-12, abs=1e-12)
    assert latency == pytest.approx(460e-12, abs=2e-12)


def test_divider_latency_scales_with_the_delays():
    short = bench.divider_latency(divider_wave(2, 30e-12, 60e-12, 200e-12), 0.6, 1.5e-9)[0]
    long = bench.divider_latency(divider_wave(2, 30e-12, 60e-12, 400e-12), 0.6, 1.5e-9)[0]
    assert long - short == pytest.approx(200e-12, abs=2e-12)


def test_divider_latency_needs_one_hot_selects_and_an_fdiv_edge():
    wave = divider_wave(5, 40e-12, 80e-12, 420e-12)
    wave["v(sel1)"] = wave["v(sel5)"].copy()
    with pytest.raises(ValueError, match="one-hot"):
        bench.divider_latency(wave, 0.6, 1.5e-9)
    wave = divider_wave(5, 40e-12, 80e-12, 420e-12)
    with pytest.raises(ValueError, match="no fdiv edge"):
        bench.divider_latency(wave, 0.6, 3.5e-9)
    wave["v(fdiv)"] = np.zeros(wave["time"].size)
    with pytest.raises(ValueError):
        bench.divider_latency(wave, 0.6, 1.5e-9)


def test_divider_latency_rejects_a_multiplexer_edge_far_from_its_phase():
    wave = divider_wave(1, 0.6 * PERIOD, 80e-12, 420e-12)
    with pytest.raises(ValueError, match="half a cycle"):
        bench.divider_latency(wave, 0.6, 1.5e-9)


def pump_wave(edge, delay, rise, amps=110e-6, offset=-5e-9, stop=3e-9):
    t = np.arange(0, stop, STEP)
    ramp = np.clip((t - edge - delay) / rise + 0.5, 0, 1)
    return {"time": t, "v(fdiv)": square(t, edge, stop + 1e-9), "pump_a": offset + amps * ramp}


def test_pump_latency_is_the_half_step():
    assert bench.pump_latency(pump_wave(1e-9, 500e-12, 300e-12), 0.6) == pytest.approx(500e-12, abs=2e-12)
    assert bench.pump_latency(pump_wave(1e-9, 250e-12, 100e-12, amps=50e-6), 0.6) == \
        pytest.approx(250e-12, abs=2e-12)


def test_pump_latency_needs_a_sourced_step_and_one_edge():
    with pytest.raises(ValueError, match="does not source"):
        bench.pump_latency(pump_wave(1e-9, 500e-12, 300e-12, amps=-110e-6), 0.6)
    wave = pump_wave(1e-9, 500e-12, 300e-12)
    wave["v(fdiv)"] = square(wave["time"], 0.5e-9, 0.8e-9) + square(wave["time"], 1e-9, 4e-9)
    with pytest.raises(ValueError, match="2 fdiv edges"):
        bench.pump_latency(wave, 0.6)


# lock point from three ring runs
def parabola(volts, slope=-0.6e9, curvature=0.1e9, centre=1.2, offset=3.0e9):
    return offset + slope * (volts - centre) + curvature * (volts - centre)**2


def test_tuning_fit_finds_the_lock_point_and_its_gain():
    points = [(v, parabola(v)) for v in (0.95, 1.45, 1.26)]
    vlock, gain, _ = bench.tuning_fit(points, 2.97e9, 1.26)
    expected = 1.2 + (0.6 - (0.36 - 4 * 0.1 * 0.03) ** 0.5) / 0.2
    assert vlock == pytest.approx(expected, abs=1e-9)
    assert gain == pytest.approx(-0.6e9 + 2 * 0.1e9 * (expected - 1.2), rel=1e-9)
    assert bench.tuning_fit(points[::-1], 2.97e9, 1.26)[0] == pytest.approx(vlock, abs=1e-9)


def test_tuning_fit_rejects_bad_points():
    with pytest.raises(ValueError, match="closer"):
        bench.tuning_fit([(1.0, 3.1e9), (1.01, 3.09e9), (1.3, 2.9e9)], 2.97e9, 1.2)
    with pytest.raises(ValueError, match="three"):
        bench.tuning_fit([(1.0, 3.1e9), (1.3, 2.9e9)], 2.97e9, 1.2)
    with pytest.raises(ValueError, match="does not reach"):
        bench.tuning_fit([(v, parabola(v, slope=0.0, curvature=0.1e9)) for v in (1.0, 1.2, 1.4)], 2.97e9, 1.2)
    with pytest.raises(ValueError, match="not negative"):
        bench.tuning_fit([(v, parabola(v, slope=0.6e9, offset=2.94e9)) for v in (1.0, 1.2, 1.4)], 2.97e9, 1.2)
    with pytest.raises(ValueError, match="from every run"):
        bench.tuning_fit([(v, parabola(v, offset=3.3e9)) for v in (0.7, 0.8, 0.9)], 2.97e9, 0.8)


def test_away_from_moves_a_guess_off_the_sequencer_points():
    assert bench.away_from(0.95, [0.94, 1.44]) == pytest.approx(0.98)
    assert bench.away_from(0.93, [0.94, 1.44]) == pytest.approx(0.98)
    assert bench.away_from(1.43, [0.94, 1.44]) == pytest.approx(1.40)
    assert bench.away_from(1.2, [0.94, 1.44]) == 1.2


# band search over a fake ring
BIAS = {"vpreset": 1.19, "vbn": 1.03}


def fake_ring(monkeypatch, scale):
    """Bands at 1.2 V follow 1 / (0.2 + 0.0125 b) GHz for the law's two runs, and every band's own
    runs read scale times that."""
    def law_ghz(band):
        return 1 / (0.2 + 0.0125 * band)

    def ring_ghz(header, netlist, folder, points, vbn):
        assert vbn == BIAS["vbn"]
        return [law_ghz(band) for band, _ in points]

    def operating_point(header, netlist, folder, band, bias):
        assert bias is BIAS
        hertz = scale * law_ghz(band) * 1e9
        return {"parabola": np.array([0.0, -0.6e9, hertz + 0.6e9 * 1.2]), "band": band}

    monkeypatch.setattr(bench, "ring_ghz", ring_ghz)
    monkeypatch.setattr(bench, "operating_point", operating_point)


def test_search_band_keeps_the_law_band(monkeypatch):
    fake_ring(monkeypatch, 1.0)
    band, point, step = bench.search_band("h", "n", "f", BIAS)
    assert band == 11 and point["band"] == 11
    assert step == pytest.approx(0.0125 / 0.2)


@pytest.mark.parametrize("scale, expected", [(0.975, 10), (1.03, 12)])
def test_search_band_moves_to_a_nearer_neighbour(monkeypatch, scale, expected):
    fake_ring(monkeypatch, scale)
    band, point, _ = bench.search_band("h", "n", "f", BIAS)
    assert band == expected and point["band"] == expected


def test_swap_margin_is_the_least_case_in_both_orders():
    hot_low = {("cold", "hot"): (1.6e6, 55.2, 1.1e-4, 1), ("hot", "cold"): (2.5e6, 47.3, 0.7e-4, 2)}
    cold_low = {("cold", "hot"): (1.6e6, 47.3, 1.1e-4, 1), ("hot", "cold"): (2.5e6, 55.2, 0.7e-4, 2)}
    assert bench.least_swap_margin(hot_low) == (47.3, ("hot", "cold"))
    assert bench.least_swap_margin(dict(reversed(list(hot_low.items())))) == (47.3, ("hot", "cold"))
    assert bench.least_swap_margin(cold_low) == (47.3, ("cold", "hot"))


def test_swap_margin_needs_cases_with_numbers():
    with pytest.raises(ValueError):
        bench.least_swap_margin({})
    with pytest.raises(ValueError):
        bench.least_swap_margin({("cold", "hot"): (1.6e6, float("nan"), 1e-4, 1),
                                 ("hot", "cold"): (2.5e6, 52.0, 1e-4, 2)})


def fake_isf_run(fail_on):
    calls = []

    def run(text, folder, name):
        solver = "klu" if ".options klu\n" in text else "sparse"
        calls.append((solver, Path(folder).name))
        if solver in fail_on:
            raise bench.spice.SimulationError(f"{name}: operating point failed")
        Path(folder).mkdir(parents=True, exist_ok=True)
        kicked = "kick_a = 0.0001" in text
        (Path(folder) / "isf.dat").write_text(f"time v(ph0)\n0 {int(kicked)}\n1e-9 {int(kicked)}\n")
        return "", 1.0
    return run, calls


def test_isf_pair_on_klu(tmp_path, monkeypatch):
    run, calls = fake_isf_run(fail_on=())
    monkeypatch.setattr(bench.spice, "run", run)
    waves = bench.isf_pair(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, {})
    assert calls == [("klu", "quiet"), ("klu", "kicked")]
    assert waves["quiet"]["v(ph0)"][0] == 0 and waves["kicked"]["v(ph0)"][0] == 1


def test_isf_pair_repeats_both_runs_on_the_sparse_solver(tmp_path, monkeypatch):
    run, calls = fake_isf_run(fail_on=("klu",))
    monkeypatch.setattr(bench.spice, "run", run)
    waves = bench.isf_pair(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, {})
    assert calls == [("klu", "quiet"), ("sparse", "quiet_sparse"), ("sparse", "kicked_sparse")]
    assert waves["quiet"]["v(ph0)"][0] == 0 and waves["kicked"]["v(ph0)"][0] == 1


def test_isf_pair_fails_when_both_solvers_fail(tmp_path, monkeypatch):
    run, _ = fake_isf_run(fail_on=("klu", "sparse"))
    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(bench.spice.SimulationError):
        bench.isf_pair(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, {})
