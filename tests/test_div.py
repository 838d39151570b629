import numpy as np
import pytest

from model import fdmp
from tb import div

PERIOD = 1 / 2.97e9
STEP = 4e-12
COLUMNS = ["v(ph0)", "v(ph4)", "v(mux_p)", "v(mux_n)", "v(fdmp_p)", "v(fdmp_n)", "v(fdiv)", "v(tc_p)",
           "v(tc_n)", "v(fdmp_cmos)", "v(mc)", "v(ph2)", "v(ph6)", "v(xcnt.t_p)", "v(xcnt.t_n)"] + \
    [f"v(sel{k})" for k in range(8)]
SETUP = 40e-12
RELATCH_SETUP = 100e-12


def fdiv_edges(ratios):
    first = (div.HOLD_NS + 0.6) * 1e-9
    return first + PERIOD * np.concatenate([[0.0], np.cumsum(ratios)])


def square(t, rises, width):
    high = np.zeros_like(t, dtype=bool)
    for rise in rises:
        high |= (t >= rise) & (t < rise + width)
    return np.where(high, 1.2, 0.0)


def pulses(t, rises, falls, ramp=10e-12):
    """+-0.2 V differential pulses that cross zero exactly at the given rises and falls."""
    wave = np.full_like(t, -0.2)
    for rise, fall in zip(rises, falls):
        up = np.clip((t - rise) / ramp, -0.5, 0.5)
        down = np.clip((t - fall) / ramp, -0.5, 0.5)
        wave += 0.4 * (up - down)
    return wave


def write_run(path, ratios, columns_out=COLUMNS):
    edges = fdiv_edges(ratios)
    t = np.arange(0.0, edges[-1] + 1e-9, STEP)
    ring = 0.2 * np.sin(2 * np.pi * t / PERIOD)
    quadrature = 0.2 * np.sin(2 * np.pi * (t / PERIOD - 0.25))
    fdmp_rises = np.arange(edges[0] - 0.3e-9, t[-1], 2.875 * PERIOD)
    fdmp_wave = square(t, fdmp_rises, PERIOD) - 0.6

    # each terminal count rises SETUP before a ring edge and falls 5 ps before a later one
    clocks = np.round(fdmp_rises / PERIOD)[:-1] * PERIOD
    tc = pulses(t, clocks - SETUP, clocks + PERIOD - 5e-12)
    state = pulses(t, clocks - 0.75 * PERIOD - RELATCH_SETUP, clocks + 0.25 * PERIOD - RELATCH_SETUP)
    columns = {
        "v(ph0)": 2.3 + ring, "v(ph4)": 2.3 - ring,
        "v(ph2)": 2.3 + quadrature, "v(ph6)": 2.3 - quadrature,
        "v(mux_p)": 2.3 + ring, "v(mux_n)": 2.3 - ring,
        "v(fdmp_p)": 2.3 + fdmp_wave, "v(fdmp_n)": 2.3 - fdmp_wave,
        "v(fdiv)": square(t, edges, 4 * PERIOD),
        "v(tc_p)": 2.3 + tc / 2, "v(tc_n)": 2.3 - tc / 2,
        "v(xcnt.t_p)": 2.3 + state / 2, "v(xcnt.t_n)": 2.3 - state / 2,
        "v(fdmp_cmos)": np.zeros_like(t), "v(mc)": np.zeros_like(t),
    }
    for k in range(8):
        columns[f"v(sel{k})"] = np.full_like(t, 2.5 if k == 0 else 2.1)
    used = [name for name in COLUMNS if name in columns_out]
    columns = {name: columns[name] for name in used}
    table = np.column_stack([t] + list(columns.values()))
    header = " ".join(["time"] + list(columns))
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    return path


def expected(sequence):
    return [float(fdmp.ratio(s)) for s in [div.RESTART_S] + sequence]


def test_a_correct_sequence_counts_no_error(tmp_path):
    path = write_run(tmp_path / "div.dat", expected(div.SEQUENCE))
    period, measured, errors, _, _, relatch, phases = div.analyse(path, div.SEQUENCE, vdd_logic=1.2)
    assert errors == 0
    assert relatch == pytest.approx(RELATCH_SETUP, abs=1e-12)
    assert list(phases) == [0]
    assert phases[0] == pytest.approx(SETUP, abs=1e-12)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert measured == pytest.approx([float(fdmp.ratio(s)) for s in div.SEQUENCE], abs=0.01)


def test_a_cycle_one_period_long_is_one_error(tmp_path):
    ratios = expected(div.SEQUENCE)
    ratios[3] += 1.0
    path = write_run(tmp_path / "div.dat", ratios)
    _, measured, errors, *_ = div.analyse(path, div.SEQUENCE, vdd_logic=1.2)
    assert errors == 1
    assert measured[2] == pytest.approx(ratios[3], abs=0.01)


def test_swapped_cycles_are_two_errors(tmp_path):
    sequence = list(div.SEQUENCE)
    sequence[0], sequence[1] = sequence[1], sequence[0]
    path = write_run(tmp_path / "div.dat", expected(sequence))
    _, _, errors, *_ = div.analyse(path, div.SEQUENCE, vdd_logic=1.2)
    assert errors == 2


def test_missing_cycles_count_as_errors(tmp_path):
    path = write_run(tmp_path / "div.dat", expected(div.SEQUENCE)[:8])
    _, measured, errors, *_ = div.analyse(path, div.SEQUENCE, vdd_logic=1.2)
    assert len(measured) == 7
    assert errors == 3


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        div.analyse(tmp_path / "div.dat", div.SEQUENCE, vdd_logic=1.2)


def test_parameters_hold_the_sequence_and_the_step():
    params = div.parameters(7, 1.28, 97.0)
    assert [params[f"s{k}"] for k in range(11)] == [div.RESTART_S] + div.SEQUENCE
    assert params["max_step_ps"] == pytest.approx(1e3 / (50 * div.TARGET_GHZ))
    with pytest.raises(ValueError):
        div.parameters(7, 1.28, 97.0, sequence=[8, 1, 9, 8, 1, 1, 4, 8, 1, 4])
    with pytest.raises(ValueError):
        div.parameters(16, 1.28, 97.0)


def test_stop_time_covers_the_sequence():
    periods = 24.5 + sum(23 + 0.375 * s for s in div.SEQUENCE)
    assert div.stop_ns(div.SEQUENCE) > div.HOLD_NS + periods / div.TARGET_GHZ
    # a ring 2.5% slow, as the prescaler's loads made it at slow, with 0.6 ns of divider latency
    assert div.stop_ns(div.SEQUENCE) > div.HOLD_NS + 1.1 + periods / (0.975 * div.TARGET_GHZ) + 0.6
    assert div.stop_ns(div.SEQUENCE) < div.HOLD_NS + (periods + 26) / div.TARGET_GHZ


def fake_runs(monkeypatch, tmp_path, logs):
    """run_deck stand-in that writes the next log and fails unless that log is clean."""
    steps = []

    def run_deck(template, header, netlist, folder, name, params):
        steps.append(params["max_step_ps"])
        log = logs[len(steps) - 1]
        (tmp_path / f"{name}.log").write_text(log)
        if log:
            raise div.spice.SimulationError(f"{name}: ngspice exit 1")
        return "", 1.0

    monkeypatch.setattr(div.spice, "run_deck", run_deck)
    return steps


def test_a_stalled_run_is_repeated_at_a_shorter_step(monkeypatch, tmp_path):
    stall = "doAnalyses: TRAN:  Timestep too small; time = 3.2e-09\n"
    steps = fake_runs(monkeypatch, tmp_path, [stall, ""])
    params, runs = div.run("h", "n", tmp_path, "div_tt", 7, 1.28, 97.0)
    assert runs == 2
    assert steps[0] == pytest.approx(10.0, abs=0.01)
    assert steps[1] == pytest.approx(1e3 / (50 * div.TARGET_GHZ))
    assert params["max_step_ps"] == steps[1]


def test_a_clean_first_run_keeps_the_long_step(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, [""])
    params, runs = div.run("h", "n", tmp_path, "div_tt", 7, 1.28, 97.0)
    assert runs == 1
    assert params["max_step_ps"] == pytest.approx(10.0, abs=0.01)


def test_every_repeat_is_shorter_than_the_run_before():
    assert all(later < earlier for earlier, later in zip(div.STEP_SCALES, div.STEP_SCALES[1:]))
    with pytest.raises(ValueError):
        div.parameters(7, 1.28, 97.0, step_scale=2.0)


def test_other_failures_and_the_last_stall_are_not_repeated(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, ["Error: unknown subckt\n"])
    with pytest.raises(div.spice.SimulationError):
        div.run("h", "n", tmp_path, "div_tt", 7, 1.28, 97.0)
    assert len(steps) == 1
    stall = "Timestep too small\n"
    steps = fake_runs(monkeypatch, tmp_path, [stall] * len(div.STEP_SCALES))
    with pytest.raises(div.spice.SimulationError):
        div.run("h", "n", tmp_path, "div_tt", 7, 1.28, 97.0)
    assert len(steps) == len(div.STEP_SCALES)


def fake_bias(monkeypatch, text):
    monkeypatch.setattr(div.spice, "run_deck", lambda *args, **kwargs: (text, 1.0))


def test_tail_bias_gives_the_settled_vbn_and_passes_it_to_the_run(monkeypatch, tmp_path):
    fake_bias(monkeypatch, "vbn_v = 1.0306\nvbn_drift_mv = 0.2\n")
    assert div.tail_bias("h", "n", tmp_path) == pytest.approx(1.0306)
    assert div.parameters(7, 1.28, 97.0, vbn=0.945)["vbn_v"] == pytest.approx(0.945)


@pytest.mark.parametrize("drift", ["1.5", "-1.5"])
def test_tail_bias_still_moving_fails(monkeypatch, tmp_path, drift):
    fake_bias(monkeypatch, f"vbn_v = 1.0306\nvbn_drift_mv = {drift}\n")
    with pytest.raises(ValueError):
        div.tail_bias("h", "n", tmp_path)


def test_tail_bias_without_a_value_fails(monkeypatch, tmp_path):
    fake_bias(monkeypatch, "vbn_drift_mv = 0.2\n")
    with pytest.raises(div.spice.SimulationError):
        div.tail_bias("h", "n", tmp_path)


def test_least_separation_takes_the_nearer_clock_edge():
    clocks = [0.0, 10.0, 20.0, 30.0]
    assert list(div.least_separation([12.0, 18.0, 25.0], clocks)) == [2.0, 2.0, 5.0]
    assert list(div.least_separation([27.0, 12.0], clocks)) == [3.0, 2.0]
    assert list(div.least_separation([12.0], clocks[::-1])) == [2.0]


@pytest.mark.parametrize("data, clocks", [
    ([], [0.0, 10.0]), ([5.0], [0.0]), ([-1.0], [0.0, 10.0]), ([11.0], [0.0, 10.0]),
    ([np.nan], [0.0, 10.0]), ([5.0], [0.0, np.inf]), ([[5.0]], [0.0, 10.0]),
])
def test_least_separation_rejects_edges_without_clocks_either_side(data, clocks):
    with pytest.raises(ValueError):
        div.least_separation(data, clocks)


def margin_data(tc_rises, selected, state_rises=(1.0e-9,), width=1.5 * PERIOD):
    """Ring and multiplexer on phase 0, a terminal count and state rising at the given times."""
    t = np.arange(0.0, 3e-9, 1e-12)
    ring = 0.2 * np.sin(2 * np.pi * t / PERIOD)
    quadrature = 0.2 * np.sin(2 * np.pi * (t / PERIOD - 0.25))
    tc = pulses(t, tc_rises, np.asarray(tc_rises) + width)
    state = pulses(t, state_rises, np.asarray(state_rises) + width)
    data = {"time": t, "v(ph2)": 2.3 + quadrature, "v(ph6)": 2.3 - quadrature,
            "v(mux_p)": 2.3 + ring, "v(mux_n)": 2.3 - ring,
            "v(tc_p)": 2.3 + tc / 2, "v(tc_n)": 2.3 - tc / 2,
            "v(xcnt.t_p)": 2.3 + state / 2, "v(xcnt.t_n)": 2.3 - state / 2}
    for k in range(8):
        data[f"v(sel{k})"] = np.where(t < 1.5e-9, 2.5 if k == selected[0] else 2.1,
                                      2.5 if k == selected[1] else 2.1)
    return data


def test_retime_margins_known_answer_for_each_phase():
    # multiplexer rises at k PERIOD, ph2 rises a quarter period later
    tc_rises = [3 * PERIOD - 30e-12, 6 * PERIOD + 70e-12]
    relatch, phases = div.retime_margins(margin_data(tc_rises, (5, 2), [2.25 * PERIOD + 45e-12]), 0.1e-9,
                                         2.9e-9)
    assert relatch == pytest.approx(45e-12, abs=0.5e-12)
    assert phases == pytest.approx({5: 30e-12, 2: 70e-12}, abs=0.5e-12)


def test_retime_margins_take_the_worst_in_both_orders():
    for first, second in ((20e-12, 60e-12), (60e-12, 20e-12)):
        tc_rises = [2 * PERIOD + first, 5 * PERIOD - second]
        _, phases = div.retime_margins(margin_data(tc_rises, (3, 3)), 0.1e-9, 2.9e-9)
        assert phases == pytest.approx({3: 20e-12}, abs=0.5e-12)


def test_retime_margins_time_the_rising_terminal_count_only():
    # the fall lands 5 ps before a clock edge; with the pair swapped that fall becomes the rise
    rise, width = 3 * PERIOD - 50e-12, PERIOD + 45e-12
    data = margin_data([rise], (0, 0), width=width)
    _, phases = div.retime_margins(data, 0.1e-9, 2.9e-9)
    assert phases[0] == pytest.approx(50e-12, abs=0.5e-12)
    data["v(tc_p)"], data["v(tc_n)"] = data["v(tc_n)"], data["v(tc_p)"]
    _, phases = div.retime_margins(data, 0.1e-9, 2.9e-9)
    assert min(phases.values()) == pytest.approx(5e-12, abs=0.5e-12)


def test_retime_margins_fail_without_edges_or_a_clear_select():
    with pytest.raises(ValueError, match="no retimed"):
        div.retime_margins(margin_data([3 * PERIOD - 30e-12], (1, 1), [2.0e-9]), 1.5e-9, 2.9e-9)
    with pytest.raises(ValueError, match="no terminal count"):
        div.retime_margins(margin_data([3 * PERIOD - 30e-12], (1, 1), [0.05e-9]), 0.1e-9, 2.9e-9)
    data = margin_data([3 * PERIOD - 30e-12], (1, 1))
    data["v(sel4)"] = data["v(sel1)"]
    with pytest.raises(ValueError, match="no one select"):
        div.retime_margins(data, 0.1e-9, 2.9e-9)


def test_a_run_without_the_retime_nodes_fails(tmp_path):
    path = write_run(tmp_path / "div.dat", expected(div.SEQUENCE),
                     [name for name in COLUMNS if name != "v(xcnt.t_p)"])
    with pytest.raises(ValueError, match="xcnt.t_p"):
        div.analyse(path, div.SEQUENCE, vdd_logic=1.2)
