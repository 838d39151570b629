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
