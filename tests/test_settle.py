from pathlib import Path

import numpy as np
import pytest

from tb import settle, spice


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
    # 1 ns decays to the 20 ps band after 0.5 us ln(50), and the average lags half its length
    expected = reference[0] + 0.5e-6 * np.log(1e-9 / settle.SETTLE_BAND)
    lag = (settle.SETTLE_AVERAGE - 1) / 2 * settle.REF_PERIOD
    assert at == pytest.approx(expected + lag, abs=2 * settle.REF_PERIOD)
    assert abs(final) < 1e-12


def test_settling_time_none_when_still_moving():
    reference = settle.FIRST_REF_EDGE + np.arange(600) * settle.REF_PERIOD
    error = 1e-9 * np.sin(2 * np.pi * 1e6 * reference)
    at, _ = settle.settling_time(reference, error, reference[-1])
    assert at is None


def test_first_edge_must_follow_hold():
    with pytest.raises(ValueError):
        settle.initial_phase(2.97e9, 1.2, -0.45e9, 0.6e-9, 1.2, -4.5e-9)


def test_initial_phase_places_the_first_edge():
    f0, v0, kvco, latency = 3.05e9, 1.19, -0.99e9, 443e-12
    degrees = settle.initial_phase(f0, v0, kvco, latency, v0, 1.5e-9)
    rate = f0 / (23 + 0.375 * settle.S_FIRST)
    rising = (0.5 - degrees / 360) / rate
    assert rising + latency + settle.FDIV_EDGE / 2 == pytest.approx(settle.FIRST_REF_EDGE + 1.5e-9, abs=1e-15)
    earlier = settle.initial_phase(f0, v0, kvco, latency, v0, 1.2e-9)
    assert earlier - degrees == pytest.approx(360 * 0.3e-9 * rate, rel=1e-9)


def test_timing_comes_from_the_deck():
    assert settle.REF_PERIOD == pytest.approx(1 / 120e6, rel=1e-12)
    assert settle.FIRST_REF_EDGE > settle.HOLD_RELEASE > 0
    assert 0 < settle.FDIV_EDGE < 100e-12


def test_deck_takes_every_run_parameter(tmp_path):
    params = {"f0": 3.05e9, "v0": 1.19, "kvco": -0.99e9, "latency": 443e-12, "vctrl_start": 1.19,
              "code": 2, "stop": 4.1e-6, "max_step": 1e-9, "init_phase": 12.5, "step_time": 3.5e-6,
              "iptat": 24.9e-6, "vpreset": 1.19}
    text = spice.deck_text(settle.DECK, tmp_path / "header.spice", tmp_path / "netlist.spice", params)
    lines = text.splitlines()
    assert lines[0].startswith("gimbalclock loop settling run")
    assert ".param code = 2" in lines and ".param init_phase = 12.5" in lines
    assert ".param iptat = 2.49e-05" in lines
    assert not any(line.startswith("xbias") for line in lines)
    assert f'sim_args=["{settle.IMAGE}"]' in text


def lock_run(slope, settle_at=0.8e-6, stop=2.5e-6, offset=30e-12):
    reference = settle.FIRST_REF_EDGE + np.arange(int(stop / settle.REF_PERIOD)) * settle.REF_PERIOD
    reference = reference[reference <= stop]
    error = offset + slope * (reference - reference[-1])
    early = reference < settle_at
    error[early] += 1e-9 * (settle_at - reference[early]) / settle_at
    return reference, error


@pytest.mark.parametrize("slope", [4e-6, -4e-6])
def test_lock_figures_sign_and_size(slope):
    reference, error = lock_run(slope)
    figures = settle.lock_figures(reference, error, 2.5e-6)
    assert figures["phase_slope_ppm"] == pytest.approx(1e6 * slope, abs=0.05)
    assert figures["lock_ppm"] == pytest.approx(4.0, abs=0.05)
    assert figures["final_phase_error"] == pytest.approx(30e-12 - slope * 0.5e-6, abs=0.5e-12)
    assert figures["settled"]
    assert figures["settling_time"] < 1.0e-6


def test_lock_figures_not_settled_when_the_window_holds_the_transient():
    reference, error = lock_run(0.0, settle_at=2.2e-6)
    figures = settle.lock_figures(reference, error, 2.5e-6)
    assert not figures["settled"]
    assert figures["lock_ppm"] > 100


def test_lock_figures_fail_on_a_short_run():
    reference, error = lock_run(0.0, stop=1.2e-6)
    with pytest.raises(ValueError):
        settle.lock_figures(reference[:60], error[:60], 1.2e-6)


def square(t, edges, width, high=1.0):
    """A waveform high for width after each rising edge, with 10 ps ramps."""
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, high * np.clip(np.minimum((t - edge) / 10e-12 + 0.5, (edge + width - t) / 10e-12 + 0.5),
                                         0, 1))
    return v


def latency_wave(delay, first_reference=20e-9, cycles=4, error=-200e-12):
    from tb import ten_cycle

    t = np.arange(0, first_reference + cycles * ten_cycle.REF_PERIOD + 2e-9, 2e-12)
    refs = first_reference + ten_cycle.REF_PERIOD * np.arange(cycles + 1)
    fdiv = refs + error
    fdmp = fdiv - delay + 0.15e-9
    mux = np.sort(np.concatenate([fdiv - delay, fdiv - delay - 0.3e-9]))
    return {"time": t, "v(refclk)": square(t, refs, 4e-9, 1.2), "v(fdiv)": square(t, fdiv, 4e-9, 1.2),
            "v(xip.mux_p)": square(t, mux, 0.1e-9) - 0.5, "v(xip.mux_n)": np.zeros_like(t),
            "v(xip.fdmp_p)": square(t, fdmp, 0.5e-9) - 0.5, "v(xip.fdmp_n)": np.zeros_like(t)}


def test_divider_latency_of_each_paired_edge():
    from tb import ten_cycle

    for delay in (420e-12, 580e-12):
        found = ten_cycle.latencies(latency_wave(delay), 1.2, 4)
        assert found.size == 5
        assert np.allclose(found, delay, atol=2e-12)
    assert ten_cycle.latencies(latency_wave(420e-12), 1.2, 2).size == 3


def test_divider_latency_without_edges_fails():
    from tb import ten_cycle

    wave = latency_wave(420e-12)
    wave["v(refclk)"] = np.zeros_like(wave["time"])
    with pytest.raises(spice.SimulationError):
        ten_cycle.latencies(wave, 1.2, 4)
    wave = latency_wave(420e-12)
    wave["v(fdiv)"] = np.zeros_like(wave["time"])
    with pytest.raises(spice.SimulationError):
        ten_cycle.latencies(wave, 1.2, 4)
    wave = latency_wave(420e-12)
    wave["v(xip.fdmp_p)"] = wave["v(xip.fdmp_p)"] * 0 - 0.5
    with pytest.raises(ValueError):
        ten_cycle.latencies(wave, 1.2, 4)


def test_bias_deck_takes_its_parameters(tmp_path):
    text = spice.deck_text(settle.BIAS_DECK, tmp_path / "h.spice", tmp_path / "n.spice", {"code": 3, "vstart": 1.2})
    assert ".param code = 3" in text.splitlines()
    assert "print iptat_a vpreset_v" in text


def test_timing_of_lock_window_and_step():
    assert settle.STEP_TIME - settle.LOCK_WINDOW > settle.FIRST_REF_EDGE + 1e-6
    assert settle.STEP_TIME < settle.STOP
    assert settle.mean_ratio(settle.K_STEP) == pytest.approx(24.625, abs=1e-7)


def test_lock_figures_ignore_what_follows_the_window():
    reference, error = lock_run(2e-6, stop=3.5e-6)
    later = settle.FIRST_REF_EDGE + np.arange(1, 80) * settle.REF_PERIOD + reference[-1]
    figures = settle.lock_figures(np.concatenate([reference, later]),
                                  np.concatenate([error, 0.4e-9 * np.sin(1e7 * later)]), 3.5e-6)
    assert figures["phase_slope_ppm"] == pytest.approx(2.0, abs=0.05)
    assert figures["settled"]


def swallow_listing(path, times, counts):
    rows = ["", "**** Results Data ****", "", "Time or Step", "q3", "q2", "q1", "q0", "", ""]
    for time, count in zip(times, counts):
        rows.append(f"{time:.9e}" + "".join(f"    {(count >> bit) & 1}s" for bit in (3, 2, 1, 0)))
    Path(path).write_text("\n".join(rows) + "\n")


def test_read_swallow_takes_the_count_in_force_at_each_edge(tmp_path):
    listing = tmp_path / "swallow.txt"
    # loads 1 ns after the divider's edge, which comes 0.4 ns before fdiv
    swallow_listing(listing, [0.0, 1.6e-9, 9.9e-9, 18.2e-9], [4, 7, 1, 8])
    edges = [1.0e-9, 9.3e-9, 17.6e-9, 25.9e-9]
    assert settle.read_swallow(listing, edges) == [4, 7, 1, 8, 8]


def test_read_swallow_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(RuntimeError):
        settle.read_swallow(tmp_path / "none.txt", [1e-9])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Time or Step\nq3\n0.0e+00    0s    1s    0s    0s\n1.0e-9    0s    Us    1s    1s\n")
    with pytest.raises(RuntimeError):
        settle.read_swallow(garbled, [2e-9])
    late = tmp_path / "late.txt"
    swallow_listing(late, [1.0e-9], [4])
    with pytest.raises(RuntimeError):
        settle.read_swallow(late, [2e-9])


def model_run_folder(folder, loop, f0, v0, phase_error, k_values, cycles, skew=0):
    """A run folder whose phase errors, fdiv edges and swallow counts are the model's own."""
    from model import loop as model
    from model.mash import swallow_sequence

    counts = [4] + swallow_sequence(k_values)
    run = model.simulate(loop, f0, v0, v0, phase_error, cycles, s_values=counts)
    shift = settle.FIRST_REF_EDGE - 1 / loop.ref_hz
    edges = run.fdiv + shift - settle.FDIV_EDGE / 2
    rows = ["Time or Step", "fdiv_logic", ""] + [f"{t:.12e} 1s" for t in edges]
    rows += [f"{t + settle.REF_PERIOD / 2:.12e} 0s" for t in edges]
    rows = rows[:3] + sorted(rows[3:], key=lambda row: float(row.split()[0]))
    Path(folder, "fdiv_events.txt").write_text("\n".join(rows) + "\n")
    loaded = edges - loop.latency + 1e-9
    recorded = counts[:1] + counts[1 + skew:len(loaded) + 1 + skew]
    swallow_listing(Path(folder, "swallow_events.txt"), np.concatenate([[0.0], loaded[:len(recorded) - 1]]),
                    recorded)
    reference, error = settle.phase_errors(edges)
    np.savetxt(Path(folder, "phase_error.txt"), np.column_stack([reference, error]), header="time phase_error",
               comments="", fmt="%.12e")


@pytest.mark.parametrize("skew, agrees", [(0, True), (1, False)])
def test_step_figures_of_the_model_against_itself(tmp_path, skew, agrees):
    from model import loop as model

    loop = model.Loop(icp=110e-6, kvco=-0.6e9, n=24.75, r1=4.85e3, c1=73e-12, c2=3.9e-12, r3=4e3, c3=1e-12,
                      c_load=0.2e-12, latency=415e-12)
    f0, v0 = 3.01e9, 1.19
    step_time, stop, cycles = 1.6e-6, 2.1e-6, 250
    k_values = [11184811] * (cycles + 10)
    first = int((step_time - settle.FIRST_REF_EDGE) / settle.REF_PERIOD) + 1
    k_values[first:] = [settle.K_STEP] * (len(k_values) - first)
    model_run_folder(tmp_path, loop, f0, v0, 1.5e-9, k_values, cycles, skew)
    figures = settle.step_figures(tmp_path, loop, f0, v0, v0, 1.5e-9, 11184811, settle.K_STEP, step_time, stop)
    assert 0.2e-9 < figures["freq_step_peak"] < 0.6e-9
    if agrees:
        assert figures["phase_step_err_pct"] < 0.1
        assert figures["freq_step_err_pct"] < 0.5
    else:
        assert figures["phase_step_err_pct"] > 3
        assert figures["freq_step_err_pct"] > 10


def test_step_plot_from_a_run_folder(tmp_path):
    from model import loop as model
    from tb import step_plot

    loop = model.Loop(icp=110e-6, kvco=-0.6e9, n=24.75, r1=4.85e3, c1=73e-12, c2=3.9e-12, r3=4e3, c3=1e-12,
                      c_load=0.2e-12, latency=415e-12)
    folder = tmp_path / "tt" / "settle"
    folder.mkdir(parents=True)
    cycles = int(settle.STOP / settle.REF_PERIOD)
    k_values = [11184811] * (cycles + 10)
    first = int((settle.STEP_TIME - settle.FIRST_REF_EDGE) / settle.REF_PERIOD) + 1
    k_values[first:] = [settle.K_STEP] * (len(k_values) - first)
    model_run_folder(folder, loop, 3.01e9, 1.19, 1.5e-9, k_values, cycles)
    settle.step_figures(folder, loop, 3.01e9, 1.19, 1.19, 1.5e-9, 11184811, settle.K_STEP, settle.STEP_TIME,
                        settle.STOP)
    step_plot.main(tmp_path / "tt", tmp_path / "step.png")
    assert (tmp_path / "step.png").stat().st_size > 10000
    with pytest.raises(OSError):
        step_plot.main(tmp_path / "none", tmp_path / "none.png")
