import subprocess
import sys
import threading

import pytest

from tb import spice


def write(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_parameters_are_set_and_includes_follow_the_title(tmp_path):
    deck = write(tmp_path, "ring bench\n.param band = 3\n.param vctrl = 1.2\nr1 a 0 {vctrl}\n.end\n")
    lines = spice.deck_text(deck, tmp_path / "h.spice", tmp_path / "n.spice", {"band": 7, "vctrl": 1.25}).splitlines()
    assert lines[0] == "ring bench"
    assert lines[1].endswith("h.spice") and lines[2].endswith("n.spice")
    assert ".param band = 7" in lines and ".param vctrl = 1.25" in lines
    assert ".param band = 3" not in lines


def test_root_is_replaced(tmp_path):
    deck = write(tmp_path, "bench\n.include $ROOT/cells/gimbalclock.spice\n.end\n")
    text = spice.deck_text(deck, "h", "n")
    assert f".include {spice.ROOT}/cells/gimbalclock.spice" in text


def test_unknown_parameter_fails(tmp_path):
    deck = write(tmp_path, "bench\n.param band = 3\n.end\n")
    with pytest.raises(spice.SimulationError, match="vctrl"):
        spice.deck_text(deck, "h", "n", {"vctrl": 1.0})


def test_deck_without_title_fails(tmp_path):
    deck = write(tmp_path, ".param band = 3\n.end\n")
    with pytest.raises(spice.SimulationError, match="title"):
        spice.deck_text(deck, "h", "n")


def test_deck_parameters_reads_numbers_only(tmp_path):
    deck = write(tmp_path, "bench\n.param period = 8.5e-9\n.param edge = 50e-12\n"
                           ".param half = {period / 2}\n.PARAM code = 2\nr1 a 0 1k\n.end\n")
    assert spice.deck_parameters(deck) == {"period": 8.5e-9, "edge": 50e-12, "code": 2.0}


def test_deck_parameters_of_a_missing_deck_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.deck_parameters(tmp_path / "none.sp")


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: xcp vdd vdd_logic cp",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-20: trouble with node xcp.vcp",
        "tran simulation(s) aborted",
        "Could not find include file header.spice",
        "cosim: cannot open mash111_cosim.vvp",
    ],
)
def test_failures_are_found(line):
    assert spice.first_failure(f"Circuit: bench\n{line}\nNote: done\n") == line


def test_clean_log_has_no_failure():
    assert spice.first_failure("Circuit: bench\nNote: Starting dynamic gmin stepping\n"
                               "Note: Dynamic gmin stepping completed\nv(vpreset) = 1.19\n") is None


def burn(seconds):
    code = f"import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"
    subprocess.run([sys.executable, "-c", code], check=True)


def test_children_cpu_counts_one_child():
    before = spice.children_cpu()
    burn(0.4)
    assert 0.35 < spice.children_cpu() - before < 0.8


def test_children_cpu_read_once_counts_overlapping_children_once():
    # two threads with children that overlap: the process's change is their sum, while a change
    # read around each child alone also holds the other one's CPU where it ended inside its window
    alone = {}

    def job(name, seconds):
        mark = spice.children_cpu()
        burn(seconds)
        alone[name] = spice.children_cpu() - mark

    before = spice.children_cpu()
    threads = [threading.Thread(target=job, args=("long", 0.8)), threading.Thread(target=job, args=("short", 0.3))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    whole = spice.children_cpu() - before
    assert 1.0 < whole < 1.6
    assert alone["long"] + alone["short"] > whole + 0.2


def test_flat_elements_names_nodes_through_ports_and_joins_continuations():
    text = """.subckt pair a b
xr a mid
+ rppd w=1u l=2u ; load
c1 mid b 1f
.ends
"""
    cells = spice.subcircuits(spice.netlist_lines(text))
    flat = spice.flat_elements(cells, ["x1 n1 0 pair"])
    assert flat == [("x1.xr", "rppd", ["n1", "x1.mid"]), ("x1.c1", None, ["x1.mid", "0"])]


def test_flat_elements_refuses_a_port_count_mismatch():
    cells = spice.subcircuits(spice.netlist_lines(".subckt pair a b\nr1 a b 1k\n.ends\n"))
    with pytest.raises(spice.SimulationError):
        spice.flat_elements(cells, ["x1 n1 pair"])
