import pytest

from tb import spice, ten_cycle

CELLS = """
.subckt bias vdd vdd_logic vss en vbn iptat vpreset vth_lo vth_hi
xq1 n1 n1 vss vss npn13G2 Nx=1 ; a comment
xr1 n1 mid vss rppd w=1u l=4u
xr2 mid vbn vss rppd w=1u
+ l=8u
xm1 vbn en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcore vbn iptat vss core
.ends bias
.subckt core a b vss
xq2 a b vss vss npn13G2 Nx=1
.ends core
"""


def test_inner_nodes_are_those_of_the_kit_hbt_and_resistor_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    inner = ten_cycle.inner_nodes(netlist)
    assert {"xip.xbias.xq1.s1", "xip.xbias.xcore.xq2.s1",
            "xip.xbias.xr1.dt", "xip.xbias.xr2.dt"} <= inner
    assert not any(node.startswith("xip.xbias.xm1.") for node in inner)
    assert "xip.xbias.xq1.t" not in inner
    assert "xip.xbias.n1" not in inner and "xip.vbn" not in inner


def test_resistor_nodes_are_unchanged_by_the_split(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    assert ten_cycle.resistor_nodes(netlist) == {"xip.xbias.mid"}


def test_a_missing_top_level_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    empty = tmp_path / "top.spice"
    empty.write_text("")
    monkeypatch.setattr(ten_cycle, "TOP_CELL", empty)
    with pytest.raises(spice.SimulationError):
        ten_cycle.inner_nodes(netlist)
