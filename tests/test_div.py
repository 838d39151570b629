import numpy as np
import pytest

from model import fdmp
from tb import div

PERIOD = 1 / 2.97e9
STEP = 4e-12
COLUMNS = ["v(ph0)", "v(ph4)", "v(mux_p)", "v(mux_n)", "v(fdmp_p)", "v(fdmp_n)", "v(fdiv)", "v(tc_p)",
           "v(tc_n)", "v(fdmp_cmos)", "v(mc)"]


def fdiv_edges(ratios):
    first = (div.HOLD_NS + 0.6) * 1e-9
    return first + PERIOD * np.concatenate([[0.0], np.cumsum(ratios)])


def square(t, rises, width):
    high = np.zeros_like(t, dtype=bool)
    for rise in rises:
        high |= (t >= rise) & (t < rise + width)
    return np.where(high, 1.2, 0.0)


def write_run(path, ratios):
    edges = fdiv_edges(ratios)
    t = np.arange(0.0, edges[-1] + 1e-9, STEP)
    ring = 0.2 * np.sin(2 * np.pi * t / PERIOD)
    fdmp_rises = np.arange(edges[0] - 0.3e-9, t[-1], 2.875 * PERIOD)
    fdmp_wave = square(t, fdmp_rises, PERIOD) - 0.6
    columns = {
        "v(ph0)": 2.3 + ring, "v(ph4)": 2.3 - ring,
        "v(mux_p)": 2.3 + ring, "v(mux_n)": 2.3 - ring,
        "v(fdmp_p)": 2.3 + fdmp_wave, "v(fdmp_n)": 2.3 - fdmp_wave,
        "v(fdiv)": square(t, edges, 4 * PERIOD),
        "v(tc_p)": np.full_like(t, 2.3), "v(tc_n)": np.full_like(t, 2.3),
        "v(fdmp_cmos)": np.zeros_like(t), "v(mc)": np.zeros_like(t),
    }
    table = np.column_stack([t] + [columns[name] for name in COLUMNS])
    header = " ".join(["time"] + COLUMNS)
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    return path


def expected(sequence):
    return [float(fdmp.ratio(s)) for s in [div.RESTART_S] + sequence]


def test_a_correct_sequence_counts_no_error(tmp_path):
    path = write_run(tmp_path / "div.dat", expected(div.SEQUENCE))
    period, measured, errors, _, _ = div.analyse(path, div.SEQUENCE, vdd_logic=1.2)
    assert errors == 0
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert measured == pytest.approx([float(fdmp.ratio(s)) for s in div.SEQUENCE], abs=0.01)


def test_a_cycle_one_period_long_is_one_error(tmp_path):
    ratios = expected(div.SEQUENCE)
    ratios[3] += 1.0
    path = write_run(tmp_path / "div.dat", ratios)
    _, measured, errors, _, _ = div.analyse(path, div.SEQUENCE, vdd_logic=1.2)
    assert errors == 1
    assert measured[2] == pytest.approx(ratios[3], abs=0.01)


def test_swapped_cycles_are_two_errors(tmp_path):
    sequence = list(div.SEQUENCE)
    sequence[0], sequence[1] = sequence[1], sequence[0]
    path = write_run(tmp_path / "div.dat", expected(sequence))
    _, _, errors, _, _ = div.analyse(path, div.SEQUENCE, vdd_logic=1.2)
    assert errors == 2


def test_missing_cycles_count_as_errors(tmp_path):
    path = write_run(tmp_path / "div.dat", expected(div.SEQUENCE)[:8])
    _, measured, errors, _, _ = div.analyse(path, div.SEQUENCE, vdd_logic=1.2)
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
    assert steps[1] == pytest.approx(0.95 * steps[0])
    assert params["max_step_ps"] == steps[1]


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
