import os
from pathlib import Path

import pytest

from tb import spice

DECK = spice.ROOT / "tb" / "bias_startup.sp"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
HEADER = f""".lib {MODELS / 'cornerMOShv.lib'} mos_tt
.lib {MODELS / 'cornerRES.lib'} res_typ
.lib {MODELS / 'cornerHBT.lib'} hbt_typ
.temp 27
.param vdd=2.5
.param vdd_logic=1.2
"""

# stand-in cells that put known waveforms on every node the deck reads
CELLS = """.subckt heat params: rise=0 on=6n
rt t 0 1k
it 0 t rise_ma
vqc qc 0 1
vqb qb 0 pwl(0 0 {on} 0 {on+1n} 0.75)
qnpn13g2 qc qb 0 stand_in
.ends heat
.model stand_in npn is=1e-16
.subckt bias vdd vdd_logic vss en vbn iptat vpreset vth_lo vth_hi
vvbn vbn vss pwl(VBN)
vn1 n1 vss pwl(0 0 5n 0 6n 0.75)
vc2 c2 vss C2
ve2 e2 vss 0.05
vx3 x3 vss 0.75
vinp vinp vss 0.75
vvbc vbc vss 1.8
vcla cla vss 0.75
vcbn cbn vss CBN
vebn ebn vss 0.2
vcbf cbf vss pwl(0 0 2n 1.7)
vpre vpreset vss 1.19
vlo vth_lo vss 0.7
vhi vth_hi vss 1.7
xq1 heat
xq2a heat
xq3 heat
xq4 heat
xqbn heat
xqbf heat
xdbf heat params: on=1
xcl_q heat
xdbn heat
.ends bias
.subckt window_comp vdd vdd_logic vss vbn vctrl vth_lo vth_hi drift_lo drift_hi
vcqb cqb vss CQB
veb eb vss 0.3
xqb heat params: rise=HOT on=QBON
.ends window_comp
"""


def run(tmp_path, vbn, c2=1.4, cqb=1.5, cbn=1.5, hot=0.0, drop=None, deck=DECK, qb_on="6n"):
    cells = CELLS.replace("rise_ma", "{rise*1e-3}").replace("VBN", vbn).replace("C2", str(c2))
    cells = cells.replace("CQB", str(cqb)).replace("HOT", str(hot)).replace("QBON", qb_on)
    cells = cells.replace("CBN", str(cbn))
    if drop:
        cells = "\n".join(line for line in cells.splitlines() if not line.startswith(drop))
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(cells)
    text, _ = spice.run_deck(deck, header, netlist, tmp_path, params={"tstop": "100n"})
    return text


def test_startup_is_the_last_exit_from_the_band(tmp_path):
    # reaches 0.98 of its final 1.0 V at 29.4 ns
    text = run(tmp_path, "0 0 30n 1.0 100n 1.0")
    assert spice.measured(text, "startup_ns") == pytest.approx(29.4, abs=0.05)
    assert spice.measured(text, "vbn_final_v") == pytest.approx(1.0, abs=1e-6)


def test_an_overshoot_counts_until_it_settles(tmp_path):
    # peaks at 1.1 V at 10 ns and comes back to 1.0 V at 60 ns, passing 1.02 V at 50 ns
    text = run(tmp_path, "0 0 10n 1.1 60n 1.0 100n 1.0")
    assert spice.measured(text, "startup_ns") == pytest.approx(50.0, abs=0.05)
    assert spice.measured(text, "vbn_peak_v") == pytest.approx(1.1, abs=1e-6)


@pytest.mark.parametrize("c2, cqb, worst", [(2.2, 1.5, 2.15), (1.4, 2.4, 2.1)])
def test_vce_takes_the_worst_hbt_in_either_order(tmp_path, c2, cqb, worst):
    text = run(tmp_path, "0 0 5n 1.0 100n 1.0", c2=c2, cqb=cqb)
    assert spice.measured(text, "vce_on_max_v") == pytest.approx(worst, abs=1e-3)
    assert spice.measured(text, "vbe_reverse_max_v") == pytest.approx(0.3, abs=1e-3)


def test_conduction_is_judged_by_collector_current(tmp_path):
    # qb at 2.1 V with vbe only 0.6 V still carries current, as at 125 C
    text = run(tmp_path, "0 0 5n 0.9 100n 0.9", cqb=2.4)
    assert spice.measured(text, "vce_on_max_v") == pytest.approx(2.1, abs=1e-3)

    # the same voltages with no collector current do not count
    text = run(tmp_path, "0 0 5n 0.9 100n 0.9", cqb=2.4, qb_on="1")
    assert spice.measured(text, "vce_on_max_v") < 2.0


def test_the_tail_reference_diode_counts(tmp_path):
    # one vbe off the reference collector, here 1.7 V across it
    text = run(tmp_path, "0 0 5n 1.0 100n 1.0", cbn=0.1)
    assert spice.measured(text, "vce_on_max_v") == pytest.approx(1.7, abs=1e-3)


def test_heating_is_read_from_the_thermal_nodes(tmp_path):
    text = run(tmp_path, "0 0 5n 1.0 100n 1.0", hot=3.0)
    assert spice.measured(text, "heating_max_k") == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("drop", ["vcbf", "vcla", "xcl_q", "xdbn"])
def test_a_missing_node_or_hbt_fails(tmp_path, drop):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "0 0 5n 1.0 100n 1.0", drop=drop)


def test_a_run_that_ends_early_fails(tmp_path):
    # the deck is told to expect twice the time the transient runs
    early = tmp_path / "early.sp"
    early.write_text(DECK.read_text().replace("vstop stop 0 {tstop}", "vstop stop 0 {2*tstop}"))
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "0 0 30n 1.0 100n 1.0", deck=early)
