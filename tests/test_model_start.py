import pytest

from model import start

COUNTS = {"BIAS_CYCLES": 64, "RING_CYCLES": 8, "BAND_SETTLE_CYCLES": 16, "SEARCH_PERIODS": 256,
          "PRESET_SETTLE_CYCLES": 256, "GAIN_PERIODS": 1024}
PERIOD = 1 / 120e6


def test_sequencer_counts_from_the_rtl():
    assert start.sequencer_counts() == COUNTS


def test_sequencer_counts_need_every_parameter(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module seq #(\n" + ",\n".join(f"    parameter int {name} = {value}"
                                                for name, value in COUNTS.items() if name != "GAIN_PERIODS")
                   + "\n) ();\nendmodule\n")
    with pytest.raises(ValueError, match="GAIN_PERIODS"):
        start.sequencer_counts(rtl)
    with pytest.raises(ValueError, match="missing"):
        start.sequencer_counts(tmp_path / "none.sv")


def test_cold_start_adds_the_steps():
    steps = start.cold_start(COUNTS, 30e-9, 5.5 * PERIOD, 2e-6)
    named = dict(steps)
    assert named["band search"] == pytest.approx(4 * 272 * PERIOD)
    assert named["band pick"] == pytest.approx(2 * 272 * PERIOD)
    assert named["gain counts"] == pytest.approx(2 * 1280 * PERIOD)
    assert named["lock from vpreset"] == 2e-6
    cycles = 3 + 64 + 8 + 6 * 272 + 2 * 1280 + 256 + 5.5
    assert start.total(steps) == pytest.approx(cycles * PERIOD + 2e-6)

    # a longer lock adds exactly its difference
    longer = start.cold_start(COUNTS, 30e-9, 5.5 * PERIOD, 3e-6)
    assert start.total(longer) - start.total(steps) == pytest.approx(1e-6)


def test_cold_start_fails_on_a_slow_bias_or_no_lock():
    with pytest.raises(ValueError, match="bias start-up"):
        start.cold_start(COUNTS, 64 * PERIOD * 1.01, 5.5 * PERIOD, 2e-6)
    with pytest.raises(ValueError, match="bias start-up"):
        start.cold_start(COUNTS, 0.0, 5.5 * PERIOD, 2e-6)
    with pytest.raises(ValueError, match="no lock"):
        start.cold_start(COUNTS, 30e-9, 5.5 * PERIOD, None)
