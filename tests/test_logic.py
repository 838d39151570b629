import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mash, plant, pump_code  # noqa: E402
from tb import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def corner():
    return plant.load_corner(CASES / "logic_corner_tt.toml")


def running(corner, **controls):
    model = plant.Plant(corner)
    settings = dict(en_osc=1, en_cp=1, hold_div=1, hold_pfd=0, preset=0, band=corner.band)
    settings.update(controls)
    model.apply(0.0, plant.Controls(**settings))
    return model


def charge(model):
    c = model.corner
    v_nz, v_cp, v_ctrl = model.filter.state
    return c.c1_f * v_nz + c.c2_f * v_cp + c.c3_f * v_ctrl


# plant
@pytest.mark.parametrize("name", ["tt", "slow", "fast"])
def test_corner_files_load(name):
    values = plant.load_corner(CASES / f"logic_corner_{name}.toml")
    assert values.name == name
    assert values.kvco_hz_per_v < 0
    assert plant.band_frequency(values, values.band) == pytest.approx(values.f_preset_hz)


def test_corner_file_missing_key_fails(tmp_path):
    text = (CASES / "logic_corner_tt.toml").read_text().replace("kvco_hz_per_v", "kvco")
    (tmp_path / "bad.toml").write_text(text)
    with pytest.raises(ValueError):
        plant.load_corner(tmp_path / "bad.toml")


def test_corner_file_garbled_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("name = \"tt\"\nband = \n")
    with pytest.raises(ValueError):
        plant.load_corner(tmp_path / "bad.toml")


def test_division_ratios():
    assert plant.ratio(1) == 23.375
    assert plant.ratio(4) == 24.5
    assert plant.ratio(8) == 26.0


def test_band_law_halves_over_the_bank(corner):
    frequencies = [plant.band_frequency(corner, band) for band in range(16)]
    assert all(high > low for high, low in zip(frequencies, frequencies[1:]))
    assert frequencies[0] / frequencies[15] == pytest.approx(1 + 15 * corner.bank_step)
    # the largest step is at the top of the range
    assert frequencies[0] / frequencies[1] > frequencies[14] / frequencies[15]


def test_gain_is_negative_and_scaled(corner):
    v = corner.vpreset_v
    slope = (plant.ring_frequency(corner, corner.band, v + 1e-3)
             - plant.ring_frequency(corner, corner.band, v)) / 1e-3
    assert slope == pytest.approx(corner.kvco_hz_per_v, rel=1e-9)
    other = corner.band + 1
    slope = (plant.ring_frequency(corner, other, v + 1e-3) - plant.ring_frequency(corner, other, v)) / 1e-3
    expected = corner.kvco_hz_per_v * plant.band_frequency(corner, other) / corner.f_preset_hz
    assert slope == pytest.approx(expected, rel=1e-9)


def test_pump_charge_lands_on_the_capacitors(corner):
    flt = plant.Filter(corner, 1.0)
    before = sum(c * v for c, v in zip((corner.c1_f, corner.c2_f, corner.c3_f), flt.state))
    flt.advance(2e-9, 100e-6)
    after = sum(c * v for c, v in zip((corner.c1_f, corner.c2_f, corner.c3_f), flt.state))
    assert after - before == pytest.approx(100e-6 * 2e-9, rel=1e-6)
    # the pulse first lifts vcp, then spreads until every node sits at the same voltage
    assert flt.state[1] > flt.state[0]
    flt.advance(50e-6)
    total = corner.c1_f + corner.c2_f + corner.c3_f
    assert flt.state == pytest.approx([1.0 + 100e-6 * 2e-9 / total] * 3, rel=1e-6)


def test_preset_pulls_every_node_to_its_target(corner):
    flt = plant.Filter(corner, 1.2)
    flt.advance(20e-6, 0.0, 0.95)
    assert flt.state == pytest.approx([0.95] * 3, abs=1e-6)


def test_preset_target_follows_the_offsets(corner):
    model = plant.Plant(corner)
    model.controls = plant.Controls(preset=1, preset_dn=1)
    assert model.preset_target() == pytest.approx(corner.vpreset_v - 0.25)
    model.controls = plant.Controls(preset=1, preset_up=1)
    assert model.preset_target() == pytest.approx(corner.vpreset_v + 0.25)
    model.controls = plant.Controls(preset=0)
    assert model.preset_target() is None


def test_up_discharges_vctrl(corner):
    model = running(corner)
    model.ref_edge(model.ref_time(0))
    assert model.pump_current() == -pump_code.CODE_CURRENTS_A[0]
    start = model.vctrl
    model.advance(1e-9)
    assert model.vctrl < start
    assert charge(model) == pytest.approx(corner.c1_f * start + (corner.c2_f + corner.c3_f) * start
                                          - pump_code.CODE_CURRENTS_A[0] * 1e-9, rel=1e-9)


def test_down_charges_vctrl(corner):
    model = running(corner, code=3)
    model.rise(0.0, 4)
    assert model.pump_current() == pump_code.CODE_CURRENTS_A[3]
    start = model.vctrl
    model.advance(1e-9)
    assert model.vctrl > start


@pytest.mark.parametrize("lead", [100e-12, -100e-12])
def test_phase_error_sign(corner, lead):
    model = running(corner, hold_div=0)
    reference = model.ref_time(1)
    model.advance(reference - 1e-9)
    if lead > 0:
        model.ref_edge(reference)
        model.rise(reference + lead, 4)
    else:
        model.rise(reference + lead, 4)
        model.ref_edge(reference)
    assert model.phase_errors[-1][1] == pytest.approx(lead, abs=1e-15)
    assert model.pfd == 0


def test_held_pfd_ignores_edges(corner):
    model = running(corner, hold_pfd=1)
    model.ref_edge(model.ref_time(0))
    assert model.pfd == 0 and model.pump_current() == 0.0


def free_run(model, count):
    """Drives the plant's own events with s = 4, as the logic would while searching."""
    for _ in range(10 * count):
        event = model.next_event()
        if event.kind == "ref":
            model.ref_edge(event.time)
        elif event.kind == "rise":
            model.rise(event.time, 4)
        else:
            model.fall(event.time)
        if len(model.div_edges) >= count:
            return model.div_edges
    raise AssertionError("the plant made too few fdiv edges")


def test_divider_period_and_restart(corner):
    model = plant.Plant(corner, pinned_hz=2.94e9)
    model.apply(0.0, plant.Controls(en_osc=1, hold_div=0, hold_pfd=1, preset=1, band=corner.band))
    edges = free_run(model, 6)
    period = 24.5 / 2.94e9
    assert edges[0] == pytest.approx(period + corner.latency_s, abs=1e-15)
    assert all(later - earlier == pytest.approx(period, abs=1e-15) for earlier, later in zip(edges, edges[1:]))


def test_divider_follows_the_band(corner):
    model = plant.Plant(corner)
    model.apply(0.0, plant.Controls(en_osc=1, hold_div=0, hold_pfd=1, preset=1, band=corner.band + 1))
    edges = free_run(model, 40)
    frequency = 24.5 * (len(edges) - 11) / (edges[-1] - edges[10])
    assert frequency == pytest.approx(plant.band_frequency(corner, corner.band + 1), rel=1e-4)


def test_window_comparators(corner):
    model = plant.Plant(corner)
    model.filter.state[:] = corner.vth_lo_v - 0.01
    assert (model.drift_lo, model.drift_hi) == (1, 0)
    model.filter.state[:] = corner.vth_hi_v + 0.01
    assert (model.drift_lo, model.drift_hi) == (0, 1)
    model.filter.state[:] = 0.5 * (corner.vth_lo_v + corner.vth_hi_v)
    assert (model.drift_lo, model.drift_hi) == (0, 0)


def test_time_never_runs_backwards(corner):
    model = running(corner)
    model.advance(1e-6)
    with pytest.raises(ValueError):
        model.advance(0.5e-6)


# the bench's reading of its results
def rtl_code(delta, thresholds):
    low, mid, high = thresholds.values()
    return 3 if delta < low else 2 if delta < mid else 1 if delta < high else 0


def test_thresholds_give_the_model_code():
    thresholds = logic.thresholds()
    counts_per_hz = 2 * pump_code.GAIN_STEP_V / pump_code.N_SEARCH * pump_code.GAIN_PERIODS / pump_code.REF_HZ
    for delta in range(5, 400):
        gain = (delta + 1e-6) / counts_per_hz
        assert rtl_code(delta, thresholds) == pump_code.pick(gain), delta


def write_results(path, cases):
    rows = []
    for name, outcome in cases:
        inner = {"pass": "", "fail": "<failure message=\"x\"/>", "error": "<error message=\"x\"/>"}[outcome]
        rows.append(f"<testcase name=\"{name}\" classname=\"logic_bench\">{inner}</testcase>")
    path.write_text("<testsuites><testsuite name=\"all\">" + "".join(rows) + "</testsuite></testsuites>")


def test_case_outcomes(tmp_path):
    results = tmp_path / "results.xml"
    write_results(results, [("start_tt", "pass"), ("pinned_low", "fail"), ("drift_flag", "error")])
    outcomes = logic.case_outcomes(results, ["start_tt", "pinned_low", "drift_flag", "spreading"])
    assert outcomes == {"start_tt": True, "pinned_low": False, "drift_flag": False, "spreading": False}


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.case_outcomes(tmp_path / "results.xml", ["start_tt"])


def test_garbled_results_fail(tmp_path):
    (tmp_path / "results.xml").write_text("<testsuites><testcase name=")
    with pytest.raises(logic.LogicBenchError):
        logic.case_outcomes(tmp_path / "results.xml", ["start_tt"])


@pytest.mark.parametrize("order", [1, -1])
def test_failures_count_checks_and_silent_cases(order):
    outcomes = dict(list({"a": False, "b": False, "c": True}.items())[::order])
    checks = [("a", "one", False, ""), ("a", "two", False, ""), ("a", "three", True, ""), ("c", "four", True, "")]
    failed = logic.failures(outcomes, checks[::order])
    assert len(failed) == 3
    assert ("b", "case did not complete", "") in failed


def test_checks_file(tmp_path):
    path = tmp_path / "checks.jsonl"
    path.write_text('{"case": "a", "check": "x", "ok": true, "detail": ""}\n'
                    '{"case": "a", "check": "y", "ok": false}\n')
    assert logic.read_checks(path) == [("a", "x", True, ""), ("a", "y", False, "")]
    path.write_text('{"case": "a", "check": "x"\n')
    with pytest.raises(logic.LogicBenchError):
        logic.read_checks(path)


def test_unknown_outputs_line():
    assert logic.unknown_outputs("unknown after reset s0\nunknown_outputs = 4\n") == 4
    assert logic.unknown_outputs("unknown_outputs = 0\n") == 0
    with pytest.raises(logic.LogicBenchError):
        logic.unknown_outputs("the test stopped\n")
    with pytest.raises(logic.LogicBenchError):
        logic.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 1\n")


def test_bench_cases_are_found():
    names = logic.expected_cases(logic.BENCH_MODULE.read_text())
    assert len(names) >= 8 and len(set(names)) == len(names)
    assert {"calibration_fails", "pinned_low", "offset_one_percent", "standby_wake"} <= set(names)
    with pytest.raises(logic.LogicBenchError):
        logic.expected_cases("async def start_tt(dut):\n    pass\n")


def test_rtl_defaults_match_the_pump_code_rule():
    """The synthesised logic takes the top module's defaults, so they must follow model/pump_code.py."""
    text = (ROOT / "rtl" / "gimbalclock_logic.sv").read_text()
    defaults = {name: int(value) for name, value in re.findall(r"parameter int (GAIN_THRESHOLD_\w+) = (\d+)", text)}
    assert defaults == logic.thresholds()


# the bench's own measurements of the sweep
sys.path.insert(0, str(ROOT / "tests" / "logic"))
import logic_bench  # noqa: E402


def triangle(period, step, top=11184811, edges=5000):
    """K at each fdiv edge by the triangle's rule: down for period // 2, flat once when odd, then up."""
    half, offset, phase, trace = period // 2, 0, 0, []
    for _ in range(edges):
        trace.append(top - offset)
        if phase < half:
            offset += step
        elif phase >= period - half:
            offset -= step
        phase = 0 if phase == period - 1 else phase + 1
    return trace


@pytest.mark.parametrize("period", [3871, 3872, 3000])
def test_triangle_period(period):
    trace = [11184811] * 7 + triangle(period, 2889)
    assert logic_bench.triangle_period(trace, 11184811) == period


def test_triangle_period_missing():
    assert logic_bench.triangle_period(triangle(3871, 2889, edges=3000), 11184811) is None
    assert logic_bench.triangle_period([11184811] * 10, 11184811) is None
    assert logic_bench.triangle_period([], 11184811) is None


def test_triangle_steps():
    steps = logic_bench.moving_steps(triangle(3871, 2889))
    assert set(steps) == {-2889, 2889}
    assert steps[:2] == [-2889, -2889]


def test_swallow_error_against_the_modulator():
    k_values = triangle(3871, 2889, edges=4000)
    made = mash.swallow_sequence(k_values)
    presented = [4] + made[:-1]
    assert abs(logic_bench.swallow_error(presented, k_values)) <= 4
    assert logic_bench.swallow_error([s + 1 for s in presented], k_values) > 3000
    assert logic_bench.swallow_error(presented, [k + 2**22 for k in k_values]) < -900
    with pytest.raises(ValueError):
        logic_bench.swallow_error(presented[:-1], k_values)


def test_mean_between():
    log = [(0.0, 1.0), (1.0, 2.0), (2.0, 6.0), (3.0, 100.0)]
    assert logic_bench.mean_between(log, 0.5, 2.5) == 4.0
    assert logic_bench.mean_between(log, 5.0, 6.0) == 0.0


def test_search_target(corner):
    assert logic_bench.expected_count(2.9625e9) == pytest.approx(258, abs=0.1)
    # the recorded band lies within half a band step of the target at vpreset
    assert abs(corner.f_preset_hz / 2.9625e9 - 1) < corner.bank_step / 2
    assert logic_bench.nearest_band(corner) == corner.band
    assert logic_bench.nearest_band(replace(corner, f_preset_hz=0.9 * corner.f_preset_hz)) < corner.band
    assert logic_bench.nearest_band(replace(corner, f_preset_hz=1.1 * corner.f_preset_hz)) > corner.band
