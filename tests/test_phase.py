import numpy as np
import pytest

from model import measure

PS = 1e-12
PERIOD = 1 / 2.97e9
STEP = 0.25 * PS


def ring_phases(skews=None, cycles=10, order=range(8), step=STEP):
    """Eight limited sines, phase i delayed by i eighths of a period plus skews[i] (s)."""
    skews = skews or {}
    t = np.arange(0.0, cycles * PERIOD, step)
    phases = []
    for slot in order:
        delay = slot * PERIOD / 8 + skews.get(slot, 0.0)
        phases.append(2.3 + 0.2 * np.tanh(3 * np.sin(2 * np.pi * (t - delay) / PERIOD)))
    return t, phases


def spacings(t, phases, start=2 * PERIOD, stop=8.5 * PERIOD):
    result, period, _ = measure.phase_spacings(measure.phase_events(t, phases), start, stop)
    return result, period


def test_even_phases():
    t, phases = ring_phases()
    _, _, cycles = measure.phase_spacings(measure.phase_events(t, phases), 1.5 * PERIOD, 8.5 * PERIOD)
    assert cycles == 6
    result, period = spacings(t, phases)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert result == pytest.approx(np.full(8, PERIOD / 8), abs=0.005 * PS)
    assert measure.spacing_error(result, period) < 0.005 * PS


def test_pair_skew_moves_two_events():
    # ph1 and ph5 late by 1 ps: the spacings into events 1 and 5 grow, those out of them shrink
    t, phases = ring_phases({1: PS, 5: PS})
    result, period = spacings(t, phases)
    expected = PERIOD / 8 + np.array([1, -1, 0, 0, 1, -1, 0, 0]) * PS
    assert result == pytest.approx(expected, abs=0.005 * PS)
    assert measure.spacing_error(result, period) == pytest.approx(PS, abs=0.005 * PS)


def test_coarse_steps():
    # 50 steps a cycle, as in the bench, off the grid of the period
    t, phases = ring_phases({1: PS, 5: PS}, step=PERIOD / 50.3)
    result, period = spacings(t, phases)
    assert measure.spacing_error(result, period) == pytest.approx(PS, abs=0.02 * PS)


def test_cubic_crossing_of_a_cubic():
    t = np.arange(0.0, 1.0, 0.25)
    t = np.concatenate([t, [1.1, 1.3, 1.6]])
    rising = (t - 0.3) ** 3 + 0.5 * (t - 0.3)
    assert measure.cubic_crossings(t, rising, 0.0, "rise") == pytest.approx([0.3], abs=1e-12)
    assert measure.cubic_crossings(t, -rising, 0.0, "fall") == pytest.approx([0.3], abs=1e-12)
    assert measure.cubic_crossings(t, rising + 0.2, 0.2, "rise") == pytest.approx([0.3], abs=1e-12)
    assert measure.cubic_crossings(t, rising, 0.0, "fall").size == 0
    # the straight line misses by far more
    assert abs(measure.crossings(t, rising, 0.0, "rise")[0] - 0.3) > 1e-3


def test_single_ended_skew_counts_half():
    # ph2 alone 2 ps late moves both crossings of the ph2 - ph6 pair by 1 ps
    t, phases = ring_phases({2: 2 * PS})
    result, period = spacings(t, phases)
    expected = PERIOD / 8 + np.array([0, 1, -1, 0, 0, 1, -1, 0]) * PS
    assert result == pytest.approx(expected, abs=0.005 * PS)
    assert measure.spacing_error(result, period) == pytest.approx(PS, abs=0.005 * PS)


@pytest.mark.parametrize("skews", [{1: PS, 5: PS, 3: -2.5 * PS, 7: -2.5 * PS},
                                   {1: -2.5 * PS, 5: -2.5 * PS, 3: PS, 7: PS}])
def test_largest_error_in_both_orders(skews):
    t, phases = ring_phases(skews)
    result, period = spacings(t, phases)
    assert measure.spacing_error(result, period) == pytest.approx(2.5 * PS, abs=0.005 * PS)


def test_only_the_window_counts():
    t, phases = ring_phases({1: PS, 5: PS})
    late = t > 5 * PERIOD
    for i in (1, 5):
        even = 2.3 + 0.2 * np.tanh(3 * np.sin(2 * np.pi * (t - i * PERIOD / 8) / PERIOD))
        phases[i] = np.where(late, even, phases[i])
    early, _ = spacings(t, phases, 0.5 * PERIOD, 4.5 * PERIOD)
    settled, period = spacings(t, phases, 5.5 * PERIOD, 9.5 * PERIOD)
    assert measure.spacing_error(early, period) == pytest.approx(PS, abs=0.005 * PS)
    assert measure.spacing_error(settled, period) < 0.005 * PS


def test_reversed_ring_fails():
    t, phases = ring_phases(order=[0, 7, 6, 5, 4, 3, 2, 1])
    with pytest.raises(ValueError, match="out of order"):
        spacings(t, phases)


def test_missing_or_garbled_phases_fail():
    t, phases = ring_phases()
    with pytest.raises(ValueError, match="8 expected"):
        measure.phase_events(t, phases[:7])
    flat = list(phases)
    flat[3] = np.full_like(t, 2.6)
    with pytest.raises(ValueError, match="phase 3"):
        spacings(t, flat)
    broken = list(phases)
    broken[2] = broken[2].copy()
    broken[2][100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        spacings(t, broken)
    with pytest.raises(ValueError):
        spacings(t, [phase[:-3] for phase in phases])
    with pytest.raises(ValueError, match="2 needed"):
        spacings(t, phases, 2 * PERIOD, 2.5 * PERIOD)
    with pytest.raises(ValueError, match="after"):
        spacings(t, phases, 5 * PERIOD, 2 * PERIOD)


def test_spacing_error_rejects_bad_input():
    with pytest.raises(ValueError, match="8 expected"):
        measure.spacing_error(np.full(7, PERIOD / 7), PERIOD)
    with pytest.raises(ValueError, match="add up"):
        measure.spacing_error(np.full(8, PERIOD / 4), PERIOD)
    with pytest.raises(ValueError, match="positive"):
        measure.spacing_error(np.full(8, PERIOD / 8), -PERIOD)
    with pytest.raises(ValueError):
        measure.spacing_error([np.nan] * 8, PERIOD)


def test_band_argument():
    from tb import phase
    assert phase.band_argument([]) == phase.BAND
    assert phase.band_argument(["4"]) == 4
    for bad in (["16"], ["-1"], ["four"], ["4", "5"]):
        with pytest.raises(ValueError, match="band"):
            phase.band_argument(bad)


def test_missing_load_cells(tmp_path):
    from tb import phase
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vdd vss\n.ends ring\n.SUBCKT outbuf vdd vss\n.ends outbuf\n")
    assert phase.missing_cells(netlist) == [f".include {phase.CELLS / 'bias.spice'}"]
    netlist.write_text(".subckt ring vdd vss\n.ends ring\n.subckt outbuffer vdd\n.ends outbuffer\n")
    assert phase.missing_cells(netlist) == [f".include {phase.CELLS / name}.spice" for name in ("outbuf", "bias")]
