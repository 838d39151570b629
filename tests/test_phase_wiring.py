import pytest

from layout.phase_wiring import spread, value, wiring

NETLIST = """* extracted
.subckt ring vss ph0 ph1
X0 ph0 ph1 vss vss npn13G2
C0 ph0 vss 5e-15
C1 vss ph0 5f
C2 ph0 ph1 2e-15
C3 ph1 vss 0.004p
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "ring.spice"
    path.write_text(text)
    return path


def test_sums_ground_and_coupling(tmp_path):
    total = wiring(write(tmp_path, NETLIST), ["ph0", "ph1"])
    assert total["ph0"] == pytest.approx(12.0)
    assert total["ph1"] == pytest.approx(6.0)


def test_scale_letters():
    assert value("10f") == pytest.approx(1e-14)
    assert value("1.5P") == pytest.approx(1.5e-12)
    assert value("2e-15") == pytest.approx(2e-15)


def test_spread_either_order():
    assert spread({"ph0": 10.0, "ph1": 12.0}) == pytest.approx(2 / 11 * 100)
    assert spread({"ph0": 12.0, "ph1": 10.0}) == pytest.approx(2 / 11 * 100)


def test_net_without_capacitance_fails(tmp_path):
    with pytest.raises(ValueError, match="ph2"):
        wiring(write(tmp_path, NETLIST), ["ph0", "ph2"])


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        wiring(write(tmp_path, NETLIST.replace("5f", "5x")), ["ph0"])


def test_missing_value_fails(tmp_path):
    with pytest.raises(ValueError):
        wiring(write(tmp_path, NETLIST.replace("ph1 vss 0.004p", "ph1 vss")), ["ph0"])


def test_no_capacitors_fails(tmp_path):
    with pytest.raises(ValueError, match="no capacitors"):
        wiring(write(tmp_path, ".subckt ring ph0\n.ends\n"), ["ph0"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wiring(tmp_path / "absent.spice", ["ph0"])
