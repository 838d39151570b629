import pytest

from tb import klu_transient, spice

DECK = """title
.include header.spice
r1 a b 1k
xq b c 0 0 npn13G2 Nx=1
xcell a c 0 pair
.save v(a) v(b)
.control
set wr_vecnames
run
wrdata out.dat v(a)
.endc
.end
"""

NETLIST = """.subckt pair in out vss
xr1 in mid vss rppd w=1u l=4u ; two resistors in series
xr2 mid out vss rhigh w=1u l=1u
xr3 in tap vss rppd w=1u l=4u
cw tap vss 2f
xinner out vss inner
.ends pair
.subckt inner node vss
xra node deep vss rsil w=1u l=1u
xrb deep vss vss rsil w=1u l=1u
.ends inner
"""

RAW = """Title: title
Plotname: Operating Point
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(a)\tvoltage
\t1\tv(xcell.mid)\tvoltage
\t2\tv(q.xq.qnpn13g2#emitter)\tvoltage
\t3\ti(v1)\tcurrent
\t4\tv(b)\tvoltage
Values:
 0\t1.25
\t2.5e-01
\t0.1
\t-1e-3
\t0.75
"""


def test_operating_point_deck_replaces_the_analysis():
    text = klu_transient.operating_point_deck(DECK, "deck_op.raw")
    lines = text.splitlines()
    assert ".save all" in lines and ".save v(a) v(b)" not in lines
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    assert control == [".control", "op", "set filetype=ascii", "write deck_op.raw all", ".endc"]
    assert lines[-1] == ".end"
    with pytest.raises(spice.SimulationError):
        klu_transient.operating_point_deck(DECK.replace("run\n", "tran 1p 1n\n"), "x.raw")
    with pytest.raises(spice.SimulationError):
        klu_transient.operating_point_deck("title\nr1 a 0 1k\n.end\n", "x.raw")


def test_node_voltages_leave_out_currents_and_device_nodes(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert klu_transient.node_voltages(path) == {"a": 1.25, "xcell.mid": 0.25, "b": 0.75}
    path.write_text(RAW.replace("\t0.75\n", ""))
    with pytest.raises(spice.SimulationError):
        klu_transient.node_voltages(path)
    path.write_text("garbage\n")
    with pytest.raises(spice.SimulationError):
        klu_transient.node_voltages(path)


def test_resistor_nodes_through_the_hierarchy():
    nodes = klu_transient.resistor_nodes(DECK, NETLIST)
    assert nodes == {"xcell.mid", "xcell.xinner.deep"}
    with pytest.raises(spice.SimulationError):
        klu_transient.resistor_nodes(DECK.replace("xcell a c 0 pair", "xcell a c pair"), NETLIST)


def test_klu_deck_holds_every_other_node():
    text = klu_transient.klu_deck(DECK, {"a": 1.25, "xcell.mid": 0.25, "b": 0.75}, {"xcell.mid"})
    lines = text.splitlines()
    begin = lines.index(".ic")
    assert lines[begin - 1] == ".options klu"
    assert lines[begin + 1:begin + 3] == ["+ v(a)=1.25", "+ v(b)=0.75"]
    assert lines[begin + 3] == ".control"
    assert "v(xcell.mid)" not in text


def test_a_failed_klu_run_is_repeated_on_the_sparse_solver(monkeypatch, tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text(DECK)
    (tmp_path / "cells.spice").write_text(NETLIST)
    runs = []

    def fake_run(text, folder, name, timeout_s=3600):
        runs.append(name)
        if name.endswith("_op"):
            (folder / f"{name}.raw").write_text(RAW)
            return "op", 1.0
        if ".options klu" in text:
            raise spice.SimulationError("singular matrix")
        return "sparse", 10.0

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "deck_text", lambda template, header, netlist, params=None: DECK)
    log, cpu = klu_transient.run_deck(template, tmp_path / "h", tmp_path / "cells.spice", tmp_path, "deck")
    assert (log, cpu) == ("sparse", 11.0)
    assert runs == ["deck_op", "deck", "deck"]
