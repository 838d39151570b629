import pytest

from tb import drift_sweep

FIGURES = """# band 7 chosen at -40 C, run at 125 C: margin 53.5 mV
margin_mv = 53.50
bracket_margin_mv = -12.25
icp_kvco_ratio = 0.8100
supply_pushing = 0.4120
band_edge_distance = 5
vpreset_cold_v = 1.3291
band_cold = 7
vpreset_hot_v = 0.9902
band_hot = 6
cpu_s = 201.4
"""


def write_run(folder, text, bias=("vpreset_v = 1.3\n", "vpreset_v = 0.99\n")):
    run = folder / "spec" / "drift" / "slow_vdd_2.45"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)
    for temp, log in zip((-40, 125), bias):
        (run / f"bias_{temp}").mkdir()
        (run / f"bias_{temp}" / "drift_bias.log").write_text(log)
    return folder


def test_row_of_a_finished_run(tmp_path):
    folder = write_run(tmp_path / "slow_vdd_2450", FIGURES)
    cells = drift_sweep.row("slow", 2450, folder)
    assert cells == ["2.450", "slow", "53.5", "-12.2", "0.412", "7, 6", "yes", "201", ""]


def test_row_of_a_run_whose_bias_failed(tmp_path):
    error = "error: drift_bias: ngspice exit 1, see bias_125/drift_bias.log\n"
    folder = write_run(tmp_path / "tt_vdd_2450", error,
                       bias=("vpreset_v = 1.3\n", "Error: Transient op failed, timestep too small\n"))
    cells = drift_sweep.row("tt", 2450, folder)
    assert cells[2:7] == ["-", "-", "-", "-", "no"]
    assert cells[-1].startswith("error: drift_bias")


def test_a_run_without_figures_or_log_fails(tmp_path):
    folder = write_run(tmp_path / "fast_vdd_2375", FIGURES.replace("supply_pushing = 0.4120\n", ""))
    with pytest.raises(ValueError, match="supply_pushing"):
        drift_sweep.row("fast", 2375, folder)
    with pytest.raises(FileNotFoundError):
        drift_sweep.row("fast", 2400, tmp_path / "missing")


def test_table_and_supply_steps():
    assert drift_sweep.VDD_MV[0] == 2375 and drift_sweep.VDD_MV[-1] == 2625 and len(drift_sweep.VDD_MV) == 11
    text = drift_sweep.table([["2.375", "tt", "1.0", "2.0", "0.100", "7, 7", "yes", "200", ""]])
    lines = text.splitlines()
    assert len(lines) == 3 and lines[0].startswith("| vdd (V)") and "| 2.375" in lines[2]
    assert len({len(line) for line in lines}) == 1
